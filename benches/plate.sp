* plate of th in hold: small-signal capacitance of the X top plate over 0 V to vdd, from AC currents
.include ../build/bench/sizing.spice
.include load.spice

.param points=37 frequency=10meg
.csparam points={points}
.csparam frequency={frequency}
.csparam rail={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vp vinp 0 {vcm}
vn vinn 0 {vcm}
vtrk trk 0 0

* the X plate follows the sweep, the Y plate stays at the common mode
vx topx 0 dc 0 ac 1
vy topy 0 {vcm}

* plate loaded by the array stand-in of load.spice, ideal in part
xdut vinp vinn trk topx topy vdd vss th
xlx topx vss vss plateload

* the stand-in alone, swept alike, so that th's own part can be told apart
vs standin 0 dc 0 ac 1
xls standin vss vss plateload

.control
let each_level = vector(points)
let each_c_plate = vector(points)
let each_c_load = vector(points)
let each_g_plate = vector(points)
let omega = 2 * pi * frequency
let k = 0
while k < points
  let bias = rail * k / (points - 1)
  alter vx dc = $&bias
  alter vs dc = $&bias
  ac lin 1 $&frequency $&frequency

  * only the imaginary part is capacitance; the real part holds the leakage conductance of S2
  let each_level[k] = bias
  let each_c_plate[k] = -imag(i(vx)) / omega
  let each_c_load[k] = -imag(i(vs)) / omega
  let each_g_plate[k] = -real(i(vx))
  destroy $curplot
  let k = k + 1
end

* capacitance in F and conductance in S at each plate voltage, for benches/plate.py
setplot new
let point = const.each_level
let level = const.each_level
let c_plate = const.each_c_plate
let c_load = const.each_c_load
let g_plate = const.each_g_plate
let mid = const.each_level * 0 + vcm
set wr_singlescale
set wr_vecnames
wrdata plate.txt point level c_plate c_load g_plate mid
.endc
.end
