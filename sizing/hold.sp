* hold state at one corner and supply: droop at both ends of the input range, clamp, full-scale sweep
.include "@HEADER@"
.temp @TEMP@
@SIDE@
vdd vdd 0 @VDD@
vss vss 0 0
vlow low 0 @LOW@
vhigh high 0 @HIGH@
vrail rail 0 @VDD@
vplate plate 0 @MID@
vsweep early 0 @MID@

* top plate held at mid-rail with the input at each end of the range
vlowtop plate toplow 0
xlow low toplow vss vdd vss vdd vdd vdd vss side
vhightop plate tophigh 0
xhigh high tophigh vss vdd vss vdd vdd vdd vss side

* input at the upper rail, against the clamp
vrailtop plate toprail 0
xrail rail toprail vss vdd vss vdd vdd vdd vss side

* S1 alone with the inner node held at vss
vprobe probe 0 0
xprobe_n probe vss rail vss sky130_fd_pr__@N_DEV@ w=@S1_N_W@ l=@S1_N_L@ @S1_N_GEOMETRY@
xprobe_p probe vdd rail vdd sky130_fd_pr__@P_DEV@ w=@S1_P_W@ l=@S1_P_L@ @S1_P_GEOMETRY@

* start of hold, input and top plate at the swept level
vearlytop early topearly 0
xearly early topearly vss vdd vss vdd vdd vdd vss side

.dc vsweep @MID@ @VDD@ 0.01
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
let midrail = v(xrail.mid)
wrdata @OUT@ ilow ihigh iprobe iearly midlow midhigh midrail
.endc
.end
