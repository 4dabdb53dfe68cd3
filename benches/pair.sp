* pair: capacitance at the drain, gate and source of each half of ex_pair, from small AC currents
.param vgate={vdd / 2} vsource=0.3 vdrain={vdd - 0.4} test_frequency=10g real_share=0.1
.csparam test_frequency={test_frequency}
.csparam real_share={real_share}

* both halves alike: gates at mid-rail, the common source 0.3 V above vss and
* both drains 0.4 V below vdd, which leaves each half just below threshold (0.6 uA at tt); each
* source is also the AC ground of its node
vda da 0 {vdrain}
vdb db 0 {vdrain}
vga ga 0 {vgate}
vgb gb 0 {vgate}
vsa sa 0 {vsource}
vsb sb 0 {vsource}
vss vss 0 0

xdut da db ga gb sa sb vss ex_pair

.control
let omega = 2 * pi * test_frequency
let each_c = vector(6)
let k = 0

* one node at a time
foreach node da db ga gb sa sb
  alter @v{$node}[acmag] = 1
  ac lin 1 $&test_frequency $&test_frequency

  * ngspice counts a source's current into its positive node, so the cell draws -i(v)
  let admittance = -i(v{$node})
  let c_node = imag(admittance) / omega
  let g_node = real(admittance)
  if c_node <= 0
    echo Error: pair: no positive capacitance at $node
    quit 1
  end

  * the kit's models are quasi-static, so imag / omega holds from low frequency up to here; at
  * 10 GHz the source's gm is a few percent of omega C, and a larger share means resistance in the netlist
  if abs(g_node) > real_share * imag(admittance)
    echo Error: pair: the real part at $node is over $&real_share of the imaginary part
    quit 1
  end

  let each_c[k] = c_node
  alter @v{$node}[acmag] = 0
  destroy $curplot
  let k = k + 1
end

* figures in fF and percent
setplot new
let c_da_ff = const.each_c[0] * 1e15
let c_db_ff = const.each_c[1] * 1e15
let c_ga_ff = const.each_c[2] * 1e15
let c_gb_ff = const.each_c[3] * 1e15
let c_sa_ff = const.each_c[4] * 1e15
let c_sb_ff = const.each_c[5] * 1e15
let drain = abs(c_da_ff - c_db_ff) / max(c_da_ff, c_db_ff)
let gate = abs(c_ga_ff - c_gb_ff) / max(c_ga_ff, c_gb_ff)
let source = abs(c_sa_ff - c_sb_ff) / max(c_sa_ff, c_sb_ff)
let imbalance_pct = max(max(drain, gate), source) * 100
print c_da_ff c_db_ff c_ga_ff c_gb_ff c_sa_ff c_sb_ff imbalance_pct
.endc
.end
