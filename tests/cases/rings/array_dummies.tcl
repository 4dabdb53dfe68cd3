# arrays missing one dummy of a ring: an active unit on a side, an empty corner, an active unit in
# the second of two rings
draw::unit capunit_case
draw::grid caparray_side_d1 capunit_case 4 5 1 {0,2 unit}
draw::grid caparray_corner_d1 capunit_case 4 5 1 {3,4 -}
draw::grid caparray_inner_d2 capunit_case 6 6 2 {1,3 unit}
draw::write
