* on-resistance of S1 and S2 in series over the input range
.include "@HEADER@"
.temp @TEMP@
@SIDE@
vdd vdd 0 1.8
vss vss 0 0
vin in 0 0.9
vtest force in 1m
vsense top in 0
xside force top vdd vss vdd vss vss vdd vss side
.dc vin 0 1.8 0.01
.control
set wr_singlescale
set wr_vecnames
run
let ron = 1m / i(vsense)
wrdata @OUT@ ron
.endc
.end
