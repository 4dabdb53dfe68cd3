namespace eval sizer {
    variable comparator_cells {clkinv sky130_fd_sc_hd__inv_2 buffer sky130_fd_sc_hd__inv_1 nand sky130_fd_sc_hd__nand2_1}
    # candidates: input fingers per half (2 um x 0.5 um each), tail widths in all, latch finger widths
    variable input_fingers {2 4 6 8}
    variable tail_widths {2 4 8}
    variable latch_widths {0.5 1 2}
    # one decision in 1e12 may come out of the window metastable
    variable metastable_rate 1e-12
    variable strobe_delay_max 3.0e-9
    # the kit's ss 100 C 1.60 V Liberty gives dfrtp_1 up to 1.31 ns of setup at middle slews
    variable register_setup 1.5e-9
    variable clock_period [expr {1.0 / 24e6}]
    variable noise_gamma 1.0
    variable offset_step 10e-3
}

proc sizer::vth_sigma {mismatch geometry width length} {
    lassign $geometry a b c d e f
    set scale [expr {($a / $length + $b) * ($c / $width + $d) * ($e / ($width * $length) + $f)}]
    return [expr {$mismatch * $scale / sqrt($width * $length)}]
}

# threshold difference of two halves, each of fingers devices of width x length
proc sizer::pair_sigma {mismatch geometry width length fingers} {
    return [expr {sqrt(2.0 / $fingers) * [vth_sigma $mismatch $geometry $width $length]}]
}

# input-referred offset from each pair's threshold difference and its sensitivity
proc sizer::offset_sigma {parts} {
    set sum 0.0
    foreach {sigma sensitivity} $parts {
        set sum [expr {$sum + pow($sigma * $sensitivity, 2)}]
    }
    return [expr {sqrt($sum)}]
}

# the offset moves every transition together, so it costs range, not linearity
proc sizer::offset_ok {sigma lsb} {
    return [expr {3 * $sigma <= 2 * $lsb}]
}

# the time for both preamplifier outputs to fall by vth with half the tail current each
proc sizer::integration_time {capacitance vth current} {
    return [expr {2 * $capacitance * $vth / $current}]
}

# integrated channel noise of the input pair over the integration time, referred to the input
proc sizer::noise_sigma {gm time celsius {gamma 1.0}} {
    set k 1.380649e-23
    return [expr {sqrt(4 * $k * [kelvin $celsius] * $gamma / ($gm * $time))}]
}

# time that inputs down to rate LSB/2 need beyond a 0.5 LSB decision
proc sizer::metastability_reserve {tau rate} {
    return [expr {$tau * log(1.0 / $rate)}]
}

proc sizer::decision_budget {period strobe setup reserve} {
    return [expr {$period / 2 - $strobe - $setup - $reserve}]
}

# regeneration time constant from decisions at two inputs
proc sizer::regeneration_tau {slow small fast large} {
    if {$small <= 0 || $large <= $small} {
        error "regeneration_tau: inputs $small and $large must be positive and rising"
    }
    set tau [expr {($slow - $fast) / log($large / $small)}]
    if {$tau <= 0} {
        error "regeneration_tau: the decision at $small is not slower than at $large"
    }
    return $tau
}

# the preamplifier and latch devices; offset names the pair whose A gate gets +step
proc sizer::comparator_devices {design {offset ""} {step 0}} {
    dict with design {}
    set gates [dict create in vinp inject dn latch_n ln latch_p ln]
    set lines {}
    foreach group {in inject latch_n latch_p} {
        set gate($group) [dict get $gates $group]
        if {$group eq $offset} {
            lappend lines "vstep_$group ${group}_shifted [dict get $gates $group] dc $step"
            set gate($group) ${group}_shifted
        }
    }
    lappend lines [device xtail tail clk vss vss nfet_01v8 [expr {2 * $tail_w}] $tail_l 2]
    set width [expr {$in_w * $in_fingers}]
    lappend lines [device xinp dn $gate(in) tail vss $in_dev $width $in_l $in_fingers]
    lappend lines [device xinn dp vinn tail vss $in_dev $width $in_l $in_fingers]
    lappend lines [device xrstn dn clk vdd vdd pfet_01v8 $reset_w $reset_l 1]
    lappend lines [device xrstp dp clk vdd vdd pfet_01v8 $reset_w $reset_l 1]
    lappend lines [device xltail ltail clkb vdd vdd pfet_01v8 [expr {2 * $ltail_w}] $ltail_l 2]
    lappend lines [device xlpp lp $gate(latch_p) ltail vdd pfet_01v8 $latch_p_w $latch_l 1]
    lappend lines [device xlpn ln lp ltail vdd pfet_01v8 $latch_p_w $latch_l 1]
    lappend lines [device xlnp lp $gate(latch_n) vss vss nfet_01v8 $latch_n_w $latch_l 1]
    lappend lines [device xlnn ln lp vss vss nfet_01v8 $latch_n_w $latch_l 1]
    lappend lines [device xinjp lp $gate(inject) vss vss nfet_01v8 $inject_w $latch_l 1]
    lappend lines [device xinjn ln dp vss vss nfet_01v8 $inject_w $latch_l 1]
    return $lines
}

