# the p ring cut across its bottom side by one internal unit, 0.005 um
draw::device dev_n_case n
draw::row pair_n_case_d1 dev_n_case {dummy_left_1 a1 b1 b2 a2 dummy_right_1} p
lassign $draw::ring(pair_n_case_d1) x1 y1 x2 y2
draw::cut {psc psd} 900 [expr {$y1 - 10}] 901 [expr {$y1 + 100}]
draw::write
