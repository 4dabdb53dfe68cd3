* standard-cell inverters driving the S1 PMOS gate line
.include "@HEADER@"
.include "@CELLS@"
.temp @TEMP@
vdd vdd 0 1.8
vss vss 0 0
vin in 0 pulse(0 1.8 1n 0.1n 0.1n 4n 10n)
@DEVICES@
.tran 0.01n 12n
@MEASURES@
.end