proc sizer::comparator_subcircuit {design {offset ""} {step 0}} {
    variable comparator_cells
    set buffer [dict get $comparator_cells buffer]
    set nand [dict get $comparator_cells nand]
    set lines [list ".subckt comparator vinp vinn clk outp outn vdd vss"]
    lappend lines "xclkb clk vss vss vdd vdd clkb [dict get $comparator_cells clkinv]"
    lappend lines {*}[comparator_devices $design $offset $step]
    lappend lines "xbufp lp vss vss vdd vdd sb $buffer" "xbufn ln vss vss vdd vdd rb $buffer"
    lappend lines "xsrp sb outn vss vss vdd vdd outp $nand" "xsrn rb outp vss vss vdd vdd outn $nand"
    lappend lines ".ends comparator"
    return [join $lines \n]
}

proc sizer::comparator_design {fingers tail latch} {
    return [dict create in_dev nfet_01v8 in_w 2 in_l 0.5 in_fingers $fingers \
        tail_w [expr {$tail / 2.0}] tail_l 0.15 reset_w 1 reset_l 0.15 ltail_w 1 ltail_l 0.15 \
        latch_n_w $latch latch_p_w $latch inject_w $latch latch_l 0.15]
}

# start of integration at each corner: input pair gm and current, capacitance at dn, and at lp at mid-rail
proc sizer::run_comparator_op {folder corners kitinfo tag design corner_list} {
    variable comparator_cells
    set decks {}
    foreach corner $corner_list {
        set deck cmpop_${tag}_$corner.sp
        set static [join [lsearch -all -inline -not [comparator_devices $design] {xltail *}] \n]
        write_file [file join $folder $deck] [template comparator_op.sp [concat \
            [corner_substitutions $folder $corner $corners] [list @STATIC@ $static @IN@ [dict get $design in_dev] \
                @CELLS@ [dict get $kitinfo cells] @BUFFER@ [dict get $comparator_cells buffer]]]]
        lappend decks $deck
    }
    set texts [run_decks $folder $decks]
    set result [dict create]
    foreach corner $corner_list {
        set deck cmpop_${tag}_$corner.sp
        set values [read_values [dict get $texts $deck]]
        set figures [dict create]
        foreach name {gm current vth c_dn c_lp c_input} {
            dict set figures $name [value $values $name $deck]
        }
        dict set result $corner $figures
    }
    return $result
}

# decision time at +-0.5 LSB and at 0.01 LSB, energy per decision, time for dn to fall by fallen
proc sizer::run_decisions {folder corners kitinfo tag design corner_list lsb {fallen {}}} {
    set decks {}
    foreach corner $corner_list {
        set deck decide_${tag}_$corner.sp
        set level [expr {[dict exists $fallen $corner] ? 1.8 - [dict get $fallen $corner] : 0.9}]
        write_file [file join $folder $deck] [template comparator_decide.sp [concat \
            [corner_substitutions $folder $corner $corners] \
            [list @CELLS@ [dict get $kitinfo cells] @COMPARATOR@ [comparator_subcircuit $design] @LSB@ $lsb \
                @FALLEN@ [format %.4f $level]]]]
        lappend decks $deck
    }
    set texts [run_decks $folder $decks]
    set result [dict create]
    foreach corner $corner_list {
        set deck decide_${tag}_$corner.sp
        set values [read_values [dict get $texts $deck]]
        set figures [dict create]
        foreach name {half_rise half_fall small_rise integrate energy} {
            dict set figures $name [value $values $name $deck]
        }
        dict set figures half [expr {max([dict get $figures half_rise], [dict get $figures half_fall])}]
        dict set result $corner $figures
    }
    return $result
}

