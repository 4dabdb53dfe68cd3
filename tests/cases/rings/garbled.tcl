# a pair with one unreadable rectangle, and one whose device file is cut short before << end >>
draw::device dev_n_case n
draw::row pair_n_case_d1 dev_n_case {dummy_left_1 a1 b1 b2 a2 dummy_right_1} p
draw::device dev_n_short n
draw::row pair_n_short_d1 dev_n_short {dummy_left_1 a1 b1 b2 a2 dummy_right_1} p
draw::write
draw::garble [file join $draw::folder pair_n_case_d1.mag] {^rect } {rect 119 119 x 201}
draw::garble [file join $draw::folder dev_n_short.mag] {^<< ndiffc >>} ""
