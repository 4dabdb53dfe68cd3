* mirror_n_smallest: sinter::mirror -dev nfet_01v8 -ratio 1:1 -w 0.42 -l 0.15 -ring p
.subckt mirror_n_smallest in out vss
xin in in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xout out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends mirror_n_smallest
