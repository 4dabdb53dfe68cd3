* ex_pair: sinter::pair -dev nfet_01v8 -w 2 -l 0.5 -fingers 4 -pattern ABBA -dummies 1 -ring p
* the dummies have every terminal on vss, so LVS drops them and they are not listed
.subckt ex_pair da db ga gb sa sb vss
xa da ga sa vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
xb db gb sb vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
.ends ex_pair
