* tgate_narrow_long_svt: sinter::tgate -dummy none -w 0.52 -dev svt -fingers 1 -l 0.5
.subckt tgate_narrow_long_svt a b clk clkb vdd vss
xmn a clk b vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.5
xmp a clkb b vdd sky130_fd_pr__pfet_01v8 w=1.04 l=0.15
.ends tgate_narrow_long_svt
