# pairs without their left or right dummy, and with two dummies at one end and one at the other
draw::device dev_n_case n
draw::row pair_n_left_d1 dev_n_case {- a1 b1 b2 a2 dummy_right_1} p
draw::row pair_n_right_d1 dev_n_case {dummy_left_1 a1 b1 b2 a2 -} p
draw::row pair_n_full_d2 dev_n_case {dummy_left_2 dummy_left_1 a1 b1 b2 a2 dummy_right_1 dummy_right_2} p
draw::row pair_n_short_d2 dev_n_case {dummy_left_2 dummy_left_1 a1 b1 b2 a2 dummy_right_1 -} p
draw::write
