* comparator with its ports over two lines
.subckt comparator vinp vinn clk
+ outp outn vdd vss
x1 dn vinp tail vss sky130_fd_pr__nfet_01v8
+ w=1 l=0.5
x2 dp vinn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends
