* tgate_long: sinter::tgate -dummy half -w 1.68 -pw 1.68 -l 29 -pl 29 -dev lvt -fingers 2
.subckt tgate_long a b clk clkb vdd vss
xmn a clk b vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=29
xmp a clkb b vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=29
xdn b clkb b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=29
xdp b clk b vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=29
.ends tgate_long
