* mirror_widest: sinter::mirror -dev pfet_01v8 -ratio 1:2 -w 24 -ring n
.subckt mirror_widest in out vdd
xin in in vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15
xout out in vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15
.ends mirror_widest