# input that balances the comparator with +step on the A gate of each pair, by bisection at tt
proc sizer::run_offsets {folder corners kitinfo tag design lsb} {
    variable offset_step
    set decks {}
    foreach group {inject latch_n latch_p} {
        set deck offset_${tag}_$group.sp
        write_file [file join $folder $deck] [template comparator_offset.sp [concat \
            [corner_substitutions $folder tt $corners] \
            [list @CELLS@ [dict get $kitinfo cells] @COMPARATOR@ [comparator_subcircuit $design $group $offset_step] \
                @RANGE@ [expr {$lsb / 2}]]]]
        lappend decks $deck
    }
    set texts [run_decks $folder $decks]
    set result [dict create]
    foreach group {inject latch_n latch_p} {
        set deck offset_${tag}_$group.sp
        set balance [value [read_values [dict get $texts $deck]] balance $deck]
        # a balance at the end of the search range means the offset lies beyond it
        if {abs($balance) >= 0.99 * $lsb / 2} {
            dict set result $group inf
        } else {
            dict set result $group [expr {abs($balance) / $offset_step}]
        }
    }
    return $result
}

proc sizer::size_comparator {folder corners kitinfo lsb allowance} {
    variable corner_order
    variable input_fingers
    variable tail_widths
    variable latch_widths
    variable metastable_rate
    variable strobe_delay_max
    variable register_setup
    variable clock_period
    variable noise_gamma
    set nmismatch [dict get $kitinfo mm_vth_nfet]
    set pmismatch [dict get $kitinfo mm_vth_pfet]
    set ngeometry [dict get $kitinfo vth_geometry_nfet]
    set pgeometry [dict get $kitinfo vth_geometry_pfet]

    # tail: narrowest in the list whose ss_hot decision stays inside the budget
    set tails [dict create]
    foreach tail $tail_widths {
        set design [comparator_design 4 $tail 1]
        dict set tails $tail [dict get [run_decisions $folder $corners $kitinfo tail[string map {. p} $tail] $design ss_hot $lsb] ss_hot]
    }
    set first [dict get $tails [lindex $tail_widths 0]]
    set tau [regeneration_tau [dict get $first small_rise] 0.01 [dict get $first half_rise] 0.5]
    set reserve [metastability_reserve $tau $metastable_rate]
    set budget [decision_budget $clock_period $strobe_delay_max $register_setup $reserve]
    set tail ""
    foreach candidate $tail_widths {
        if {[dict get $tails $candidate half] <= $budget} {
            set tail $candidate
            break
        }
    }
    if {$tail eq ""} {
        error "no tail of $tail_widths decides 0.5 LSB within [format %.2f [expr {$budget * 1e9}]] ns at ss_hot"
    }

    # input pair and latch: least energy among those whose 3 sigma offset is within 2 LSB and whose
    # input capacitance is within the array sizing's allowance for the comparator
    set candidates {}
    foreach fingers $input_fingers {
        foreach latch $latch_widths {
            set design [comparator_design $fingers $tail $latch]
            set name f${fingers}_l[string map {. p} $latch]
            set sensitivity [run_offsets $folder $corners $kitinfo $name $design $lsb]
            set parts [list [pair_sigma $nmismatch $ngeometry 2 0.5 $fingers] 1.0]
            foreach group {inject latch_n} {
                lappend parts [pair_sigma $nmismatch $ngeometry $latch 0.15 1] [dict get $sensitivity $group]
            }
            lappend parts [pair_sigma $pmismatch $pgeometry $latch 0.15 1] [dict get $sensitivity latch_p]
            set sigma [expr {"inf" in [dict values $sensitivity] ? "inf" : [offset_sigma $parts]}]
            set tt [dict get [run_decisions $folder $corners $kitinfo $name $design tt $lsb] tt]
            set input [dict get [run_comparator_op $folder $corners $kitinfo $name $design tt] tt c_input]
            set met [expr {$sigma ne "inf" && [offset_ok $sigma $lsb] && $input <= $allowance}]
            lappend candidates [dict create fingers $fingers latch $latch sensitivity $sensitivity \
                pair_sigma [lindex $parts 0] sigma $sigma energy [dict get $tt energy] half [dict get $tt half] \
                input $input met $met]
        }
    }
    set chosen [least_energy $candidates]
    set design [comparator_design [dict get $chosen fingers] $tail [dict get $chosen latch]]
    set halved [dict replace $design tail_w [expr {[dict get $design tail_w] / 2.0}]]

    # the chosen design at every corner, and with its tail halved at ss_hot
    set ops [run_comparator_op $folder $corners $kitinfo chosen $design $corner_order]
    set fallen [dict create]
    foreach corner $corner_order {
        dict set fallen $corner [dict get $ops $corner vth]
    }
    set decisions [run_decisions $folder $corners $kitinfo chosen $design $corner_order $lsb $fallen]
    set halved_op [dict get [run_comparator_op $folder $corners $kitinfo halved $halved ss_hot] ss_hot]
    set halved_decision [dict get [run_decisions $folder $corners $kitinfo halved $halved ss_hot $lsb $fallen] ss_hot]
    set hand [dict create]
    foreach corner $corner_order {
        set op [dict get $ops $corner]
        set time [integration_time [dict get $op c_dn] [dict get $op vth] [dict get $op current]]
        dict set hand $corner [dict create integrate $time \
            noise [noise_sigma [dict get $op gm] [dict get $decisions $corner integrate] [celsius $corners $corner] $noise_gamma]]
    }
    set halved_time [integration_time [dict get $halved_op c_dn] [dict get $halved_op vth] [dict get $halved_op current]]
    set typical [dict get $decisions tt]
    dict set hand tt tau [regeneration_tau [dict get $typical small_rise] 0.01 [dict get $typical half_rise] 0.5]
    return [dict create design $design tails $tails tail $tail tau $tau reserve $reserve budget $budget \
        candidates $candidates chosen $chosen ops $ops decisions $decisions hand $hand \
        halved [dict create design $halved op $halved_op decision $halved_decision integrate $halved_time]]
}

