namespace eval sizer {
    variable corner_order {tt ss_cold ss_hot ff_cold ff_hot}
    variable unit_width 4.0
}

proc sizer::corners {} {
    return [dict create \
        tt {tt nom 27} \
        ss_cold {ss high -40} \
        ss_hot {ss high 125} \
        ff_cold {ff low -40} \
        ff_hot {ff low 125}]
}

proc sizer::passive {corners name} {
    return [lindex [dict get $corners $name] 1]
}

proc sizer::celsius {corners name} {
    return [lindex [dict get $corners $name] 2]
}

# unit devices: name model length type
proc sizer::unit_devices {} {
    return {
        nlvt15 nfet_01v8_lvt 0.15 n
        nlvt25 nfet_01v8_lvt 0.25 n
        nlvt30 nfet_01v8_lvt 0.30 n
        plvt35 pfet_01v8_lvt 0.35 p
        plvt50 pfet_01v8_lvt 0.50 p
        plvt70 pfet_01v8_lvt 0.70 p
        plvt100 pfet_01v8_lvt 1.00 p
        pstd35 pfet_01v8 0.35 p
        nstd15 nfet_01v8 0.15 n
    }
}

# conductance per um of each unit device, on, with 1 mV across
proc sizer::run_conductance {folder corners} {
    variable corner_order
    variable unit_width
    set lines {}
    set vectors {}
    set names {}
    foreach {name model length type} [unit_devices] {
        lappend lines "vt_$name a_$name in 1m"
        if {$type eq "n"} {
            lappend lines [device x_$name a_$name vdd in vss $model $unit_width $length 1]
        } else {
            lappend lines [device x_$name a_$name vss in vdd $model $unit_width $length 1]
        }
        lappend vectors "let g_$name = -i(vt_$name) / 1m / $unit_width"
        lappend names g_$name
    }
    set decks {}
    foreach corner $corner_order {
        set deck conductance_$corner.sp
        write_file [file join $folder $deck] [template conductance.sp [concat \
            [corner_substitutions $folder $corner $corners] \
            [list @DEVICES@ [join $lines \n] @VECTORS@ [join $vectors \n] \
                @OUT@ conductance_$corner.txt @NAMES@ [join $names]]]]
        lappend decks $deck
    }
    run_decks $folder $decks
    set result [dict create]
    foreach corner $corner_order {
        dict set result $corner [read_table [file join $folder conductance_$corner.txt]]
    }
    return $result
}

# leakage per um of each unit device against the top plate, at one corner
proc sizer::run_leakage {folder corners corner} {
    variable unit_width
    set lines {}
    set vectors {}
    set names {}
    foreach {name model length type} [unit_devices] {
        lappend lines "vm_$name top t_$name 0"
        if {$type eq "n"} {
            lappend lines [device x_$name t_$name vss vss vss $model $unit_width $length 1]
        } else {
            # input at the upper rail: Vsg = 0, 1.8 V - Vtop across
            lappend lines "vr_$name top r_$name 0"
            lappend lines [device xr_$name r_$name vdd vdd vdd $model $unit_width $length 1]
            lappend vectors "let rail_$name = i(vr_$name) / $unit_width"
            lappend names rail_$name
            # inner node clamped to vss: Vsg = Vtop - 1.8 V
            lappend lines [device x_$name t_$name vdd vss vdd $model $unit_width $length 1]
        }
        lappend vectors "let leak_$name = i(vm_$name) / $unit_width"
        lappend names leak_$name
    }
    set deck leakage_$corner.sp
    write_file [file join $folder $deck] [template leakage.sp [concat \
        [corner_substitutions $folder $corner $corners] \
        [list @DEVICES@ [join $lines \n] @VECTORS@ [join $vectors \n] \
            @OUT@ leakage_$corner.txt @NAMES@ [join $names]]]]
    run_decks $folder [list $deck]
    return [read_table [file join $folder leakage_$corner.txt]]
}

proc sizer::at {table column x} {
    set xs [lindex [dict values $table] 0]
    set ys [dict get $table $column]
    set best 0
    set index 0
    foreach value $xs {
        if {abs($value - $x) < abs([lindex $xs $best] - $x)} {
            set best $index
        }
        incr index
    }
    if {abs([lindex $xs $best] - $x) > 1e-6} {
        error "no point at $x in column $column"
    }
    return [lindex $ys $best]
}

