* conductance of single switch devices over the input range
.include "@HEADER@"
.temp @TEMP@
vdd vdd 0 1.8
vss vss 0 0
vin in 0 0.9
@DEVICES@
.dc vin 0 1.8 0.01
.control
set wr_singlescale
set wr_vecnames
run
@VECTORS@
wrdata @OUT@ @NAMES@
.endc
.end
