* pair_smallest: sinter::pair -dev nfet_01v8 -w 0.42 -l 0.15 -fingers 2
.subckt pair_smallest da db ga gb sa sb vss
xa da ga sa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xb db gb sb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends pair_smallest