# resistance of a gate with n and p widths, from unit conductances
proc sizer::gate_resistance {table n_unit p_unit n_width p_width} {
    set result {}
    foreach gn [dict get $table g_$n_unit] gp [dict get $table g_$p_unit] {
        set conductance [expr {$n_width * $gn + $p_width * $gp}]
        lappend result [expr {$conductance > 0 ? 1.0 / $conductance : 1e12}]
    }
    return $result
}

# op point of one tracking side, values by device
proc sizer::op_prints {design models} {
    set lines {}
    set devices {xs1n n s1n xs1p p s1p xs2n n s2n xs2p p s2p}
    if {[dict get $design dummy]} {
        lappend devices xdn n dn xdp p dp
    }
    foreach {instance type short} $devices {
        set model [dict get $design ${type}_dev]
        set path [device_path xside $instance $model]
        foreach parameter {vth vgs vds vbs weff leff capbd capbs cgd cgs cgdo cgso id} {
            lappend lines "let ${short}_$parameter = $path\[$parameter\]" "print ${short}_$parameter"
        }
        if {$models} {
            lappend lines "echo model_begin $short"
            lappend lines "showmod [string range $path 1 end] : binunit mobmod tempmod tnom toxe epsrox\
                u0 lu0 wu0 pu0 ute lute wute pute ua lua wua pua ub lub wub pub uc luc wuc puc\
                ua1 lua1 wua1 pua1 ub1 lub1 wub1 pub1 uc1 luc1 wuc1 puc1 ud"
        }
    }
    return [join $lines \n]
}

proc sizer::run_op {folder corners corner design vin tag {models 0}} {
    set deck op_${tag}_$corner.sp
    write_file [file join $folder $deck] [template op.sp [concat \
        [corner_substitutions $folder $corner $corners] \
        [list @SIDE@ [side_subcircuit $design] @VIN@ $vin @PRINTS@ [op_prints $design $models]]]]
    set text [dict get [run_decks $folder [list $deck]] $deck]
    return [dict create values [read_values $text] models [read_models $text] where [file join $folder $deck]]
}

# capacitance that S2 and the dummy add to the top plate while tracking, by kind
proc sizer::capacitance_parts {op design} {
    set values [dict get $op values]
    set where [dict get $op where]
    set parts [dict create s2_junction 0.0 s2_gate 0.0 dummy_junction 0.0 dummy_gate 0.0]
    foreach short {s2n s2p} {
        dict set parts s2_junction [expr {[dict get $parts s2_junction] + [value $values ${short}_capbd $where]}]
        dict set parts s2_gate [expr {[dict get $parts s2_gate] + abs([value $values ${short}_cgd $where])
            + [value $values ${short}_cgdo $where]}]
    }
    if {[dict get $design dummy]} {
        foreach short {dn dp} {
            foreach terminal {d s} {
                dict set parts dummy_junction [expr {[dict get $parts dummy_junction]
                    + [value $values ${short}_capb$terminal $where]}]
                dict set parts dummy_gate [expr {[dict get $parts dummy_gate]
                    + abs([value $values ${short}_cg$terminal $where]) + [value $values ${short}_cg${terminal}o $where]}]
            }
        }
    }
    return $parts
}

# junction capacitance of the plate-side diffusions that lie in S2's p-well, zero in the substrate
proc sizer::well_junction {op design} {
    if {![dict exists $design s2_n_body] || [dict get $design s2_n_body] ne "inner"} {
        return 0.0
    }
    set values [dict get $op values]
    set where [dict get $op where]
    set junction [value $values s2n_capbd $where]
    if {[dict get $design dummy]} {
        set junction [expr {$junction + [value $values dn_capbd $where] + [value $values dn_capbs $where]}]
    }
    return $junction
}

proc sizer::device_capacitance {op design} {
    return [tcl::mathop::+ {*}[dict values [capacitance_parts $op $design]]]
}

proc sizer::run_ron {folder corners design tag {corner_list {}}} {
    variable corner_order
    if {$corner_list eq {}} {
        set corner_list $corner_order
    }
    set decks {}
    foreach corner $corner_list {
        set deck ron_${tag}_$corner.sp
        write_file [file join $folder $deck] [template ron.sp [concat \
            [corner_substitutions $folder $corner $corners] \
            [list @SIDE@ [side_subcircuit $design] @OUT@ ron_${tag}_$corner.txt]]]
        lappend decks $deck
    }
    run_decks $folder $decks
    set result [dict create]
    foreach corner $corner_list {
        set table [read_table [file join $folder ron_${tag}_$corner.txt]]
        set inputs [lindex [dict values $table] 0]
        set resistance [dict get $table ron]
        dict set result $corner [dict create inputs $inputs ron $resistance \
            max [greatest $inputs $resistance] min [least $inputs $resistance]]
    }
    return $result
}

