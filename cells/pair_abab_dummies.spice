* pair_abab_dummies: sinter::pair -dev nfet_01v8 -w 2 -l 0.5 -fingers 3 -pattern ABAB -dummies 4
.subckt pair_abab_dummies da db ga gb sa sb vss
xa da ga sa vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
xb db gb sb vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
.ends pair_abab_dummies
