* mirror_most_fingers: sinter::mirror -dev nfet_01v8 -ratio 32:32 -w 0.5
.subckt mirror_most_fingers in out vss
xin in in vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15
xout out in vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15
.ends mirror_most_fingers
