# a p ring around a PMOS pair and an n ring around an NMOS pair
draw::device dev_p_case p
draw::row pair_p_case_d1 dev_p_case {dummy_left_1 a1 b1 b2 a2 dummy_right_1} p
draw::device dev_n_case n
draw::row pair_n_case_d1 dev_n_case {dummy_left_1 a1 b1 b2 a2 dummy_right_1} n
draw::write
