* tgate: held step of ex_tgate against ex_tgate_nodummy, input at mid-rail, output on a fixed load
.param mid={vdd / 2} c_load=100f t_edge=100p t_open=2n
.param t_before={t_open - 50p} t_after={t_open + t_edge + 1n} t_stop={t_after + 0.1n}
.csparam t_before={t_before}
.csparam t_after={t_after}
.csparam t_stop={t_stop}

vdd vdd 0 {vdd}
vss vss 0 0

* ideal input source, clocks and load capacitors: both clocks switch at t_open with equal edges
va a 0 {mid}
vclk clk 0 pulse({vdd} 0 {t_open} {t_edge} {t_edge} 1 2)
vclkb clkb 0 pulse(0 {vdd} {t_open} {t_edge} {t_edge} 1 2)

xdummy a held clk clkb vdd vss ex_tgate
cheld held 0 {c_load}
xbare a bare clk clkb vdd vss ex_tgate_nodummy
cbare bare 0 {c_load}

.control
tran 1p $&t_stop 0 2p
meas tran held_before find v(held) at=$&t_before
meas tran held_after find v(held) at=$&t_after
meas tran bare_before find v(bare) at=$&t_before
meas tran bare_after find v(bare) at=$&t_after
let step_dummy_mv = (held_after - held_before) * 1e3
let step_nodummy_mv = (bare_after - bare_before) * 1e3
let dummy_residue = abs(step_dummy_mv) / abs(step_nodummy_mv)
print step_dummy_mv step_nodummy_mv dummy_residue
.endc
.end
