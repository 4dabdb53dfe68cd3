* hold state at one corner: droop, clamp and early window
.include "@HEADER@"
.temp @TEMP@
@SIDE@
vdd vdd 0 1.8
vss vss 0 0
vlow low 0 0
vhigh high 0 1.8
vplate plate 0 0.9
vsweep early 0 0.9

* top plate held at 0.9 V with the input at each rail
vlowtop plate toplow 0
xlow low toplow vss vdd vss vdd vdd vdd vss side
vhightop plate tophigh 0
xhigh high tophigh vss vdd vss vdd vdd vdd vss side

* S1 alone with the inner node held at vss
vprobe probe 0 0
xprobe_n probe vss high vss sky130_fd_pr__@N_DEV@ w=@S1_N_W@ l=@S1_N_L@ @S1_N_GEOMETRY@
xprobe_p probe vdd high vdd sky130_fd_pr__@P_DEV@ w=@S1_P_W@ l=@S1_P_L@ @S1_P_GEOMETRY@

* start of hold, input and top plate at the swept level
vearlytop early topearly 0
xearly early topearly vss vdd vss vdd vdd vdd vss side

.dc vsweep 0.9 1.8 0.01
.control
set wr_singlescale
set wr_vecnames
run
let ilow = i(vlowtop)
let ihigh = i(vhightop)
let iprobe = i(vprobe)
let iearly = i(vearlytop)
let midlow = v(xlow.mid)
let midhigh = v(xhigh.mid)
wrdata @OUT@ ilow ihigh iprobe iearly midlow midhigh
.endc
.end
