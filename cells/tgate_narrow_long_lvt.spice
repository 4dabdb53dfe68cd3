* tgate_narrow_long_lvt: sinter::tgate -dummy none -w 0.52 -dev lvt -fingers 1 -l 1
.subckt tgate_narrow_long_lvt a b clk clkb vdd vss
xmn a clk b vss sky130_fd_pr__nfet_01v8_lvt w=0.52 l=1
xmp a clkb b vdd sky130_fd_pr__pfet_01v8_lvt w=1.04 l=0.35
.ends tgate_narrow_long_lvt