# hold at one corner and supply, inputs at low and high for the droop, plate swept from mid-rail up
proc sizer::run_hold {folder corners corner design tag {supply 1.8} {low 0.0} {high 1.8}} {
    set fingers [dict get $design fingers]
    set deck hold_${tag}_$corner.sp
    write_file [file join $folder $deck] [template hold.sp [concat \
        [corner_substitutions $folder $corner $corners] \
        [list @SIDE@ [side_subcircuit $design] @OUT@ hold_${tag}_$corner.txt \
            @VDD@ $supply @MID@ [expr {$supply / 2.0}] @LOW@ $low @HIGH@ $high \
            @N_DEV@ [dict get $design n_dev] @P_DEV@ [dict get $design p_dev] \
            @S1_N_W@ [dict get $design s1_n_w] @S1_N_L@ [dict get $design s1_n_l] \
            @S1_P_W@ [dict get $design s1_p_w] @S1_P_L@ [dict get $design s1_p_l] \
            @S1_N_GEOMETRY@ [geometry [dict get $design s1_n_w] $fingers] \
            @S1_P_GEOMETRY@ [geometry [dict get $design s1_p_w] $fingers]]]]
    run_decks $folder [list $deck]
    return [read_table [file join $folder hold_${tag}_$corner.txt]]
}

# hold-state capacitance of one side on the top plate, at every corner
proc sizer::run_plate {folder corners design tag {points 37}} {
    variable corner_order
    set decks {}
    foreach corner $corner_order {
        set deck plate_${tag}_$corner.sp
        write_file [file join $folder $deck] [template plate.sp [concat \
            [corner_substitutions $folder $corner $corners] \
            [list @SIDE@ [side_subcircuit $design] @POINTS@ $points @OUT@ plate_${tag}_$corner.txt]]]
        lappend decks $deck
    }
    run_decks $folder $decks
    set result [dict create]
    foreach corner $corner_order {
        dict set result $corner [read_table [file join $folder plate_${tag}_$corner.txt]]
    }
    return $result
}

# sample instants of the coherent record
proc sizer::sample_times {count period track offset} {
    set times {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend times [expr {$index * $period + $track + $offset}]
    }
    return $times
}

# labels: a just before the hold edge, b after the edges and the clamp, c at the first DAC move
proc sizer::run_track {folder corners design loads tag corner_list edge amplitude frequency early {delay 1e-9}} {
    set count 32
    set period 500e-9
    set track 125e-9
    set measures {}
    foreach {label offset} [list a 0 b 5e-9 c $early] {
        set index 0
        foreach time [sample_times $count $period $track $offset] {
            foreach side {p n} {
                lappend measures [format ".meas tran %s%s%02d find v(top%s) at=%.6e" $label $side $index $side $time]
            }
            incr index
        }
    }
    set decks {}
    foreach corner $corner_list {
        set deck track_${tag}_$corner.sp
        write_file [file join $folder $deck] [template track.sp [concat \
            [corner_substitutions $folder $corner $corners] \
            [list @SIDE@ [side_subcircuit $design] @EDGE@ $edge @DELAY@ $delay @AMPLITUDE@ $amplitude \
                @FREQUENCY@ $frequency @LOAD@ [dict get $loads $corner] \
                @STOP@ [expr {($count + 1) * $period}] @MEASURES@ [join $measures \n]]]]
        lappend decks $deck
    }
    set logs [run_decks $folder $decks]
    set result [dict create]
    foreach corner $corner_list {
        set deck track_${tag}_$corner.sp
        set values [read_values [dict get $logs $deck]]
        set drift 0.0
        foreach label {a b c} {
            set record {}
            for {set index 0} {$index < $count} {incr index} {
                foreach side {p n} {
                    set $side [value $values [format %s%s%02d $label $side $index] $deck]
                    if {$label eq "c"} {
                        set settled [value $values [format b%s%02d $side $index] $deck]
                        set drift [expr {max($drift, abs([set $side] - $settled))}]
                    }
                }
                lappend record [expr {$p - $n}]
            }
            dict set result $corner $label $record
            dict set result $corner ${label}_sndr [sndr $record 15]
        }
        dict set result $corner drift $drift
    }
    return $result
}

