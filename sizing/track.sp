* track and hold transient, ideal clocks and an ideal capacitor standing for the array
.include "@HEADER@"
.temp @TEMP@
@SIDE@
.param period=500n track=125n edge=@EDGE@ delay=@DELAY@ amplitude=@AMPLITUDE@ frequency=@FREQUENCY@
vdd vdd 0 1.8
vss vss 0 0
vinp inp 0 sin(0.9 {amplitude} {frequency} 0 0 0)
vinn inn 0 sin(0.9 {-amplitude} {frequency} 0 0 0)

* ideal clocks: S2 opens at the hold edge, S1 after the delay, the clamp 2 ns after S1 until 2 ns before tracking
vs2 s2 0 pulse(0 1.8 0 {edge} {edge} {track-edge} {period})
vs2b s2b 0 pulse(1.8 0 0 {edge} {edge} {track-edge} {period})
vs1 s1 0 pulse(0 1.8 0 {edge} {edge} {track-edge+delay} {period})
vs1b s1b 0 pulse(1.8 0 0 {edge} {edge} {track-edge+delay} {period})
vclamp clamp 0 pulse(0 1.8 {track+delay+2n} {edge} {edge} {period-track-delay-4n-2*edge} {period})

xp inp topp s1 s1b s2 s2b clamp vdd vss side
xn inn topn s1 s1b s2 s2b clamp vdd vss side

* ideal capacitors: array, wiring and comparator input
cp topp 0 @LOAD@
cn topn 0 @LOAD@

.option reltol=1e-4
.ic v(topp)=0.9 v(topn)=0.9
.tran 0.1n @STOP@ 0 0.5n
@MEASURES@
.end
