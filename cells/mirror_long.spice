* mirror_long: sinter::mirror -dev nfet_01v8 -ratio 2:1 -w 1 -l 29 -dummies 4
.subckt mirror_long in out vss
xin in in vss vss sky130_fd_pr__nfet_01v8 w=2 l=29
xout out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=29
.ends mirror_long
