* comparator case: capacitors of an extracted netlist, 3 fF in all on dn and 2 fF on lp
.subckt comparator vinp vinn clk outp outn vdd vss
X0 dn vinp tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
C0 dn vss 1.5f
C1 dn dp 0.5f
C2 vinp dn 1f
C3 dp vss 2f
C5 lp vss 1.5f
C6 ln lp 0.5f
C4 dn dn 4f
.ends