# 10 to 90 percent edges of each inverter size on the heaviest line it drives, the S1 PMOS gates of both sides
proc sizer::run_clock {folder corners corner kitinfo design cells} {
    set fingers [dict get $design fingers]
    set lines {}
    set measures {}
    foreach cell $cells {
        lappend lines "x$cell in vss vss vdd vdd out_$cell sky130_fd_sc_hd__$cell"
        foreach side {p n} {
            lappend lines [device xload_${cell}_$side mid_$cell out_$cell mid_$cell vdd \
                [dict get $design p_dev] [dict get $design s1_p_w] [dict get $design s1_p_l] $fingers]
        }
        lappend lines "vmid_$cell mid_$cell 0 0.9"
        lappend measures ".meas tran fall_$cell trig v(out_$cell) val=1.62 fall=1 targ v(out_$cell) val=0.18 fall=1"
        lappend measures ".meas tran rise_$cell trig v(out_$cell) val=0.18 rise=1 targ v(out_$cell) val=1.62 rise=1"
    }
    set deck clock_$corner.sp
    write_file [file join $folder $deck] [template clock.sp [concat [corner_substitutions $folder $corner $corners] \
        [list @CELLS@ [dict get $kitinfo cells] @DEVICES@ [join $lines \n] @MEASURES@ [join $measures \n]]]]
    set values [read_values [dict get [run_decks $folder [list $deck]] $deck]]
    set result [dict create]
    foreach cell $cells {
        dict set result $cell [expr {max([value $values fall_$cell $deck], [value $values rise_$cell $deck])}]
    }
    return $result
}

# hold-edge skew of the two S2 gate lines at every corner, for each pair of final inverters: trkb comes
# through two pre-stages and its final inverter, trkd through one pre-stage and its final inverter
proc sizer::run_drivers {folder corners kitinfo design pre_b pre_d finals} {
    variable corner_order
    set fingers [dict get $design fingers]
    set decks {}
    foreach corner $corner_order {
        set lines {}
        set measures {}
        set index 0
        foreach pair $finals {
            lassign $pair final_b final_d
            set tag c$index
            lappend lines "x${tag}_b1 in vss vss vdd vdd b1_$tag sky130_fd_sc_hd__$pre_b"
            lappend lines "x${tag}_b2 b1_$tag vss vss vdd vdd b2_$tag sky130_fd_sc_hd__$pre_b"
            lappend lines "x${tag}_b b2_$tag vss vss vdd vdd trkb_$tag sky130_fd_sc_hd__$final_b"
            lappend lines "x${tag}_d1 in vss vss vdd vdd d1_$tag sky130_fd_sc_hd__$pre_d"
            lappend lines "x${tag}_d d1_$tag vss vss vdd vdd trkd_$tag sky130_fd_sc_hd__$final_d"
            # both sides: S2 and its dummy on each line
            foreach side {x y} {
                lappend lines [device xs2p_${tag}_$side mid trkb_$tag top vdd \
                    [dict get $design p_dev] [dict get $design s2_p_w] [dict get $design s2_p_l] $fingers]
                lappend lines [device xdn_${tag}_$side top trkb_$tag top vss \
                    [dict get $design n_dev] [expr {[dict get $design s2_n_w] / 2.0}] [dict get $design s2_n_l] $fingers]
                lappend lines [device xs2n_${tag}_$side mid trkd_$tag top vss \
                    [dict get $design n_dev] [dict get $design s2_n_w] [dict get $design s2_n_l] $fingers]
                lappend lines [device xdp_${tag}_$side top trkd_$tag top vdd \
                    [dict get $design p_dev] [expr {[dict get $design s2_p_w] / 2.0}] [dict get $design s2_p_l] $fingers]
            }
            # the first edge of in starts tracking, the second is the hold edge
            lappend measures ".meas tran hold_b_$tag when v(trkb_$tag)=0.9 rise=1"
            lappend measures ".meas tran hold_d_$tag when v(trkd_$tag)=0.9 fall=1"
            lappend measures ".meas tran track_b_$tag when v(trkb_$tag)=0.9 fall=1"
            lappend measures ".meas tran track_d_$tag when v(trkd_$tag)=0.9 rise=1"
            incr index
        }
        lappend lines "vmid mid 0 0.9" "vtop top 0 0.9"
        set deck drivers_$corner.sp
        write_file [file join $folder $deck] [template clock.sp [concat [corner_substitutions $folder $corner $corners] \
            [list @CELLS@ [dict get $kitinfo cells] @DEVICES@ [join $lines \n] @MEASURES@ [join $measures \n]]]]
        lappend decks $deck
    }
    set texts [run_decks $folder $decks]
    set result [dict create]
    foreach corner $corner_order {
        set deck drivers_$corner.sp
        set values [read_values [dict get $texts $deck]]
        set index 0
        foreach pair $finals {
            set tag c$index
            dict set result $pair $corner [dict create \
                hold [expr {[value $values hold_d_$tag $deck] - [value $values hold_b_$tag $deck]}] \
                track [expr {[value $values track_d_$tag $deck] - [value $values track_b_$tag $deck]}]]
            incr index
        }
    }
    return $result
}

