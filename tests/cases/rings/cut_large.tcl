# the p ring cut across its right side over 2 um
draw::device dev_n_case n
draw::row pair_n_case_d1 dev_n_case {dummy_left_1 a1 b1 b2 a2 dummy_right_1} p
lassign $draw::ring(pair_n_case_d1) x1 y1 x2 y2
draw::cut {psc psd} [expr {$x2 - 100}] 200 [expr {$x2 + 10}] 600
draw::write
