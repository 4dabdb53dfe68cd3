* skew of the S2 gate lines of th at the hold edge and at the start of tracking
.include ../build/bench/sizing.spice
.include load.spice

.param t_track=10n t_hold=20n

vdd vdd 0 {vdd}
vss vss 0 0
vp vinp 0 {vcm}
vn vinn 0 {vcm}
vtrk trk 0 pulse(0 {vdd} {t_track} 0.2n 0.2n {t_hold - t_track - 0.2n} 100n)

* plates loaded by the array stand-in of load.spice, ideal in part
xdut vinp vinn trk topx topy vdd vss th
xlx topx vss vss plateload
xly topy vss vss plateload

.control
tran 2p 25n 0 5p
* 50 % crossings; positive when trkd comes after trkb
meas tran track_b when v(xdut.trkb)=0.9 fall=1
meas tran track_d when v(xdut.trkd)=0.9 rise=1
meas tran hold_b when v(xdut.trkb)=0.9 rise=1
meas tran hold_d when v(xdut.trkd)=0.9 fall=1
meas tran hold_trk when v(trk)=0.9 fall=1
let hold_ps = (hold_d - hold_b) * 1e12
let track_ps = (track_d - track_b) * 1e12
let delay_ps = (hold_b - hold_trk) * 1e12
print hold_ps track_ps delay_ps
.endc
.end
