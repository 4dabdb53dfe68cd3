* comparator preamplifier at the start of integration: clk high, dn and dp still at vdd
.include "@HEADER@"
.include "@CELLS@"
.temp @TEMP@
@STATIC@
xbufp lp vss vss vdd vdd sb @BUFFER@
xbufn ln vss vss vdd vdd rb @BUFFER@
vdd vdd 0 1.8
vss vss 0 0
vclk clk 0 1.8
vdn dn 0 dc 1.8 ac 1
vdp dp 0 1.8
vlp lp 0 dc 0 ac 0
vln ln 0 0
vp vinp 0 0.9
vn vinn 0 0.9
.control
set num_threads=1
op
let gm = @m.xinp.msky130_fd_pr__@IN@[gm]
let current = -i(vdn) - i(vdp)
let vth = @m.xinjp.msky130_fd_pr__nfet_01v8[vth]
let c_input = @m.xinp.msky130_fd_pr__@IN@[cgg]
print gm current vth c_input

* capacitance at dn from the imaginary part of a small AC current
ac lin 1 10meg 10meg
let c_dn = imag(-i(vdn)) / (2 * pi * 10e6)
print c_dn

* capacitance at lp with both latch outputs at mid-rail, where the latch regenerates
alter vdn acmag = 0
alter vlp dc = 0.9
alter vlp acmag = 1
alter vln dc = 0.9
ac lin 1 10meg 10meg
let c_lp = imag(-i(vlp)) / (2 * pi * 10e6)
print c_lp
.endc
.end
