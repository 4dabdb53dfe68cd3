# a pair whose device cell has no file
draw::device dev_n_case n
draw::row pair_n_case_d1 dev_n_case {dummy_left_1 a1 b1 b2 a2 dummy_right_1} p
draw::write
file delete [file join $draw::folder dev_n_case.mag]
