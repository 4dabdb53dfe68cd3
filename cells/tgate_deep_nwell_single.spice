* tgate_deep_nwell_single: sinter::tgate -dummy none -w 0.42 -pw 0.42 -fingers 1 -nbody a
.subckt tgate_deep_nwell_single a b clk clkb vdd
xmn a clk b a sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xmp a clkb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends tgate_deep_nwell_single
