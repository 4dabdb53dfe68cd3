* pair_long: sinter::pair -dev pfet_01v8 -w 1 -l 29 -fingers 2 -pattern ABAB
.subckt pair_long da db ga gb sa sb vdd
xa da ga sa vdd sky130_fd_pr__pfet_01v8 w=2 l=29
xb db gb sb vdd sky130_fd_pr__pfet_01v8 w=2 l=29
.ends pair_long
