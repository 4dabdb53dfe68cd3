# capacitor arrays with one and with two dummy rings
draw::unit capunit_case
draw::grid caparray_case_d1 capunit_case 4 5 1
draw::grid caparray_case_d2 capunit_case 6 6 2
draw::write
