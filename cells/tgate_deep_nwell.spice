* tgate_deep_nwell: sinter::tgate -dummy half -w 8.32 -l 0.25 -pw 12.32 -pl 0.35 -dev lvt -fingers 8 -nbody a
.subckt tgate_deep_nwell a b clk clkb vdd
xmn a clk b a sky130_fd_pr__nfet_01v8_lvt w=8.32 l=0.25
xmp a clkb b vdd sky130_fd_pr__pfet_01v8_lvt w=12.32 l=0.35
xdn b clkb b a sky130_fd_pr__nfet_01v8_lvt w=4.16 l=0.25
xdp b clk b vdd sky130_fd_pr__pfet_01v8_lvt w=6.16 l=0.35
.ends tgate_deep_nwell
