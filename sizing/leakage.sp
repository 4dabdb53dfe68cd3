* off-state leakage of single devices against the top-plate voltage
.include "@HEADER@"
.temp @TEMP@
vdd vdd 0 1.8
vss vss 0 0
vtop top 0 0.9
@DEVICES@
.dc vtop 0.9 1.8 0.01
.control
set wr_singlescale
set wr_vecnames
run
@VECTORS@
wrdata @OUT@ @NAMES@
.endc
.end
