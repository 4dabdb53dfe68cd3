* ex_tgate_nodummy: sinter::tgate -dummy none -w 1
.subckt ex_tgate_nodummy a b clk clkb vdd vss
xmn a clk b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmp a clkb b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends ex_tgate_nodummy
