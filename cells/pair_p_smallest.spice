* pair_p_smallest: sinter::pair -dev pfet_01v8 -w 0.42 -l 0.15 -fingers 4 -ring n
.subckt pair_p_smallest da db ga gb sa sb vdd
xa da ga sa vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xb db gb sb vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends pair_p_smallest
