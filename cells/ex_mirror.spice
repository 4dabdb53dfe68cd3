* ex_mirror: sinter::mirror -dev pfet_01v8 -ratio 1:4 -l 1 -ring n
* the dummies have every terminal on vdd, so LVS drops them and they are not listed
.subckt ex_mirror in out vdd
xin in in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xout out in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
.ends ex_mirror
