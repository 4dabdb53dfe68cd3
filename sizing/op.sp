* operating point of one tracking side at a fixed input
.include "@HEADER@"
.temp @TEMP@
@SIDE@
vdd vdd 0 1.8
vss vss 0 0
vin in 0 @VIN@
vtest force in 1m
vsense top in 0
xside force top vdd vss vdd vss vss vdd vss side
.op
.control
run
let ron = 1m / i(vsense)
print ron
@PRINTS@
.endc
.end
