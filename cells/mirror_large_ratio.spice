* mirror_large_ratio: sinter::mirror -dev nfet_01v8_lvt -ratio 1:32 -w 1
.subckt mirror_large_ratio in out vss
xin in in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xout out in vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15
.ends mirror_large_ratio
