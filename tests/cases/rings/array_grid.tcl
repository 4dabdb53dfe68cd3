# arrays whose units leave the grid: one unit moved right by one internal unit, one moved down by
# one, and an empty column
draw::unit capunit_case
draw::grid caparray_right_d1 capunit_case 4 5 1 {2,2 {1 0}}
draw::grid caparray_down_d1 capunit_case 4 5 1 {1,3 {0 -1}}
draw::grid caparray_column_d1 capunit_case 4 5 1 {0,2 - 1,2 - 2,2 - 3,2 -}
draw::write
