* pair_widest_p: sinter::pair -dev pfet_01v8_lvt -w 24 -l 0.35 -fingers 16
.subckt pair_widest_p da db ga gb sa sb vdd
xa da ga sa vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=0.35
xb db gb sb vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=0.35
.ends pair_widest_p
