* comparator case with sizes unlike the design's
.subckt comparator vinp vinn clk outp outn vdd vss
xclkb clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_2
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xinp dn vinp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
xinn dp vinn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
xrstn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xrstp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xltail ltail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xlpp lp ln ltail vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xlpn ln lp ltail vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xlnp lp ln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xlnn ln lp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xinjp lp dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xinjn ln dp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xbufp lp vss vss vdd vdd sb sky130_fd_sc_hd__inv_1
xbufn ln vss vss vdd vdd rb sky130_fd_sc_hd__inv_1
xsrp sb outn vss vss vdd vdd outp sky130_fd_sc_hd__nand2_1
xsrn rb outp vss vss vdd vdd outn sky130_fd_sc_hd__nand2_1
.ends comparator
