* th_nodummy-like case for the cell size check
.subckt th_nodummy vinp vinn xtop ytop trk trkb hold holdb vdd vss
XM1 xmid s1 vinp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2
XM2 xmid s1b vinp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2
XM3 xtop s2 xmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=2
XM4 xtop s2b xmid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2
XM8 xmid hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XM11 ymid s1 vinn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2
XM12 ymid s1b vinn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2
XM13 ytop s2 ymid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=2
XM14 ytop s2b ymid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2
XM18 ymid hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends th_nodummy
