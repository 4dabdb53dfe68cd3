# an NMOS pair and a PMOS mirror, each in a closed ring of its own type
draw::device dev_n_case n
draw::row pair_n_case_d1 dev_n_case {dummy_left_1 a1 b1 b2 a2 dummy_right_1} p
draw::device dev_p_case p
draw::row mirror_p_case_d1 dev_p_case {dummy_left_1 in1 out1 out2 dummy_right_1} n
draw::write
