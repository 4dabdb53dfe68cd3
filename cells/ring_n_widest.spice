* ring_n_widest: sinter::ring -type n -around the cell of sinter::tgate -dummy half -w 104 -pw 104 -fingers 8
.subckt ring_n_widest a b clk clkb vdd vss
xmn a clk b vss sky130_fd_pr__nfet_01v8 w=104 l=0.15
xmp a clkb b vdd sky130_fd_pr__pfet_01v8 w=104 l=0.15
xdn b clkb b vss sky130_fd_pr__nfet_01v8 w=52 l=0.15
xdp b clk b vdd sky130_fd_pr__pfet_01v8 w=52 l=0.15
.ends ring_n_widest
