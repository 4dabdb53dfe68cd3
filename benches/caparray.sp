* caparray: capacitance of each bottom-plate line of ex_caparray to its top plate, against the binary weight
.param test_frequency=1meg
.csparam test_frequency={test_frequency}

* the top plate is the AC ground whose current is read, every line a source of its own
vtop top 0 {vdd / 2}
vbh1 bh1 0 0
vbh2 bh2 0 0
vbh3 bh3 0 0
vbh4 bh4 0 0
vbh5 bh5 0 0
vbh6 bh6 0 0
vbh7 bh7 0 0
vbl1 bl1 0 0
vbl2 bl2 0 0
vbl3 bl3 0 0
vbl4 bl4 0 0
vbl5 bl5 0 0
vbl6 bl6 0 0
vbl7 bl7 0 0
vbht bht 0 0
vblt blt 0 0
vss vss 0 0

xdut top bh1 bh2 bh3 bh4 bh5 bh6 bh7 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bht blt vss ex_caparray

.control
let omega = 2 * pi * test_frequency
let each_c = vector(16)
let k = 0

* one line at a time
foreach line bh1 bh2 bh3 bh4 bh5 bh6 bh7 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bht blt
  alter @v{$line}[acmag] = 1
  ac lin 1 $&test_frequency $&test_frequency
  let c_line = imag(i(vtop)) / omega
  if c_line <= 0
    echo Error: caparray: no positive capacitance from $line to the top plate
    quit 1
  end
  let each_c[k] = c_line
  alter @v{$line}[acmag] = 0
  destroy $curplot
  let k = k + 1
end

* the unit is the mean over all 256 units
setplot new
compose weight values 1 2 4 8 16 32 64 1 2 4 8 16 32 64 1 1
let c_ff = const.each_c * 1e15
let unit_ff = mean(c_ff) * length(c_ff) / 256
let error = c_ff / unit_ff - weight
let worst = vecmax(abs(error))
let weight_error_units = worst
let error_bh1 = error[0]
let error_bh2 = error[1]
let error_bh3 = error[2]
let error_bh4 = error[3]
let error_bh5 = error[4]
let error_bh6 = error[5]
let error_bh7 = error[6]
let error_bl1 = error[7]
let error_bl2 = error[8]
let error_bl3 = error[9]
let error_bl4 = error[10]
let error_bl5 = error[11]
let error_bl6 = error[12]
let error_bl7 = error[13]
let error_bht = error[14]
let error_blt = error[15]
print unit_ff error_bh1 error_bh2 error_bh3 error_bh4 error_bh5 error_bh6 error_bh7 error_bl1 error_bl2 error_bl3 error_bl4 error_bl5 error_bl6 error_bl7 error_bht error_blt weight_error_units
.endc
.end
