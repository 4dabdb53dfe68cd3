* tracking of th: the top-plate difference just before each hold edge, -1 dBFS sine at 15/32 fs
.include ../build/bench/sizing.spice
.include load.spice

.param period=500n t_track=125n samples=32 cycles=15
.param fin={cycles / samples / period} amplitude={vfs / 2 * pwr(10, -1 / 20)}
.csparam period={period}
.csparam t_track={t_track}
.csparam samples={samples}

vdd vdd 0 {vdd}
vss vss 0 0
vp vinp 0 sin({vcm} {amplitude} {fin})
vn vinn 0 sin({vcm} {-amplitude} {fin})
vtrk trk 0 pulse(0 {vdd} {period - t_track} 0.2n 0.2n {t_track - 0.4n} {period})

* plates loaded by the array stand-in of load.spice, ideal in part
xdut vinp vinn trk topx topy vdd vss th
xlx topx vss vss plateload
xly topy vss vss plateload

.option reltol=1e-4

.control
* one period to settle, then one sample per period
let stop = (samples + 1) * period + 1n
tran 1n $&stop 0 2n
let difference = v(topx) - v(topy)

let record = vector(samples)
let k = 0
while k < samples
  let at = (k + 2) * period - 0.3n
  meas tran sample find difference at=$&at
  let record[k] = sample
  let k = k + 1
end

setplot new
let tracking = tran1.record
wrdata tracking.txt tracking
.endc
.end
