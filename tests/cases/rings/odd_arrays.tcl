# arrays that break the form: a unit of another name, two units with their names swapped, and a
# unit cell without mimcap
draw::unit capunit_case
draw::grid caparray_named_d1 capunit_case 3 3 1
draw::place capunit_case cap_3_0 301 1801
draw::place capunit_case cap_3_1 801 1801
draw::place capunit_case cap_3_2 1301 1801
draw::grid caparray_swapped_d1 capunit_case 4 5 1 {1,1 - 2,3 -}
draw::place capunit_case unit_2_3 801 801
draw::place capunit_case unit_1_1 1801 1301
draw::start capunit_plate
draw::rect m3 0 0 400 400
draw::grid caparray_plate_d1 capunit_plate 3 3 1
draw::write
