* droop of th: inputs at both ends, plates moved to mid-rail at the first DAC move, 320 ns of hold
.include ../build/bench/sizing.spice
.include load.spice

.param t_hold=5n t_move={t_hold + 20.8n} t_start={t_move + 2n} t_end={t_move + 320n}
.param gain={1 + (c_par_pf + c_range_pf) / c_side_nom_pf}
.csparam t_start={t_start}
.csparam t_end={t_end}
.csparam t_move={t_move}
.csparam gain={gain}

vdd vdd 0 {vdd}
vss vss 0 0
vp vinp 0 {vcm + vfs / 2}
vn vinn 0 {vcm - vfs / 2}
vtrk trk 0 pulse({vdd} 0 {t_hold} 0.2n 0.2n 1 2)

* bottom plates step so that each top plate lands near mid-rail
vbx botx 0 pulse(0 {-vfs / 2 * gain} {t_move} 0.2n 0.2n 1 2)
vby boty 0 pulse(0 {(vfs / 2) * gain} {t_move} 0.2n 0.2n 1 2)

* plates loaded by the array stand-in of load.spice, ideal in part
xdut vinp vinn trk topx topy vdd vss th
xlx topx botx vss plateload
xly topy boty vss plateload

* the same cell held at its operating point, for the leakage at mid-rail
xref vinp vinn vss refx refy vdd vss th
vrx refx 0 {vcm}
vry refy 0 {vcm}

.option reltol=1e-4

.control
* x at the top end and y at the bottom, then the other way round
let each_in_p = vector(2)
let each_in_n = vector(2)
let each_drift_x = vector(2)
let each_drift_y = vector(2)
let each_leak_x = vector(2)
let each_leak_y = vector(2)
let each_land_x = vector(2)
let each_land_y = vector(2)
let each_hold = vector(2)
let k = 0
while k < 2
  let sign = 1 - 2 * k
  let each_in_p[k] = vcm + sign * vfs / 2
  let each_in_n[k] = vcm - sign * vfs / 2
  let high = each_in_p[k]
  let low = each_in_n[k]
  let stepx = -sign * vfs / 2 * gain
  let stepy = sign * vfs / 2 * gain
  alter vp dc = $&high
  alter vn dc = $&low
  alter @vbx[pulse] = [ 0 $&stepx $&t_move 0.2n 0.2n 1 2 ]
  alter @vby[pulse] = [ 0 $&stepy $&t_move 0.2n 0.2n 1 2 ]
  tran 20p $&t_end 0 0.5n

  meas tran x0 find v(topx) at=$&t_start
  meas tran x1 find v(topx) at=$&t_end
  meas tran y0 find v(topy) at=$&t_start
  meas tran y1 find v(topy) at=$&t_end
  meas tran lx find i(vrx) at=$&t_start
  meas tran ly find i(vry) at=$&t_start
  let each_drift_x[k] = x1 - x0
  let each_drift_y[k] = y1 - y0
  let each_leak_x[k] = lx
  let each_leak_y[k] = ly
  let each_land_x[k] = x0
  let each_land_y[k] = y0
  let each_hold[k] = t_end - t_start
  let k = k + 1
end

* drift over the each_hold, mid-rail leakage out of the cell and landed level, for benches/droop.py
setplot new
let run = const.each_in_p
let in_p = const.each_in_p
let in_n = const.each_in_n
let drift_x = const.each_drift_x
let drift_y = const.each_drift_y
let leak_x = const.each_leak_x
let leak_y = const.each_leak_y
let land_x = const.each_land_x
let land_y = const.each_land_y
let hold = const.each_hold
set wr_singlescale
set wr_vecnames
wrdata droop.txt run in_p in_n drift_x drift_y leak_x leak_y land_x land_y hold
.endc
.end
