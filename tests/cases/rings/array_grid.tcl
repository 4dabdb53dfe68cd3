# arrays whose units leave the grid: one unit moved right by one internal unit, one moved down by
# one, an empty column, and a unit moved in a row of ten
draw::unit capunit_case
draw::grid caparray_right_d1 capunit_case 4 5 1 {2,2 {1 0}}
draw::grid caparray_down_d1 capunit_case 4 5 1 {1,3 {0 -1}}
draw::grid caparray_column_d1 capunit_case 4 5 1 {0,2 - 1,2 - 2,2 - 3,2 -}
draw::grid caparray_wide_d1 capunit_case 3 10 1 {1,4 {-1 0}}
draw::write