# the met candidate with the least energy per decision
proc sizer::least_energy {candidates} {
    set chosen ""
    foreach candidate $candidates {
        if {[dict get $candidate met] && ($chosen eq "" || [dict get $candidate energy] < [dict get $chosen energy])} {
            set chosen $candidate
        }
    }
    if {$chosen eq ""} {
        error "no input pair and latch of the candidates keeps 3 sigma of offset within 2 LSB and its input within the allowance"
    }
    return $chosen
}

proc sizer::comparator_verdicts {results} {
    variable corner_order
    set sizing [dict get $results comparator_sizing]
    set lsb [dict get $results lsb]
    set chosen [dict get $sizing chosen]
    set noise 0.0
    foreach corner $corner_order {
        set noise [expr {max($noise, [dict get $sizing hand $corner noise])}]
    }
    return [list \
        [list "comparator offset" [offset_ok [dict get $chosen sigma] $lsb]] \
        [list "comparator input" [expr {[dict get $chosen input] <= [dict get $results comparator]}]] \
        [list "comparator decision" [expr {[dict get $sizing decisions ss_hot half] <= [dict get $sizing budget]}]] \
        [list "comparator noise" [expr {$noise <= 0.25 * $lsb}] bound]]
}

proc sizer::comparator_values {results} {
    variable comparator_cells
    set sizing [dict get $results comparator_sizing]
    set design [dict get $sizing design]
    set chosen [dict get $sizing chosen]
    set pairs [list cmp_in_dev [dict get $design in_dev] cmp_in_w [dict get $design in_w] cmp_in_l [dict get $design in_l] \
        cmp_in_fingers [dict get $design in_fingers] cmp_in_pattern ABBA]
    foreach key {tail_w tail_l reset_w reset_l ltail_w ltail_l latch_n_w latch_p_w inject_w latch_l} {
        lappend pairs cmp_$key [format %g [dict get $design $key]]
    }
    dict for {role cell} $comparator_cells {
        lappend pairs cmp_$role $cell
    }
    set halved [dict get $sizing halved]
    lappend pairs \
        cmp_offset_mv [format %.2f [expr {[dict get $chosen sigma] * 1e3}]] \
        cmp_input_ff [format %.1f [expr {[dict get $chosen input] * 1e15}]] \
        cmp_energy_fj [format %.0f [expr {[dict get $chosen energy] * 1e15}]] \
        cmp_decide_ss_hot_ns [format %.3f [expr {[dict get $sizing decisions ss_hot half] * 1e9}]] \
        cmp_decide_halved_ns [format %.3f [expr {[dict get $halved decision half] * 1e9}]] \
        cmp_tau_ss_hot_ps [format %.1f [expr {[dict get $sizing tau] * 1e12}]] \
        cmp_budget_ns [format %.2f [expr {[dict get $sizing budget] * 1e9}]] \
        cmp_gm_tt_us [format %.1f [expr {[dict get $sizing ops tt gm] * 1e6}]] \
        cmp_tail_tt_ua [format %.1f [expr {[dict get $sizing ops tt current] * 1e6}]] \
        cmp_vth_tt_v [format %.3f [dict get $sizing ops tt vth]] \
        cmp_c_dn_tt_ff [format %.2f [expr {[dict get $sizing ops tt c_dn] * 1e15}]] \
        cmp_c_lp_tt_ff [format %.2f [expr {[dict get $sizing ops tt c_lp] * 1e15}]] \
        cmp_tint_tt_ps [format %.1f [expr {[dict get $sizing hand tt integrate] * 1e12}]] \
        cmp_tau_tt_ps [format %.1f [expr {[dict get $sizing hand tt tau] * 1e12}]]
    return $pairs
}

