# an n ring whose taps are whole but whose n-well is cut under the top side by one internal unit
draw::device dev_p_case p
draw::row mirror_p_case_d1 dev_p_case {dummy_left_1 in1 out1 out2 dummy_right_1} n
lassign $draw::ring(mirror_p_case_d1) x1 y1 x2 y2
draw::cut nwell 700 [expr {$y2 - 120}] 701 [expr {$y2 + 60}]
draw::write
