* tgate_lvt_three_fingers: sinter::tgate -dummy half -w 10.32 -dev lvt -fingers 3 -l 0.5
.subckt tgate_lvt_three_fingers a b clk clkb vdd vss
xmn a clk b vss sky130_fd_pr__nfet_01v8_lvt w=10.32 l=0.5
xmp a clkb b vdd sky130_fd_pr__pfet_01v8_lvt w=20.64 l=0.35
xdn b clkb b vss sky130_fd_pr__nfet_01v8_lvt w=5.16 l=0.5
xdp b clk b vdd sky130_fd_pr__pfet_01v8_lvt w=10.32 l=0.35
.ends tgate_lvt_three_fingers
