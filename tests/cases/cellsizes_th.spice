* th-like case for the cell size check, both sides, dummies, split devices and continuation lines
.subckt th vinp vinn xtop ytop trk trkb hold holdb vdd vss
xinv1 trk vss vss vdd vdd s2 sky130_fd_sc_hd__inv_4
xinv2 trkb vss vss vdd vdd s2b sky130_fd_sc_hd__inv_4
XM1 xmid s1 vinp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2
XM2 xmid s1b vinp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2
XM3 xtop s2 xmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=2
XM4 xtop s2b xmid vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2
XM5 xtop s2b xmid vdd sky130_fd_pr__pfet_01v8_lvt
+ w=4000000u l=350000u nf=2
XM6 xtop s2b xtop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=2
XM7 xtop s2 xtop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2
XM8 xmid hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XM11 ymid s1 vinn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2
XM12 ymid s1b vinn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2
XM13 ytop s2 ymid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=2
XM14 ytop s2b ymid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2
XM16 ytop s2b ytop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=2
XM17 ytop s2 ytop vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2
XM18 vss hold ymid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends th
