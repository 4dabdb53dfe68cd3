* droop of th: inputs at both ends, plates moved to mid-rail at the first DAC move, 320 ns of hold
.include ../build/bench/sizing.spice
.include load.spice

.param t_hold=5n t_move={t_hold + 20.8n} t_start={t_move + 2n} t_end={t_move + 320n}
.param gain={1 + c_par_pf / c_side_nom_pf}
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
vbx botx 0 pulse(0 {(vcm - vfs / 2 - vcm) * gain} {t_move} 0.2n 0.2n 1 2)
vby boty 0 pulse(0 {(vfs / 2) * gain} {t_move} 0.2n 0.2n 1 2)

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
let drift = vector(4)
let leak = vector(4)
let landed = vector(4)
let k = 0
while k < 2
  let sign = 1 - 2 * k
  let high = vcm + sign * vfs / 2
  let low = vcm - sign * vfs / 2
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
  let drift[2 * k] = x1 - x0
  let drift[2 * k + 1] = y1 - y0
  let leak[2 * k] = lx
  let leak[2 * k + 1] = ly
  let landed[2 * k] = x0
  let landed[2 * k + 1] = y0
  let k = k + 1
end

* drift, mid-rail leakage out of the cell and landed level, for x and y of each run
print drift leak landed

let worst = 0
let k = 1
while k < 4
  if abs(drift[k]) > abs(drift[worst])
    let worst = k
  end
  let k = k + 1
end
let droop_lsb = abs(drift[worst]) / lsb
let drift_mv = drift[worst] * 1000
let leak_na = leak[worst] * 1e9
echo "droop_lsb = $&droop_lsb"
echo "drift_mv = $&drift_mv"
echo "leak_na = $&leak_na"
let hold_ns = (t_end - t_start) * 1e9
echo "hold_ns = $&hold_ns"
.endc
.end
