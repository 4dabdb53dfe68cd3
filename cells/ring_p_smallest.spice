* ring_p_smallest: sinter::ring -type p -around the cell of sinter::tgate -dummy none -w 0.42 -pw 0.42
.subckt ring_p_smallest a b clk clkb vdd vss
xmn a clk b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmp a clkb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends ring_p_smallest