proc sizer::comparator_text {results} {
    variable corner_order
    variable tail_widths
    variable metastable_rate
    variable strobe_delay_max
    variable register_setup
    variable clock_period
    variable noise_gamma
    set sizing [dict get $results comparator_sizing]
    set lsb [dict get $results lsb]
    set design [dict get $sizing design]
    set chosen [dict get $sizing chosen]
    set ns {value {format %.3f [expr {$value * 1e9}]}}
    set ps {value {format %.0f [expr {$value * 1e12}]}}
    set text {}

    append text "Comparator\n----------\n\n"
    append text [paragraph "The comparator is a dynamic preamplifier with an NMOS input pair and a clocked NMOS tail,\
        followed by a regenerative latch whose outputs are held low by two NMOS devices driven from the\
        preamplifier outputs, and an SR latch of two sky130_fd_sc_hd__nand2_1 cells behind two\
        sky130_fd_sc_hd__inv_1 buffers. While clk is low the PMOS reset devices hold the preamplifier outputs dn\
        and dp at VDD. When clk rises both outputs fall at a rate set by their share of the tail current, the\
        faster one releases its latch output first, and the latch regenerates. Every decision is simulated on a\
        netlist that the script writes from the candidate sizes, with 10 fF on each output for the code\
        register."]
    append text "\n"
    set rows {}
    lappend rows [list "input pair" "[dict get $design in_dev] [dict get $design in_fingers] x [dict get $design in_w] / [dict get $design in_l] a half"]
    lappend rows [list tail "nfet_01v8 2 x [format %g [dict get $design tail_w]] / [dict get $design tail_l]"]
    lappend rows [list "reset, each" "pfet_01v8 [format %g [dict get $design reset_w]] / [dict get $design reset_l]"]
    lappend rows [list "latch tail" "pfet_01v8 2 x [format %g [dict get $design ltail_w]] / [dict get $design ltail_l]"]
    lappend rows [list "latch NMOS, latch PMOS, hold-low NMOS, each" \
        "[format %g [dict get $design latch_n_w]], [format %g [dict get $design latch_p_w]], [format %g [dict get $design inject_w]] / [dict get $design latch_l]"]
    append text [rst_table {Device "W / L (um)"} $rows]
    append text "\n"

    # tail and budget
    set tau [dict get $sizing tau]
    set window [expr {$clock_period / 2 - $strobe_delay_max}]
    append text [paragraph [format "The comparator has half the clock period less the largest strobe delay, %.2f ns,\
        to decide. Of that, %.1f ns are kept for the setup of the code register (the kit's ss 100 C 1.60 V\
        Liberty gives sky130_fd_sc_hd__dfrtp_1 up to 1.31 ns at middle slews, at a lower supply than ss_hot), and a\
        metastability reserve of tau ln(1/p) is kept so that an input of p LSB/2 still resolves in the window,\
        with p = %g. The regeneration time constant tau comes from the decisions at 0.5 LSB and at 0.01 LSB at\
        ss_hot, tau = (t(0.01) - t(0.5)) / ln 50 = %.1f ps, so the reserve is %.2f ns. The decision at 0.5 LSB\
        at ss and 125 C must then take no more than %.2f - %.1f - %.2f = %.2f ns. This is the comparator's\
        budget. The decision goal and the decision_budget row of signoff/sar8.toml hold the decision bench's\
        decision.decide_ns at ss_hot on the extracted cell to it, rounded down to %.1f ns." \
        [expr {$window * 1e9}] [expr {$register_setup * 1e9}] $metastable_rate [expr {$tau * 1e12}] \
        [expr {[dict get $sizing reserve] * 1e9}] [expr {$window * 1e9}] [expr {$register_setup * 1e9}] \
        [expr {[dict get $sizing reserve] * 1e9}] [expr {[dict get $sizing budget] * 1e9}] \
        [expr {floor([dict get $sizing budget] * 1e10) / 10}]]]
    append text "\n"
    set rows {}
    dict for {tail figures} [dict get $sizing tails] {
        lappend rows [list [format %g $tail] [apply $ns [dict get $figures half]] [apply $ns [dict get $figures small_rise]] \
            [apply $ps [dict get $figures integrate]] [format %.0f [expr {[dict get $figures energy] * 1e15}]]]
    }
    append text [rst_table {"tail W (um)" "0.5 LSB (ns)" "0.01 LSB (ns)" "dn falls by 0.9 V (ps)" "energy (fJ)"} $rows]
    append text "\n"
    append text [paragraph [format "The tail is taken at %g um, the narrowest of the list that meets the budget at ss_hot,\
        with the example pair of four fingers and 1 um latch devices. Every width decides in well under a\
        nanosecond and the energy hardly changes, so the narrowest gives the longest integration and hence the\
        most preamplifier gain ahead of the latch's own offset and noise." [dict get $sizing tail]]]
    append text "\n"

    # input pair and latch
    append text [paragraph [format "Input pair and latch come next. Each candidate's offset is the root sum of the\
        threshold mismatch of each pair times its sensitivity. The sensitivity is the input that balances the\
        comparator, found by bisection at tt, when one gate of the pair is shifted by 10 mV, over 10 mV. The\
        input pair's sensitivity is 1. The threshold sigma of one device is the kit's sw_mm_vth0 over sqrt(W L),\
        with the NMOS model's own scaling for short and narrow devices. The offset moves every transition\
        together, so it costs range rather than linearity, and 3 sigma is held to 2 LSB (%.2f mV) of the 13.9 LSB\
        that the -1 dBFS peak leaves at each end of the range. The input capacitance of one side at the start of\
        integration (cgg of the input device) must stay within the %.0f fF that the array sizing allows for the\
        comparator. Of the candidates that meet both, the one with the least energy per decision at tt is taken." \
        [expr {2 * $lsb * 1e3}] [expr {[dict get $results comparator] * 1e15}]]]
    append text "\n"
    set rows {}
    foreach candidate [dict get $sizing candidates] {
        set sigma [dict get $candidate sigma]
        set sensitivity [dict get $candidate sensitivity]
        lappend rows [list [dict get $candidate fingers] [format %g [dict get $candidate latch]] \
            [format %.3f [dict get $sensitivity inject]] [format %.3f [dict get $sensitivity latch_n]] [format %.3f [dict get $sensitivity latch_p]] \
            [expr {$sigma eq "inf" ? "over" : [format %.2f [expr {$sigma * 1e3}]]}] \
            [format %.1f [expr {[dict get $candidate input] * 1e15}]] [format %.0f [expr {[dict get $candidate energy] * 1e15}]] \
            [yes [dict get $candidate met]]]
    }
    append text [rst_table {"fingers a half" "latch W (um)" "hold-low" "latch NMOS" "latch PMOS" "sigma (mV)" "input (fF)" "energy (fJ)" Result} $rows]
    append text "\n"
    append text [paragraph [format "The sensitivity columns are per volt of threshold difference. The pair of %d\
        fingers with %g um latch devices is taken, with an offset sigma of %.2f mV (%.2f LSB) and %.0f fJ a\
        decision, which at 8 decisions a conversion and 2 MS/s is %.1f uA from 1.8 V." \
        [dict get $chosen fingers] [dict get $chosen latch] [expr {[dict get $chosen sigma] * 1e3}] \
        [expr {[dict get $chosen sigma] / $lsb}] [expr {[dict get $chosen energy] * 1e15}] \
        [expr {[dict get $chosen energy] * 8 * 2e6 / 1.8 * 1e6}]]]
    append text "\n"

    # corners and hand figures
    set rows {}
    foreach corner $corner_order {
        set figures [dict get $sizing decisions $corner]
        set op [dict get $sizing ops $corner]
        set hand [dict get $sizing hand $corner]
        lappend rows [list $corner [apply $ns [dict get $figures half]] [apply $ns [dict get $figures small_rise]] \
            [format %.1f [expr {[dict get $op current] * 1e6}]] [format %.2f [expr {[dict get $op c_dn] * 1e15}]] \
            [format %.3f [dict get $op vth]] [apply $ps [dict get $hand integrate]] [apply $ps [dict get $figures integrate]] \
            [format %.3f [expr {[dict get $hand noise] / $lsb}]] [format %.0f [expr {[dict get $figures energy] * 1e15}]]]
    }
    append text [rst_table {Corner "0.5 LSB (ns)" "0.01 LSB (ns)" "I_tail (uA)" "C_dn (fF)" "V_th (V)" "C V_th / I (ps)" "simulated (ps)" "noise (LSB)" "energy (fJ)"} $rows]
    append text "\n"
    set op [dict get $sizing ops tt]
    append text [paragraph [format "The preamplifier integration time is the time for both outputs to fall by the\
        threshold V_th of the hold-low NMOS, each with half the tail current, T = 2 C_dn V_th / I_tail, with I_tail\
        at the start of integration (clk high, dn and dp at VDD, inputs at the common mode) and C_dn from the\
        imaginary part of a small AC current into dn at that point. At tt that is 2 x %.2f fF x %.3f V / %.1f uA =\
        %.0f ps. The simulated column is the time from the strobe until dn has fallen by the same V_th at +0.5\
        LSB. It is longer, because the tail node has to discharge and clk has an edge of its own, by a factor of\
        %.2f to %.2f over the corners. The noise column is sqrt(4 k T gamma / (g_m T)) with gamma = %g,\
        g_m of one input device and the simulated integration time, the channel noise of the pair integrated on\
        the outputs and referred to the input, against the 0.25 LSB of the noise row, which the noise bench\
        measures." [expr {[dict get $op c_dn] * 1e15}] [dict get $op vth] [expr {[dict get $op current] * 1e6}] \
        [expr {[dict get $sizing hand tt integrate] * 1e12}] {*}[integration_ratios $sizing] $noise_gamma]]
    append text "\n"

    # halved tail
    set halved [dict get $sizing halved]
    set halved_op [dict get $halved op]
    set full [dict get $sizing ops ss_hot]
    set full_time [dict get $sizing hand ss_hot integrate]
    set added [expr {[dict get $halved integrate] - $full_time}]
    append text "Tail halved\n~~~~~~~~~~~\n\n"
    append text [paragraph [format "With the tail halved to 2 x %g um, the tail is still a switch in its linear region, so the\
        current does not halve: at ss_hot the pair's current falls from %.1f uA to %.1f uA, because the tail's\
        drop takes that much from the pair's overdrive. By hand, T = 2 C_dn V_th / I_tail grows from %.0f ps to\
        %.0f ps, so the decision at 0.5 LSB should take about %.0f ps longer than its %.3f ns, about %.3f ns. The\
        simulation gives %.3f ns, against a budget of %.2f ns. %s" \
        [format %g [dict get $halved design tail_w]] [expr {[dict get $full current] * 1e6}] \
        [expr {[dict get $halved_op current] * 1e6}] [expr {$full_time * 1e12}] [expr {[dict get $halved integrate] * 1e12}] \
        [expr {$added * 1e12}] [expr {[dict get $sizing decisions ss_hot half] * 1e9}] \
        [expr {([dict get $sizing decisions ss_hot half] + $added) * 1e9}] \
        [expr {[dict get $halved decision half] * 1e9}] [expr {[dict get $sizing budget] * 1e9}] \
        [expr {[dict get $halved decision half] <= [dict get $sizing budget]
            ? "The halved tail therefore stays inside the decision goal, so the tail_halved fault cannot fail it, and\
              it stands as a listed miss in signoff/pending (sar8:faults:tail_halved) with these figures."
            : "The halved tail misses the decision goal, which the tail_halved fault is expected to show."}]]]
    append text "\n"
    return $text
}

# least and greatest ratio of the simulated integration time to the hand figure over the corners
proc sizer::integration_ratios {sizing} {
    variable corner_order
    set ratios [lmap corner $corner_order {
        expr {[dict get $sizing decisions $corner integrate] / [dict get $sizing hand $corner integrate]}
    }]
    return [list [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios]]
}
