* decision: strobe to the resolved latch plus the SR delay, 0.5 LSB inputs of alternating sign
.include ../build/bench/sizing.spice
.include load.spice

.param period={1 / 24meg} t_first=5n t_strobe=0.1n r_plate=100 c_out=10f
.param step={lsb / 2}
.csparam period={period}
.csparam t_first={t_first}
.csparam half={vdd / 2}

vdd vdd 0 {vdd}
vss vss 0 0

* inputs change in the reset half: -0.5 LSB, +0.5 LSB, -0.5 LSB
.param t_change={t_first + 0.75 * period}
vp sourcep 0 pwl(0 {vcm - step / 2} {t_change} {vcm - step / 2} {t_change + 1n} {vcm + step / 2}
+ {t_change + period} {vcm + step / 2} {t_change + period + 1n} {vcm - step / 2})
vn sourcen 0 pwl(0 {vcm + step / 2} {t_change} {vcm + step / 2} {t_change + 1n} {vcm - step / 2}
+ {t_change + period} {vcm - step / 2} {t_change + period + 1n} {vcm + step / 2})
rp sourcep topx {r_plate}
rn sourcen topy {r_plate}
xlx topx vss vss plateload
xly topy vss vss plateload

* strobe through a kit buffer, high for half the clock period
vstrobe strobein 0 pulse(0 {vdd} {t_first} {t_strobe} {t_strobe} {period / 2 - t_strobe} {period})
xstrobe strobein vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* allowance for the code register's inputs and their wiring
xdut topx topy clk outp outn vdd vss comparator
cloadp outp 0 {c_out}
cloadn outn 0 {c_out}

.control
let stop = t_first + 3 * period
tran 2p $&stop

* second strobe: +0.5 LSB after a low decision; third: -0.5 LSB after a high one
let from2 = t_first + period - 1n
let from3 = t_first + 2 * period - 1n
meas tran strobe2 when v(clk)=$&half rise=1 td=$&from2
meas tran strobe3 when v(clk)=$&half rise=1 td=$&from3
meas tran latchp when v(xdut.lp)=$&half rise=1 td=$&from2
meas tran latchn when v(xdut.ln)=$&half rise=1 td=$&from3
meas tran srp when v(outp)=$&half rise=1 td=$&from2
meas tran srn when v(outn)=$&half rise=1 td=$&from3

let latch_rise_ns = (latchp - strobe2) * 1e9
let latch_fall_ns = (latchn - strobe3) * 1e9
let sr_rise_ns = (srp - latchp) * 1e9
let sr_fall_ns = (srn - latchn) * 1e9
let rise_ns = latch_rise_ns + sr_rise_ns
let fall_ns = latch_fall_ns + sr_fall_ns
let both = vector(2)
let both[0] = rise_ns
let both[1] = fall_ns
let decide_ns = vecmax(both)
print latch_rise_ns latch_fall_ns sr_rise_ns sr_fall_ns decide_ns
.endc
.end
