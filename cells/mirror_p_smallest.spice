* mirror_p_smallest: sinter::mirror -dev pfet_01v8 -ratio 1:1 -w 0.42 -l 0.15
.subckt mirror_p_smallest in out vdd
xin in in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xout out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends mirror_p_smallest
