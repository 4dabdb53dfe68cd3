# the right dummy running up to the ring's outer edge, and one internal unit past it
draw::device dev_n_case n
draw::row pair_n_edge_d1 dev_n_case {dummy_left_1 a1 b1 b2 a2 dummy_right_1} p 182
draw::row pair_n_past_d1 dev_n_case {dummy_left_1 a1 b1 b2 a2 dummy_right_1} p 183
draw::write
