* hold-state capacitance of one top plate from 0 V to 1.8 V, from the imaginary part of an AC current
.include "@HEADER@"
.temp @TEMP@
@SIDE@
vdd vdd 0 1.8
vss vss 0 0
vin in 0 0.9
vtop top 0 dc 0 ac 1
xside in top vss vdd vss vdd vdd vdd vss side
.control
let points = @POINTS@
let omega = 2 * pi * 10e6
let each_level = vector(points)
let each_cap = vector(points)
let k = 0
while k < points
  let bias = 1.8 * k / (points - 1)
  alter vtop dc = $&bias
  ac lin 1 10meg 10meg
  let each_level[k] = bias
  let each_cap[k] = -imag(i(vtop)) / omega
  destroy $curplot
  let k = k + 1
end
setplot new
let level = const.each_level
let cap = const.each_cap
set wr_singlescale
set wr_vecnames
setscale level
wrdata @OUT@ cap
.endc
.end
