* held sample of th at the first DAC move, -1 dBFS sine at 15/32 fs, and plate drift at 0 dBFS
.include ../build/bench/sizing.spice
.include load.spice

.param period=500n t_track=125n samples=32 cycles=15
.param t_before=0.3n t_early=2n t_move=20.8n
.param fin={cycles / samples / period} amplitude={vfs / 2 * pwr(10, -1 / 20)}
.csparam period={period}
.csparam samples={samples}
.csparam t_before={t_before}
.csparam t_early={t_early}
.csparam t_move={t_move}
.csparam fin={fin}

vdd vdd 0 {vdd}
vss vss 0 0
vp vinp 0 sin({vcm} {amplitude} {fin})
vn vinn 0 sin({vcm} {-amplitude} {fin})
vtrk trk 0 pulse(0 {vdd} {period - t_track} 0.2n 0.2n {t_track - 0.4n} {period})

* th switches through its own clock cells from trk
* plates loaded by the array stand-in of load.spice, ideal in part, until the extracted array exists
xdut vinp vinn trk topx topy vdd vss th
xlx topx vss vss plateload
xly topy vss vss plateload

.option reltol=1e-4

.control
let each_held = vector(samples)
let each_edge = vector(samples)
let each_drift_x = vector(samples)
let each_drift_y = vector(samples)
let each_full_x = vector(samples)
let each_full_y = vector(samples)
let stop = (samples + 1) * period + t_move + 1n

* -1 dBFS first, then 0 dBFS with the plates reaching both rails
let pass = 0
while pass < 2
  if pass = 1
    let peak = vfs / 2
    let low = -peak
    alter @vp[sin] = [ $&vcm $&peak $&fin ]
    alter @vn[sin] = [ $&vcm $&low $&fin ]
  end
  tran 1n $&stop 0 2n
  let difference = v(topx) - v(topy)

  * one period to settle, then one hold edge a period
  let k = 0
  while k < samples
    let edge = (k + 2) * period
    let before = edge - t_before
    let early = edge + t_early
    let move = edge + t_move
    meas tran x_early find v(topx) at=$&early
    meas tran x_move find v(topx) at=$&move
    meas tran y_early find v(topy) at=$&early
    meas tran y_move find v(topy) at=$&move
    if pass = 0
      meas tran at_edge find difference at=$&before
      meas tran at_move find difference at=$&move
      let each_edge[k] = at_edge
      let each_held[k] = at_move
      let each_drift_x[k] = x_move - x_early
      let each_drift_y[k] = y_move - y_early
    else
      let each_full_x[k] = x_move - x_early
      let each_full_y[k] = y_move - y_early
    end
    let k = k + 1
  end
  let pass = pass + 1
end

* volts, one row a sample, for benches/held.py
setplot new
let sample = vector(samples)
let held = const.each_held
let edge = const.each_edge
let drift_x = const.each_drift_x
let drift_y = const.each_drift_y
let full_x = const.each_full_x
let full_y = const.each_full_y
set wr_singlescale
set wr_vecnames
wrdata held.txt sample held edge drift_x drift_y full_x full_y
.endc
.end
