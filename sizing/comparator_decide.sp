* comparator decisions at 0.5 LSB of alternating sign and at 0.01 LSB
.include "@HEADER@"
.include "@CELLS@"
.temp @TEMP@
@COMPARATOR@
.param lsb=@LSB@ half={lsb / 4} small={lsb / 200} period=20n
vdd vdd 0 1.8
vss vss 0 0

* -0.5, +0.5, -0.5 and +0.01 LSB, each changed in the reset half
vp vinp 0 pwl(0 {0.9 - half} 15n {0.9 - half} 15.1n {0.9 + half} 35n {0.9 + half} 35.1n {0.9 - half}
+ 55n {0.9 - half} 55.1n {0.9 + small})
vn vinn 0 pwl(0 {0.9 + half} 15n {0.9 + half} 15.1n {0.9 - half} 35n {0.9 - half} 35.1n {0.9 + half}
+ 55n {0.9 + half} 55.1n {0.9 - small})
vclk clk 0 pulse(0 1.8 5n 50p 50p 9.95n {period})
xdut vinp vinn clk outp outn vdd vss comparator
cloadp outp 0 10f
cloadn outn 0 10f

.control
set num_threads=1
tran 2p 80n
meas tran half_rise trig v(clk) val=0.9 rise=2 targ v(outp) val=0.9 rise=1 td=24n
meas tran half_fall trig v(clk) val=0.9 rise=3 targ v(outn) val=0.9 rise=1 td=44n
meas tran small_rise trig v(clk) val=0.9 rise=4 targ v(outp) val=0.9 rise=1 td=64n
meas tran integrate trig v(clk) val=0.9 rise=2 targ v(xdut.dn) val=@FALLEN@ fall=1 td=24n
meas tran charge integ i(vdd) from=24n to=44n
let energy = -charge * 1.8
print energy
.endc
.end
