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

* plates loaded by the array stand-in of load.spice, ideal in part
xdut vinp vinn trk topx topy vdd vss th
xlx topx vss vss plateload
xly topy vss vss plateload

xbare vinp vinn trk barex barey vdd vss th_nodummy
xlbx barex vss vss plateload
xlby barey vss vss plateload

.control
* levels across the range, both ends included
let levels = 5
let each_in_p = vector(levels)
let each_in_n = vector(levels)
let each_th_x = vector(levels)
let each_th_y = vector(levels)
let each_bare_x = vector(levels)
let each_bare_y = vector(levels)
let k = 0
while k < levels
  let swing = vfs * (2 * k / (levels - 1) - 1)
  let each_in_p[k] = vcm + swing / 2
  let each_in_n[k] = vcm - swing / 2
  let high = each_in_p[k]
  let low = each_in_n[k]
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
  let each_th_x[k] = x1 - x0
  let each_th_y[k] = y1 - y0
  let each_bare_x[k] = bx1 - bx0
  let each_bare_y[k] = by1 - by0
  let k = k + 1
end

* held steps in volts, for benches/pedestal.py
setplot new
let level = const.each_in_p
let in_p = const.each_in_p
let in_n = const.each_in_n
let th_x = const.each_th_x
let th_y = const.each_th_y
let bare_x = const.each_bare_x
let bare_y = const.each_bare_y
set wr_singlescale
set wr_vecnames
wrdata pedestal.txt level in_p in_n th_x th_y bare_x bare_y
.endc
.end
