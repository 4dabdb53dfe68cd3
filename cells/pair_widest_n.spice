* pair_widest_n: sinter::pair -dev nfet_01v8 -w 24 -fingers 16 -ring p
.subckt pair_widest_n da db ga gb sa sb vss
xa da ga sa vss sky130_fd_pr__nfet_01v8 w=384 l=0.15
xb db gb sb vss sky130_fd_pr__nfet_01v8 w=384 l=0.15
.ends pair_widest_n
