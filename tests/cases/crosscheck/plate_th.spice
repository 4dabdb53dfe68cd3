* th as it stood when the plate cross-check was written, with one line continued and one in capitals
.subckt th vinp vinn trk topx topy vdd vss
xinva trk vss vss vdd vdd trkb sky130_fd_sc_hd__inv_6
xinvb trkb vss vss vdd vdd trkd sky130_fd_sc_hd__inv_6
xdly trk vss vss vdd vdd trkl sky130_fd_sc_hd__clkdlybuf4s50_1
xinvd trkl vss vss vdd vdd s1b sky130_fd_sc_hd__inv_6
xinve s1b vss vss vdd vdd s1 sky130_fd_sc_hd__inv_6
xinvc s1 vss vss vdd vdd clampg sky130_fd_sc_hd__inv_6
xs1nx vinp s1 midx vss sky130_fd_pr__nfet_01v8_lvt w=16.56 l=0.15
xs1px vinp s1b midx vdd sky130_fd_pr__pfet_01v8_lvt w=82.56 l=0.35
xs2nx midx trkd topx vss sky130_fd_pr__nfet_01v8_lvt w=8.32 l=0.25
xs2px midx trkb
+ topx vdd sky130_fd_pr__pfet_01v8_lvt w=41.28 l=0.35
XDNX topx trkb topx vss sky130_fd_pr__nfet_01v8_lvt w=4.16 l=0.25
xdpx topx trkd topx vdd sky130_fd_pr__pfet_01v8_lvt w=20.64 l=0.35
xclx midx clampg vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.15
xs1ny vinn s1 midy vss sky130_fd_pr__nfet_01v8_lvt w=16.56 l=0.15
xs1py vinn s1b midy vdd sky130_fd_pr__pfet_01v8_lvt w=82.56 l=0.35
xs2ny midy trkd topy vss sky130_fd_pr__nfet_01v8_lvt w=8.32 l=0.25
xs2py midy trkb topy vdd sky130_fd_pr__pfet_01v8_lvt w=41.28 l=0.35
xdny topy trkb topy vss sky130_fd_pr__nfet_01v8_lvt w=4.16 l=0.25
xdpy topy trkd topy vdd sky130_fd_pr__pfet_01v8_lvt w=20.64 l=0.35
xcly midy clampg vss vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.15
.ends th
