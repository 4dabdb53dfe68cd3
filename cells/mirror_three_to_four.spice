* mirror_three_to_four: sinter::mirror -dev pfet_01v8_lvt -ratio 3:4 -l 0.35
.subckt mirror_three_to_four in out vdd
xin in in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
xout out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
.ends mirror_three_to_four
