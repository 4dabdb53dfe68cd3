* ex_ring: sinter::ring -type p -around the cell of sinter::tgate -dummy half -w 1
.subckt ex_ring a b clk clkb vdd vss
xmn a clk b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmp a clkb b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdn b clkb b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xdp b clk b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends ex_ring
