# rows that break the library's form: devices of two cells, a device off the row, dummies alone, a
# PMOS device cell drawn with n diffusion, and no ring at all
draw::device dev_n_case n
draw::device dev_n_other n
draw::row pair_n_mixed_d1 dev_n_case {dummy_left_1 a1 b1 b2 - dummy_right_1} p
draw::place dev_n_other a2 1101 301
draw::row pair_n_offrow_d1 dev_n_case {dummy_left_1 a1 b1 b2 - dummy_right_1} p
draw::place dev_n_case a2 1101 311
draw::row pair_n_dummies_d1 dev_n_case {dummy_left_1 dummy_right_1} p
draw::device dev_p_wrong n
draw::row pair_p_wrong_d1 dev_p_wrong {dummy_left_1 a1 b1 dummy_right_1} n
draw::start pair_n_bare_d1
foreach name {dummy_left_1 a1 b1 dummy_right_1} x {301 501 701 901} {
    draw::place dev_n_case $name $x 301
}
draw::write
