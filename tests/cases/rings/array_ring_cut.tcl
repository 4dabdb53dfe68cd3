# an array whose p ring is cut across its left side by one internal unit
draw::unit capunit_case
draw::grid caparray_case_d1 capunit_case 4 5 1
lassign $draw::ring(caparray_case_d1) x1 y1 x2 y2
draw::cut {psc psd} [expr {$x1 - 10}] 1000 [expr {$x1 + 100}] 1001
draw::write
