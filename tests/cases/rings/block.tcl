# a block holding a closed pair twice, once turned, a pair with a cut ring upside down, and a kit cell
draw::device dev_n_case n
draw::row pair_n_case_d1 dev_n_case {dummy_left_1 a1 b1 b2 a2 dummy_right_1} p
draw::row pair_n_cut_d1 dev_n_case {dummy_left_1 a1 b1 b2 a2 dummy_right_1} p
lassign $draw::ring(pair_n_cut_d1) x1 y1 x2 y2
draw::cut {psc psd} 900 [expr {$y1 - 10}] 901 [expr {$y1 + 100}]
draw::start block_case
draw::place pair_n_case_d1 straight 1000 2000
draw::place pair_n_case_d1 turned 5000 2000 90
draw::place pair_n_cut_d1 flipped 1000 6000 v
draw::place sky130_fd_sc_hd__inv_1 kit 8000 8000
draw::write
