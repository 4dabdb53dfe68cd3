* th_nodummy: track-and-hold, both sides, without dummy switches
.subckt th_nodummy vinp vinn trk topx topy vdd vss
* S2 clocks, trkb and trkd of matched delay
xprea trk vss vss vdd vdd tb1 sky130_fd_sc_hd__inv_2
xpreb tb1 vss vss vdd vdd tb2 sky130_fd_sc_hd__inv_2
xdrvb tb2 vss vss vdd vdd trkb sky130_fd_sc_hd__inv_12
xpred trk vss vss vdd vdd td1 sky130_fd_sc_hd__inv_1
xdrvd td1 vss vss vdd vdd trkd sky130_fd_sc_hd__inv_4
* S1 clocks, delayed so that S1 opens after S2
xdly trk vss vss vdd vdd trkl sky130_fd_sc_hd__clkdlybuf4s50_1
xinvd trkl vss vss vdd vdd s1b sky130_fd_sc_hd__inv_12
xinve s1b vss vss vdd vdd s1 sky130_fd_sc_hd__inv_12
* clamp gate, after S1 has opened
xinvc s1 vss vss vdd vdd clampg sky130_fd_sc_hd__inv_12
* side x
xs1nx vinp s1 midx vss sky130_fd_pr__nfet_01v8_lvt w=31.04 l=0.15
xs1px vinp s1b midx vdd sky130_fd_pr__pfet_01v8_lvt w=103.2 l=0.35
xs2nx midx trkd topx vss sky130_fd_pr__nfet_01v8_lvt w=12.48 l=0.25
xs2px midx trkb topx vdd sky130_fd_pr__pfet_01v8_lvt w=12.32 l=0.35
xclx midx clampg vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
* side y
xs1ny vinn s1 midy vss sky130_fd_pr__nfet_01v8_lvt w=31.04 l=0.15
xs1py vinn s1b midy vdd sky130_fd_pr__pfet_01v8_lvt w=103.2 l=0.35
xs2ny midy trkd topy vss sky130_fd_pr__nfet_01v8_lvt w=12.48 l=0.25
xs2py midy trkb topy vdd sky130_fd_pr__pfet_01v8_lvt w=12.32 l=0.35
xcly midy clampg vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
.ends th_nodummy