# the pair of final inverters whose worst hold-edge skew over the corners is least
proc sizer::matched_drivers {skews} {
    set best ""
    dict for {pair corners} $skews {
        set worst 0.0
        dict for {corner figures} $corners {
            set worst [expr {max($worst, abs([dict get $figures hold]))}]
        }
        if {$best eq "" || $worst < $least} {
            set best $pair
            set least $worst
        }
    }
    if {$best eq ""} {
        error "no driver pair to choose from"
    }
    return [list $best $least]
}

# square law at the worst point, thesis section 4.1.2, with the op point's threshold and the model's mobility
proc sizer::square_law_check {op design celsius} {
    set values [dict get $op values]
    set models [dict get $op models]
    set where [dict get $op where]
    set fingers [dict get $design fingers]
    set total 0.0
    set parts {}
    foreach {gate n p} {s1 s1n s1p s2 s2n s2p} {
        set conductance 0.0
        foreach short [list $n $p] {
            if {![dict exists $models $short]} {
                error "no model parameters for $short in $where"
            }
            set parameters [dict get $models $short]
            set vth [value $values ${short}_vth $where]
            set overdrive [expr {[value $values ${short}_vgs $where] - $vth}]
            set leff [value $values ${short}_leff $where]
            set weff [value $values ${short}_weff $where]
            set mobility [bsim_mobility $parameters $celsius $vth $overdrive [value $values ${short}_vbs $where] $leff $weff]
            set cox [expr {[dict get $parameters epsrox] * 8.8541878e-12 / [dict get $parameters toxe]}]
            set part [square_law_conductance $mobility $cox [expr {$weff * $fingers}] $leff $overdrive]
            dict set parts $short [dict create vth $vth overdrive $overdrive mobility $mobility cox $cox conductance $part]
            set conductance [expr {$conductance + $part}]
        }
        if {$conductance <= 0} {
            error "square law: both devices of $gate are below threshold at the worst point"
        }
        set total [expr {$total + 1.0 / $conductance}]
    }
    set simulated [value $values ron $where]
    return [dict create simulated $simulated square_law $total parts $parts \
        agrees [agree_within $simulated $total 2.0]]
}

# DC operating points behind the device choice
proc sizer::device_reasons {conductance leakage} {
    set cold [dict get $conductance ss_cold]
    set inputs [lindex [dict values $cold] 0]
    set reasons [dict create]
    foreach {key p_unit} {standard pstd35 low plvt35} {
        dict set reasons peak_$key [greatest $inputs [gate_resistance $cold nlvt15 $p_unit 1.0 2.0]]
    }
    foreach name {plvt35 plvt50 plvt100 pstd35} {
        dict set reasons rail_$name [at $leakage rail_$name 0.9]
    }
    foreach name {nlvt15 nlvt25 nlvt30} {
        dict set reasons off_$name [at $leakage leak_$name 0.9]
    }
    return $reasons
}

# design dict from the array that sizing/values.tcl sets
proc sizer::design_from_values {values} {
    upvar 1 $values sizing
    set design [dict create dummy 1]
    foreach {key name} {n_dev th_n_dev p_dev th_p_dev fingers th_fingers s1_n_w th_s1_n_w s1_n_l th_s1_n_l
            s1_p_w th_s1_p_w s1_p_l th_s1_p_l s2_n_w th_s2_n_w s2_n_l th_s2_n_l s2_p_w th_s2_p_w s2_p_l th_s2_p_l
            clamp_dev th_clamp_dev clamp_w th_clamp_w clamp_l th_clamp_l s2_n_body th_s2_n_body} {
        if {![info exists sizing($name)]} {
            error "sizing($name) is not set"
        }
        dict set design $key $sizing($name)
    }
    return $design
}
