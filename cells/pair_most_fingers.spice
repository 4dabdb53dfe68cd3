* pair_most_fingers: sinter::pair -dev nfet_01v8_lvt -w 1 -fingers 32
.subckt pair_most_fingers da db ga gb sa sb vss
xa da ga sa vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15
xb db gb sb vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15
.ends pair_most_fingers
