* pair_fewest: sinter::pair -dev pfet_01v8 -w 1 -fingers 1 -pattern ABAB
.subckt pair_fewest da db ga gb sa sb vdd
xa da ga sa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xb db gb sb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends pair_fewest
