* pedestal of th and th_nodummy, read at the bit-7 strobe over the input range
.include ../build/bench/sizing.spice
.include load.spice

.param t_hold=5n t_strobe=7.6n t_before=4n
.csparam t_before={t_before}
.csparam t_strobe={t_strobe}

vdd vdd 0 {vdd}
vss vss 0 0
vp vinp 0 {vcm}
vn vinn 0 {vcm}
vtrk trk 0 pulse({vdd} 0 {t_hold} 0.2n 0.2n 1u 2u)

xdut vinp vinn trk topx topy vdd vss th
xlx topx vss vss plateload
xly topy vss vss plateload

xbare vinp vinn trk barex barey vdd vss th_nodummy
xlbx barex vss vss plateload
xlby barey vss vss plateload

.control
* levels across the range, both ends included
let levels = 5
let steps = vector(3 * levels)
let bare_steps = vector(3 * levels)
let k = 0
while k < levels
  let swing = vfs * (2 * k / (levels - 1) - 1)
  let high = vcm + swing / 2
  let low = vcm - swing / 2
  alter vp dc = $&high
  alter vn dc = $&low
  tran 10p 8n 0 20p

  meas tran x0 find v(topx) at=$&t_before
  meas tran x1 find v(topx) at=$&t_strobe
  meas tran y0 find v(topy) at=$&t_before
  meas tran y1 find v(topy) at=$&t_strobe
  meas tran bx0 find v(barex) at=$&t_before
  meas tran bx1 find v(barex) at=$&t_strobe
  meas tran by0 find v(barey) at=$&t_before
  meas tran by1 find v(barey) at=$&t_strobe

  let steps[3 * k] = x1 - x0
  let steps[3 * k + 1] = y1 - y0
  let steps[3 * k + 2] = (x1 - x0) - (y1 - y0)
  let bare_steps[3 * k] = bx1 - bx0
  let bare_steps[3 * k + 1] = by1 - by0
  let bare_steps[3 * k + 2] = (bx1 - bx0) - (by1 - by0)
  let k = k + 1
end

* steps of x, y and x - y at each level, in volts
print steps bare_steps

let middle = 3 * (levels - 1) / 2
let mid_mv = steps[middle] * 1000
let bare_mid_mv = bare_steps[middle] * 1000
let pedestal_lsb = vecmax(abs(steps)) / lsb
let nodummy_lsb = vecmax(abs(bare_steps)) / lsb
echo "pedestal_lsb = $&pedestal_lsb"
echo "nodummy_lsb = $&nodummy_lsb"
echo "mid_mv = $&mid_mv"
echo "nodummy_mid_mv = $&bare_mid_mv"
.endc
.end
