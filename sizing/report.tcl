namespace eval sizer {}

proc sizer::rst_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set lines [list [join $rule "  "]]
    foreach row [concat [list $header] [list {}] $rows] {
        if {$row eq {}} {
            lappend lines [join $rule "  "]
            continue
        }
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-${width}s $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    lappend lines [join $rule "  "]
    return "[join $lines \n]\n"
}

proc sizer::fmt {value {digits 3}} {
    return [format %.${digits}g $value]
}

# words of one paragraph in lines of at most `width` characters
proc sizer::paragraph {text {width 100}} {
    set lines {}
    set line {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne {} && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq {}} {
            set line $word
        } else {
            append line " $word"
        }
    }
    if {$line ne {}} {
        lappend lines $line
    }
    return "[join $lines \n]\n"
}

proc sizer::yes {flag} {
    return [expr {$flag ? "met" : "NOT MET"}]
}

# rule verdicts from the results
proc sizer::verdicts {results} {
    variable corner_order
    set lsb [dict get $results lsb]
    set verdicts {}
    set low [dict get $results cap low array]
    lappend verdicts [list kT/C [ktc_ok $low [dict get $results ktc_min]]]
    lappend verdicts [list "unit DNL" [dnl_ok [dict get $results cap low sigma] [dict get $results dnl_factor]]]
    lappend verdicts [list settling [settling_ok [dict get $results ron_max] [dict get $results c_settle] \
        [dict get $results rc_max]]]
    foreach corner $corner_order {
        lappend verdicts [list "spread $corner" [expr {[dict get $results tau $corner] < [dict get $results tau_max]}]]
        lappend verdicts [list "tracking SNDR $corner" [sndr_ok [dict get $results transient $corner a_sndr]]]
    }
    foreach input {low high} {
        lappend verdicts [list "droop input $input" [droop_ok [dict get $results droop_$input] $lsb]]
    }
    lappend verdicts [list "clamp" [expr {[dict get $results inner_high] <= 0.1}]]
    lappend verdicts [list "square law cross-check" [dict get $results square_law agrees]]
    lappend verdicts [list "gate edge" [expr {[dict get $results clock edges [dict get $results clock chosen]] <= 0.8 * [dict get $results edge]}]]
    return $verdicts
}

proc sizer::derived {results} {
    variable corner_order
    set maxima [dict create]
    dict for {corner figures} [dict get $results ron] {
        dict set maxima $corner [lindex [dict get $figures max] 1]
    }
    set worst [worst_corner $maxima]
    dict set results ron_corner $worst
    dict set results ron_max [dict get $maxima $worst]
    dict set results ron_input [lindex [dict get $results ron $worst max] 0]
    set totals [dict create]
    dict for {corner figures} [dict get $results capacitance] {
        dict set totals $corner [dict get $figures total]
    }
    dict set results c_settle [dict get $totals [worst_corner $totals]]
    set parasitic 0.0
    foreach corner $corner_order {
        set extra [expr {[dict get $results capacitance $corner total] - [dict get $results cap [passive [corners] $corner] array]}]
        set parasitic [expr {max($parasitic, $extra)}]
    }
    dict set results c_par $parasitic
    set table [dict get $results hold]
    set low [dict get $results cap low array]
    dict set results i_low [lindex [dict get $table ilow] 0]
    dict set results i_high [lindex [dict get $table ihigh] 0]
    dict set results droop_low [droop [dict get $results i_low] [dict get $results hold_time] $low]
    dict set results droop_high [droop [dict get $results i_high] [dict get $results hold_time] $low]
    dict set results inner_high [lindex [dict get $table midhigh] 0]
    dict set results input_current [lindex [dict get $table iprobe] 0]

    # top-plate level above which the early window moves the plate by more than LSB/4
    set levels [lindex [dict values $table] 0]
    set threshold {}
    foreach level $levels current [dict get $table iearly] {
        set step [droop $current [dict get $results early_time] $low]
        if {$threshold eq {} && ![droop_ok $step [dict get $results lsb]]} {
            set threshold $level
        }
        if {abs($level - 1.8) < 1e-6} {
            dict set results early_rail $step
        }
        if {abs($level - 1.70) < 1e-6} {
            dict set results early_peak $step
        }
    }
    dict set results early_threshold $threshold
    dict set results pedestal [pedestal_estimate $results]
    return $results
}

proc sizer::write_values {path results} {
    set design [dict get $results design]
    set capacitance [dict get $results cap]
    set tau_worst [tcl::mathfunc::max {*}[dict values [dict get $results tau]]]
    set sndr_least 1e9
    dict for {corner figures} [dict get $results transient] {
        set sndr_least [expr {min($sndr_least, [dict get $figures a_sndr])}]
    }
    set pairs [list \
        vfs [format %g [dict get $results full_scale]] \
        lsb_mv [format %.4f [expr {[dict get $results lsb] * 1e3}]] \
        unit_w [dict get $results unit] \
        unit_l [dict get $results unit] \
        th_n_dev [dict get $design n_dev] \
        th_p_dev [dict get $design p_dev] \
        th_fingers [dict get $design fingers] \
        th_s1_n_w [dict get $design s1_n_w] \
        th_s1_n_l [dict get $design s1_n_l] \
        th_s1_p_w [dict get $design s1_p_w] \
        th_s1_p_l [dict get $design s1_p_l] \
        th_s2_n_w [dict get $design s2_n_w] \
        th_s2_n_l [dict get $design s2_n_l] \
        th_s2_p_w [dict get $design s2_p_w] \
        th_s2_p_l [dict get $design s2_p_l] \
        th_dummy_n_w [format %.2f [expr {[dict get $design s2_n_w] / 2.0}]] \
        th_dummy_n_l [dict get $design s2_n_l] \
        th_dummy_p_w [format %.2f [expr {[dict get $design s2_p_w] / 2.0}]] \
        th_dummy_p_l [dict get $design s2_p_l] \
        th_clamp_dev [dict get $design clamp_dev] \
        th_clamp_w [dict get $design clamp_w] \
        th_clamp_l [dict get $design clamp_l] \
        th_clamp_fingers 1 \
        th_inv sky130_fd_sc_hd__[dict get $results clock chosen] \
        th_pre_b sky130_fd_sc_hd__[dict get $results drivers pre_b] \
        th_drive_b sky130_fd_sc_hd__[lindex [dict get $results drivers chosen] 0] \
        th_pre_d sky130_fd_sc_hd__[dict get $results drivers pre_d] \
        th_drive_d sky130_fd_sc_hd__[lindex [dict get $results drivers chosen] 1] \
        th_delay sky130_fd_sc_hd__clkdlybuf4s50_1 \
        unit_nom_ff [format %.3f [expr {[dict get $capacitance nom unit] * 1e15}]] \
        unit_high_ff [format %.3f [expr {[dict get $capacitance high unit] * 1e15}]] \
        unit_low_ff [format %.3f [expr {[dict get $capacitance low unit] * 1e15}]] \
        c_side_nom_pf [format %.4f [expr {[dict get $capacitance nom array] * 1e12}]] \
        c_side_high_pf [format %.4f [expr {[dict get $capacitance high array] * 1e12}]] \
        c_side_low_pf [format %.4f [expr {[dict get $capacitance low array] * 1e12}]] \
        c_wiring_share [format %g [dict get $results wiring]] \
        c_comparator_ff [format %g [expr {[dict get $results comparator] * 1e15}]] \
        c_par_pf [format %.4f [expr {[dict get $results c_par] * 1e12}]] \
        coupling_max_ff [format %.3f [expr {[dict get $results coupling_max] * 1e15}]] \
        ktc_min_ff [format %.3f [expr {[dict get $results ktc_min] * 1e15}]] \
        rc_max_ns [format %.2f [expr {[dict get $results rc_max] * 1e9}]] \
        rc_ns [format %.3f [expr {[dict get $results ron_max] * [dict get $results c_settle] * 1e9}]] \
        ron_max_ohm [format %.1f [dict get $results ron_max]] \
        ron_max_corner [dict get $results ron_corner] \
        ron_max_vin [format %.2f [dict get $results ron_input]] \
        tau_spread_max_ns [format %.3f [expr {[dict get $results tau_max] * 1e9}]] \
        tau_spread_ns [format %.3f [expr {$tau_worst * 1e9}]] \
        sndr_track_min_db [format %.1f $sndr_least] \
        droop_mv [format %.3f [expr {max([dict get $results droop_low], [dict get $results droop_high]) * 1e3}]] \
        skew_hold_ps [format %.0f [expr {[dict get $results drivers worst] * 1e12}]] \
        early_drift_mv [format %.1f [expr {[dict get $results transient ff_hot drift] * 1e3}]] \
        pedestal_hand_mv [format %.2f [expr {[dict get $results pedestal tt step] * 1e3}]] \
        hold_input_current_ua [format %.1f [expr {[dict get $results input_current] * 1e6}]]]
    set lines [list "# generated by sizing/size.tcl (tclsh sizing/size.tcl), do not edit"]
    foreach {key value} $pairs {
        lappend lines "set sizing($key) $value"
    }
    file mkdir [file dirname $path]
    write_file $path "[join $lines \n]\n"
}

proc sizer::write_outputs {results} {
    set results [derived $results]
    set verdicts [verdicts $results]
    set options [dict get $results options]
    file mkdir [file dirname [dict get $options doc]]
    write_file [dict get $options doc] [document $results $verdicts]
    set lines {}
    set failed 0
    foreach verdict $verdicts {
        lassign $verdict name flag
        lappend lines [format "%-24s %s" $name [yes $flag]]
        if {!$flag} {
            set failed 1
        }
    }
    set drift [dict get $results transient ff_hot drift]
    if {![droop_ok $drift [dict get $results lsb]]} {
        lappend lines [format "%-24s NOT MET (%.1f mV at ff_hot, reported, see doc/sizing.rst)" "early window" [expr {$drift * 1e3}]]
    }
    # values are only written when every rule holds, so that the layout never reads a failed sizing
    if {$failed} {
        error "sizing rules not met, [dict get $options values] left as it was:\n[join $lines \n]"
    }
    write_values [dict get $options values] $results
    return $lines
}

proc sizer::document {results verdicts} {
    variable corner_order
    set design [dict get $results design]
    set lsb [dict get $results lsb]
    set capacitance [dict get $results cap]
    set figures [dict get $results kit_figures]
    set reasons [dict get $results reasons]
    set early [format %.1f [expr {[dict get $results early_time] * 1e9}]]
    set text {}

    append text ".. Generated by sizing/size.tcl (tclsh sizing/size.tcl). Do not edit.\n"
    append text ".. Every figure below comes from that run, whose decks are kept in build/sizing/.\n\n"
    append text "Sampling network sizing\n=======================\n\n"
    append text "Each side of th samples its input on the top plate of its capacitor array through two\n"
    append text "transmission gates in series. S1 connects the input to an inner node and S2 connects the inner\n"
    append text "node to the top plate. During hold a small NMOS clamp pulls the inner node to vss after S2 is off,\n"
    append text "so the held top plate only ever faces S2 with its far side at vss. A dummy transmission gate of\n"
    append text "half the size of S2, driven by the opposite clocks, sits on the top-plate side of th (th_nodummy\n"
    append text "leaves it out). Both gates use low-threshold devices, as the device choice below explains.\n"
    append text "The sizes are written to sizing/values.tcl.\n\n"

    set rows {}
    foreach {role n_w n_l p_w p_l} [list \
            S1 [dict get $design s1_n_w] [dict get $design s1_n_l] [dict get $design s1_p_w] [dict get $design s1_p_l] \
            S2 [dict get $design s2_n_w] [dict get $design s2_n_l] [dict get $design s2_p_w] [dict get $design s2_p_l] \
            dummy [format %.2f [expr {[dict get $design s2_n_w] / 2.0}]] [dict get $design s2_n_l] \
                [format %.2f [expr {[dict get $design s2_p_w] / 2.0}]] [dict get $design s2_p_l]] {
        lappend rows [list $role "[dict get $design n_dev] $n_w / $n_l" "[dict get $design p_dev] $p_w / $p_l"]
    }
    lappend rows [list clamp "[dict get $design clamp_dev] [dict get $design clamp_w] / [dict get $design clamp_l]" -]
    append text [rst_table {Device "NMOS W / L (um)" "PMOS W / L (um)"} $rows]
    append text "\nWidths are totals over [dict get $design fingers] fingers, except the clamp, which has one finger.\n"
    append text "The gate lines are driven by sky130_fd_sc_hd__[dict get $results clock chosen] inverters. The MIM unit is\n"
    append text "[dict get $results unit] x [dict get $results unit] um and each side holds 256 units.\n\n"

    append text "Rules\n-----\n\n"
    append text [paragraph [format "The differential full scale is plus or minus V_FS with V_FS = %g V (each input\
        VDD/2 plus or minus V_FS/2), so one LSB is 2 V_FS / 256 = %.2f mV. Tracking lasts 125 ns (three clocks of\
        24 MHz) and hold about 320 ns. The corners are tt at 27 C, ss with high resistance and capacitance at -40 C\
        and 125 C, and ff with low resistance and capacitance at -40 C and 125 C. Every corner header is the tt, ss\
        or ff section of the kit's combined sky130.lib.spice with the nominal passive parameter files swapped for\
        the high or low ones. Only the continuous models are loaded, because no legacy discrete model is used\
        here." [dict get $results full_scale] [expr {$lsb * 1e3}]]]
    append text "\n"
    set rows {}
    foreach verdict $verdicts {
        lassign $verdict name flag
        lappend rows [list $name [yes $flag]]
    }
    set drift [dict get $results transient ff_hot drift]
    lappend rows [list "early window, ff_hot" "[yes [droop_ok $drift $lsb]] (reported, see below)"]
    append text [rst_table {Rule Result} $rows]
    append text "\n"

    append text "Process figures\n---------------\n\n"
    append text "These figures are read from the kit at every run and are never typed into the code.\n\n"
    set rows [list \
        [list "MIM density, nom / high / low" "[fmt [dict get $capacitance nom density]] / [fmt [dict get $capacitance high density]] / [fmt [dict get $capacitance low density]] pF/um2" "sw_cap_mim_ca, parameters_cap_*.spice"] \
        [list "MIM dw, nom / high / low" "[fmt [dict get $capacitance nom dw]] / [fmt [dict get $capacitance high dw]] / [fmt [dict get $capacitance low dw]] um" "sw_cap_mim_dw, parameters_cap_*.spice"] \
        [list "MIM mismatch" "[fmt [dict get $figures mismatch]] um" "sw_mm_cmim, models_global.spice"] \
        [list "MIM minimum width" "[fmt [dict get $figures capm_width]] um" "capm.1, sky130A.tech"] \
        [list "MIM minimum spacing" "[fmt [dict get $figures capm_space]] um" "capm.2a, sky130A.tech"]]
    append text [rst_table {Figure Value Source} $rows]
    append text "\nThe capacitance of a unit is C = ca (w + dw) (l + dw) and its relative sigma is\n"
    append text "sw_mm_cmim / sqrt((w + dw) (l + dw)), as in the kit's models_capacitors.spice.\n\n"

    # kT/C
    append text "Thermal noise\n-------------\n\n"
    append text "Both sides are sampled, so the differential noise is 2kT/C. Keeping it under the quantisation\n"
    append text "noise LSB^2/12 at 125 C (the inequality of High-Speed Successive Approximation Register (SAR) ADC\n"
    append text "Design with Multiple Concurrent Comparators, section 4.1.1, recomputed for this full scale) needs\n"
    append text "C > 24 kT / LSB^2 = 24 x 1.381e-23 J/K x 398 K / (14.06 mV)^2 = 0.67 fF a side by hand.\n"
    append text [format "The script gives %.3f fF. The smallest array (low capacitance) holds %.3f pF, so noise does\nnot bind.\n\n" \
        [expr {[dict get $results ktc_min] * 1e15}] [expr {[dict get $capacitance low array] * 1e12}]]

    # unit
    append text "Unit capacitor\n--------------\n\n"
    append text "Stage k holds two capacitors of 2^(k-1) units on each side, and its differential weight is\n"
    append text "(Cx_k + Cy_k)/2 units, one unit being one LSB. A capacitor of 2^(k-1) units has a sigma of\n"
    append text "sqrt(2^(k-1)) sigma_u, so the weight has a sigma of sqrt(2^(k-1)/2) sigma_u. The widest code is\n"
    append text "at the stage-7 carry, where the variance adds up to sum(k=1..7) 2^(k-1)/2 sigma_u^2 = 63.5\n"
    append text [format "sigma_u^2, so sigma_DNL = %.2f sigma_u. The rule 3.5 sigma_DNL < 0.1 LSB then needs sigma_u\n" [dict get $results dnl_factor]]
    append text [format "under %.3f %%. The unit is the smallest square on a 0.05 um grid, not under capm.1, that holds\n" \
        [expr {0.1 / 3.5 / [dict get $results dnl_factor] * 100}]]
    append text "at every capacitance corner. The low corner, with the smallest dw, binds.\n\n"
    set rows {}
    foreach passive {nom high low} {
        set sigma [dict get $capacitance $passive sigma]
        lappend rows [list $passive \
            [format %.3f [expr {[dict get $capacitance $passive unit] * 1e15}]] \
            [format %.4f [expr {[dict get $capacitance $passive array] * 1e12}]] \
            [format %.3f [expr {$sigma * 100}]] \
            [format %.3f [expr {3.5 * [dict get $results dnl_factor] * $sigma}]] \
            [format %.3f [expr {3.5 * [dict get $results dnl_factor] * [dict get $capacitance $passive smaller_sigma]}]]]
    }
    append text [rst_table [list Capacitance "C_unit (fF)" "256 units (pF)" "sigma_u (%)" "3.5 sigma_DNL (LSB)" \
        "same, [format %.2f [expr {[dict get $results unit] - 0.05}]] um unit"] $rows]
    append text [format "\nThe coupling of any bit line to the top plate must stay under 0.05 unit, which is %.3f fF at\n" \
        [expr {[dict get $results coupling_max] * 1e15}]]
    append text "nominal capacitance. It is checked on the drawn array, against the extracted unit of the same\n"
    append text "corner.\n\n"

    # settling
    append text "Sampling settling\n-----------------\n\n"
    append text "A full-scale step must settle to LSB/2 in the track time (section 4.1.2 of the same thesis):\n"
    append text "2 V_FS exp(-t_track/RC) < LSB/2 with V_FS = 1.8 V and t_track = 125 ns gives\n"
    append text "RC < 125 ns / ln(512) = 20.0 ns by hand.\n"
    append text [format "The script gives %.2f ns. The load of each corner is its array, a wiring allowance of %.0f %% of the\n" \
        [expr {[dict get $results rc_max] * 1e9}] [expr {[dict get $results wiring] * 100}]]
    append text [format "array, an allowance of %.0f fF for the comparator input, and the junction, intrinsic and overlap\n" \
        [expr {[dict get $results comparator] * 1e15}]]
    append text "capacitance of S2 and the dummy, taken from their operating point at 0.9 V while tracking\n"
    append text "(decks op_final_CORNER.sp).\n\n"
    set rows {}
    foreach corner $corner_order {
        set array [dict get $capacitance [passive [corners] $corner] array]
        set parts [dict get $results capacitance $corner]
        set row [list $corner [format %.4f [expr {$array * 1e12}]] [format %.1f [expr {$array * [dict get $results wiring] * 1e15}]] \
            [format %.0f [expr {[dict get $results comparator] * 1e15}]]]
        foreach key {s2_junction s2_gate dummy_junction dummy_gate} {
            lappend row [format %.1f [expr {[dict get $parts $key] * 1e15}]]
        }
        lappend row [format %.4f [expr {[dict get $parts total] * 1e12}]]
        lappend rows $row
    }
    append text [rst_table {Corner "array (pF)" "wiring (fF)" "comparator (fF)" "S2 junction (fF)" "S2 gate (fF)" \
        "dummy junction (fF)" "dummy gate (fF)" "total (pF)"} $rows]
    append text "\nThe junction columns are the drain (and for the dummy also the source) junctions at the\n"
    append text "operating point, with source and drain areas for contacted diffusion 0.29 um long. The gate\n"
    append text "columns add the intrinsic gate capacitance and the overlap on the plate side.\n"
    append text [format "\nWith the worst on-resistance of %.0f ohm (%s, %.2f V) and the largest load of %.4f pF,\nRC = %.3f ns against 20.0 ns.\n\n" \
        [dict get $results ron_max] [dict get $results ron_corner] [dict get $results ron_input] \
        [expr {[dict get $results c_settle] * 1e12}] [expr {[dict get $results ron_max] * [dict get $results c_settle] * 1e9}]]

    # on-resistance
    append text "On-resistance\n-------------\n\n"
    append text "ngspice sweeps the input from 0 V to 1.8 V in 10 mV steps with 1 mV across S1 and S2 in series,\n"
    append text "the clamp off and the gates at their rails (decks ron_final_CORNER.sp).\n\n"
    set rows {}
    foreach corner $corner_order {
        lassign [dict get $results ron $corner max] at_max high
        lassign [dict get $results ron $corner min] at_min low
        lappend rows [list $corner [format %.1f $high] [format %.2f $at_max] [format %.1f $low] [format %.2f $at_min]]
    }
    append text [rst_table {Corner "R_max (ohm)" "at (V)" "R_min (ohm)" "at (V)"} $rows]
    set check [dict get $results square_law]
    append text "\nAs a cross-check the worst point is worked with the square law of section 4.1.2, with each\n"
    append text "device's threshold from the operating point that ngspice reports at that input, and its mobility\n"
    append text "from the model card: the size-binned u0, ua, ub and uc, scaled to temperature and degraded by the\n"
    append text "vertical field as the model's mobility equation (mobmod 0) does. A device below its threshold\n"
    append text "counts as open. The formula leaves out the source and drain resistance and is rough this close\n"
    append text "to threshold, so the two are only required to agree within a factor of 2\n"
    append text [format "(deck op_worst_%s.sp).\n\n" [dict get $check corner]]
    set rows {}
    dict for {short part} [dict get $check parts] {
        lappend rows [list $short [format %.3f [dict get $part vth]] [format %.3f [dict get $part overdrive]] \
            [format %.1f [expr {[dict get $part mobility] * 1e4}]] [format %.3f [expr {[dict get $part conductance] * 1e3}]]]
    }
    append text [rst_table {Device "Vth (V)" "overdrive (V)" "mobility (cm2/Vs)" "conductance (mS)"} $rows]
    append text [format "\nAt %s and %.2f V the sweep gives %.0f ohm and the square law %.0f ohm (ratio %.2f).\n\n" \
        [dict get $check corner] [dict get $check input] [dict get $check simulated] [dict get $check square_law] \
        [expr {[dict get $check simulated] / [dict get $check square_law]}]]

    # tracking
    append text "Tracking distortion\n-------------------\n\n"
    append text "A time constant that changes with the input distorts a near-Nyquist sine. With f_in = 15/32 x\n"
    append text "2 MS/s = 937.5 kHz and A = V_FS/2 x 10^(-1/20) = 0.802 V a side, C (R_max - R_min) 2 pi f_in A <\n"
    append text "LSB/4 needs a spread of time constant under 14.06 mV / (8 pi x 937.5 kHz x 0.802 V) = 0.744 ns by\n"
    append text [format "hand. The script gives %.3f ns. The sizes were searched on unit-device sweeps for the smallest S2\n" \
        [expr {[dict get $results tau_max] * 1e9}]]
    append text [format "gate area with an estimated spread under %.0f %% of the limit and S1 %.0f times as wide as S2, because the\n" \
        [expr {[dict get $results search target] / [dict get $results tau_max] * 100}] [dict get $results search ratio]]
    append text "channel charge of S2 and the dummy sets the pedestal while that of S1 goes to the clamped inner node.\n"
    append text "A wide PMOS is the cheapest cure, since the peak near 1 V at ss and -40 C is where the PMOS is\n"
    append text "weakest.\n\n"
    append text "The T/H-only transient (decks track_final_CORNER.sp) drives both sides with a differential -1 dBFS\n"
    append text "sine at 15/32 of 2 MS/s, ideal clocks with 0.375 ns ramps (0.3 ns from 10 % to 90 %) and an ideal\n"
    append text "capacitor per side standing for the array, wiring and comparator. 32 coherent samples of the\n"
    append text "top-plate difference are taken at each hold edge, after one settling period. The SNDR is the\n"
    append text "power of the signal bin against all other bins except DC, computed by a DFT in Tcl. The held\n"
    append text "columns take the same record 5 ns after the hold edge (pedestal included) and $early ns after it, at\n"
    append text "the first DAC move. They are reported for the pedestal work and the early window, and are not rules\n"
    append text "of this sizing.\n\n"
    set rows {}
    foreach corner $corner_order {
        set capacitance_total [dict get $results capacitance $corner total]
        lassign [dict get $results ron $corner max] at_max high
        lassign [dict get $results ron $corner min] at_min low
        lappend rows [list $corner [format %.1f [expr {$high - $low}]] [format %.3f [expr {[dict get $results tau $corner] * 1e9}]] \
            [format %.1f [dict get $results transient $corner a_sndr]] \
            [format %.1f [dict get $results transient $corner b_sndr]] \
            [format %.1f [dict get $results transient $corner c_sndr]]]
    }
    append text [rst_table [list Corner "R_max - R_min (ohm)" "spread (ns)" "SNDR at hold (dB)" "held 5 ns (dB)" "held $early ns (dB)"] $rows]
    append text "\nThe spread limit is 0.744 ns and the SNDR row is 56 dB.\n\n"
    set apart 1e9
    set together 1e9
    foreach corner $corner_order {
        set apart [expr {min($apart, [dict get $results transient $corner b_sndr])}]
        set together [expr {min($together, [dict get $results together $corner b_sndr])}]
    }
    append text "The transient opens S1 1 ns after S2, so that the charge S2 releases on its inner side still\n"
    append text [format "finds the input through S1. With both opening together (decks track_together_CORNER.sp) the\nleast SNDR 5 ns after the edge falls from %.1f dB to %.1f dB, so the clock order of th matters for\nthe pedestal work.\n\n" $apart $together]

    # droop
    append text "Hold droop\n----------\n\n"
    append text "At ff and 125 C the hold state is solved as a DC operating point (deck hold_ff_hot.sp) with S1\n"
    append text "and S2 off, the clamp and the dummy on, the top plate held at 0.9 V and the input at either rail.\n"
    append text "The current into the top plate includes the subthreshold current of S2 and the junction leakage of\n"
    append text "every drain on the plate. It is integrated over 320 ns on the low-capacitance array alone, which\n"
    append text "is the worst case. LSB/4 is 3.52 mV. S2's NMOS length is the shortest whose own leakage keeps\n"
    append text "the droop under half of that.\n\n"
    set rows [list \
        [list "0 V" [format %.3f [expr {[dict get $results i_low] * 1e9}]] [format %.3f [expr {[dict get $results droop_low] * 1e3}]] \
            [format %.3f [lindex [dict get $results hold midlow] 0]]] \
        [list "1.8 V" [format %.3f [expr {[dict get $results i_high] * 1e9}]] [format %.3f [expr {[dict get $results droop_high] * 1e3}]] \
            [format %.3f [dict get $results inner_high]]]]
    append text [rst_table {Input "top-plate current (nA)" "droop in 320 ns (mV)" "inner node (V)"} $rows]
    append text [format "\nWith the input at 1.8 V the PMOS of S1 leaks %.1f uA from the input into the inner node at ff and\n" \
        [expr {[dict get $results input_current] * 1e6}]]
    append text "125 C. The clamp is sized to hold the inner node within 0.1 V of vss against it. This current is\n"
    append text "drawn from the input source during hold and belongs in the datasheet.\n\n"

    # early window
    set drift [dict get $results transient ff_hot drift]
    if {[droop_ok $drift $lsb]} {
        append text "Early window\n------------\n\n"
    } else {
        append text "Early window (not met)\n----------------------\n\n"
    }
    append text "Until the first DAC move, $early ns after the hold edge, each top plate still sits at its\n"
    append text "sampled level. Near the upper rail the PMOS of S2 then has its gate at 1.8 V, Vsg near 0 and up to\n"
    append text "1.8 V across it to the clamped inner node. At ff and 125 C it leaks far more than the droop rule\n"
    append text "allows. No choice of rail for the inner node removes this, because the gate of a PMOS cannot rise\n"
    append text "above a top plate at 1.8 V.\n\n"
    set threshold [dict get $results early_threshold]
    append text [paragraph [format "From the DC sweep of deck hold_ff_hot.sp, with input and top plate at the same level,\
        the plate moves by more than LSB/4 in %s ns above %s V. Taking the DC current as constant, it moves by %.1f mV\
        from 1.70 V (the -1 dBFS peak) and by %.0f mV from 1.8 V, which overstates the drift because the current falls\
        as the plate droops. The transient at ff_hot gives the real figure, a largest drift of one plate of %.1f mV\
        between 5 ns after the hold edge and the first DAC move." \
        $early [expr {$threshold eq {} ? "none of the levels up to 1.8" : [format %.2f $threshold]}] \
        [expr {[dict get $results early_peak] * 1e3}] [expr {[dict get $results early_rail] * 1e3}] \
        [expr {$drift * 1e3}]]]
    append text "\n"
    append text "A longer S2 PMOS reduces the leakage but must be wider to keep the spread, and its channel charge\n"
    append text "grows with its gate area. The table resizes S2 for the same spread target at each PMOS length.\n\n"
    set rows {}
    set meeting {}
    set best {}
    dict for {length entry} [dict get $results study] {
        set alternative [dict get $entry design]
        set area [expr {[dict get $alternative s2_n_w] * [dict get $alternative s2_n_l] + [dict get $alternative s2_p_w] * $length}]
        set unit_name [dict get {0.35 plvt35 0.5 plvt50 0.7 plvt70 1.0 plvt100} $length]
        set run [dict get $entry transient]
        set settled 1e9
        set held 1e9
        dict for {corner figures} $run {
            set settled [expr {min($settled, [dict get $figures b_sndr])}]
            set held [expr {min($held, [dict get $figures c_sndr])}]
        }
        set length_drift [dict get $run ff_hot drift]
        if {$meeting eq {} && [droop_ok $length_drift $lsb]} {
            set meeting $length
        }
        if {$best eq {} || $held > [lindex $best 1]} {
            set best [list $length $held $length_drift]
        }
        lappend rows [list $length [dict get $alternative s2_n_w] [dict get $alternative s2_p_w] [format %.1f $area] \
            [format %.0f [expr {[dict get $reasons early_${unit_name}_1.7] * 1e9}]] \
            [format %.1f [expr {$length_drift * 1e3}]] [format %.1f $settled] [format %.1f $held]]
    }
    append text [rst_table [list "S2 PMOS L (um)" "S2 NMOS W (um)" "S2 PMOS W (um)" "gate area (um2)" "leak at 1.7 V (nA/um)" \
        "drift, ff_hot (mV)" "least held 5 ns (dB)" "least held $early ns (dB)"] $rows]
    set words "The held columns are the least over the five corners (decks track_LN_CORNER.sp)."
    if {$meeting eq {}} {
        append words " No length up to 1 um brings the drift under LSB/4 ([format %.2f [expr {$lsb / 4 * 1e3}]] mV)."
    } else {
        append words [format " Only a length of %s um or more brings the drift under LSB/4 (%.2f mV), at %.1f times the gate area." \
            $meeting [expr {$lsb / 4 * 1e3}] [expr {[lindex [lsearch -index 0 -inline $rows $meeting] 3] / [lindex $rows 0 3]}]]
    }
    set first [lindex $rows 0 6]
    set last [lindex $rows end 6]
    if {$last < $first} {
        append words [format " Every longer PMOS multiplies the channel charge that the dummy must cancel, and the least\
            held SNDR 5 ns after the edge falls with it, from %s dB at %s um to %s dB at %s um." \
            $first [lindex $rows 0 0] $last [lindex $rows end 0]]
    } else {
        append words " Every longer PMOS multiplies the channel charge that the dummy must cancel."
    }
    lassign $best best_length best_held best_drift
    if {$best_length ne [lindex $rows 0 0] && ![droop_ok $best_drift $lsb]} {
        append words [format " At %s ns the %s um PMOS gives the best least held SNDR, %.1f dB against %s dB at\
            %s um, but its drift of %.1f mV is still over LSB/4." \
            $early $best_length $best_held [lindex $rows 0 7] [lindex $rows 0 0] [expr {$best_drift * 1e3}]]
    }
    append words " S2 therefore keeps the shortest length that the rules allow and the hazard stays open. The\
        topology needs a decision before full-scale inputs hold at ff and 125 C. A bootstrapped NMOS for S2\
        (High-Speed Successive Approximation Register (SAR) ADC Design with Multiple Concurrent Comparators,\
        section 4.1.5) removes the PMOS from the top plate, and a low-threshold NMOS leaks under 1 nA/um with its\
        gate at vss. The fft and carries rows at ff_hot are expected to show the hazard until then."
    append text "\n[paragraph $words]\n"

    # device choice
    append text "Device choice\n-------------\n\n"
    append text "DC operating points on the kit's models, per um of device width, decide the device types\n"
    append text "(decks conductance_ss_cold.sp and leakage_ff_hot.sp).\n\n"
    lassign [dict get $reasons peak_standard] standard_at standard_value
    lassign [dict get $reasons peak_low] low_at low_value
    set rows [list \
        [list "nfet_01v8_lvt L 0.15 with pfet_01v8 L 0.35, on" "ss, -40 C" [format "R peak %.0f kohm at %.2f V (1 um NMOS, 2 um PMOS)" [expr {$standard_value / 1e3}] $standard_at]] \
        [list "nfet_01v8_lvt L 0.15 with pfet_01v8_lvt L 0.35, on" "ss, -40 C" [format "R peak %.1f kohm at %.2f V (1 um NMOS, 2 um PMOS)" [expr {$low_value / 1e3}] $low_at]] \
        [list "pfet_01v8_lvt L 0.35, Vsg 0, 0.9 V across" "ff, 125 C" [format "%.0f nA/um" [expr {abs([dict get $reasons rail_plvt35]) * 1e9}]]] \
        [list "pfet_01v8_lvt L 0.5, same" "ff, 125 C" [format "%.0f nA/um" [expr {abs([dict get $reasons rail_plvt50]) * 1e9}]]] \
        [list "pfet_01v8_lvt L 1.0, same" "ff, 125 C" [format "%.1f nA/um" [expr {abs([dict get $reasons rail_plvt100]) * 1e9}]]] \
        [list "pfet_01v8 L 0.35, same" "ff, 125 C" [format "%.3f nA/um" [expr {abs([dict get $reasons rail_pstd35]) * 1e9}]]] \
        [list "nfet_01v8_lvt L 0.15, Vgs 0, 0.9 V across" "ff, 125 C" [format "%.2f nA/um" [expr {[dict get $reasons off_nlvt15] * 1e9}]]] \
        [list "nfet_01v8_lvt L 0.25, same" "ff, 125 C" [format "%.2f nA/um" [expr {[dict get $reasons off_nlvt25] * 1e9}]]] \
        [list "nfet_01v8_lvt L 0.3, same" "ff, 125 C" [format "%.2f nA/um" [expr {[dict get $reasons off_nlvt30] * 1e9}]]]]
    append text [rst_table {Device Corner Figure} $rows]
    append text "\nA standard PMOS with a low-threshold NMOS leaves a hole near 1.1 V at ss and -40 C where both are\n"
    append text "nearly off, so both devices must be low-threshold. The low-threshold PMOS then leaks hundreds of\n"
    append text "nA per um when it faces a held plate with its far side at a rail, which is why S1 and S2 are in\n"
    append text "series and the inner node is clamped to vss. S2's PMOS then sees Vsg = Vtop - 1.8 V, deeply off at\n"
    append text "0.9 V, and S2's NMOS sees Vgs = 0 with Vtop across it.\n\n"

    # gate drive
    append text "Gate drive\n----------\n\n"
    append text "One clock line is taken to drive the S2 PMOS and the dummy NMOS of both sides, which is the\n"
    append text "heavier of the two S2 lines. The inverter is the smallest sky130_fd_sc_hd inverter whose 10 % to\n"
    append text "90 % edge on that line is under 0.3 ns at ss and 125 C (deck clock_ss_hot.sp), the edge that the\n"
    append text "transient assumes. The S1 lines carry twice the load and open 1 ns later, so their edge does not\n"
    append text "set the sampling instant.\n\n"
    set rows {}
    dict for {cell edge} [dict get $results clock edges] {
        lappend rows [list sky130_fd_sc_hd__$cell [format %.3f [expr {$edge * 1e9}]]]
    }
    append text [rst_table {Cell "slower edge (ns)"} $rows]
    append text "\n"

    append text [drivers_text $results]

    # pedestal estimate
    append text [pedestal_text $results]

    append text "Runs\n----\n\n"
    append text "The sizing runs up to three ngspice processes at once. Its decks, logs and tables are kept in\n"
    append text "build/sizing/.\n"
    return $text
}

proc sizer::series {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# channel charge and overlap at mid-scale, and the step of th_nodummy, by corner
proc sizer::pedestal_estimate {results} {
    variable corner_order
    set design [dict get $results design]
    set estimate [dict create]
    foreach corner $corner_order {
        set op [dict get $results pedestal_ops $corner]
        set values [dict get $op values]
        set models [dict get $op models]
        set where [dict get $op where]
        set devices {}
        foreach {short type width length factor} [list \
                s2n n [dict get $design s2_n_w] [dict get $design s2_n_l] 1.0 \
                s2p p [dict get $design s2_p_w] [dict get $design s2_p_l] 1.0 \
                dn n [expr {[dict get $design s2_n_w] / 2.0}] [dict get $design s2_n_l] 0.5 \
                dp p [expr {[dict get $design s2_p_w] / 2.0}] [dict get $design s2_p_l] 0.5] {
            set source [expr {$factor == 1.0 ? $short : "s2$type"}]
            set parameters [dict get $models $source]
            set cox [expr {[dict get $parameters epsrox] * 8.8541878e-12 / [dict get $parameters toxe]}]
            set overdrive [expr {[value $values ${source}_vgs $where] - [value $values ${source}_vth $where]}]
            set charge [expr {$width * $length * 1e-12 * $cox * max($overdrive, 0.0)}]
            set overlap [value $values ${short}_cgdo $where]
            if {$factor != 1.0} {
                set overlap [expr {$overlap + [value $values ${short}_cgso $where]}]
            }
            dict set devices $short [dict create width $width length $length cox $cox overdrive $overdrive \
                charge $charge overlap $overlap]
        }
        set load [dict get $results capacitance $corner total]
        set q_n [dict get $devices s2n charge]
        set q_p [dict get $devices s2p charge]
        set cov_n [dict get $devices s2n overlap]
        set cov_p [dict get $devices s2p overlap]
        set step [expr {(($q_p - $q_n) / 2.0 + 1.8 * ($cov_p - $cov_n)) / $load}]
        dict set estimate $corner [dict create devices $devices q_n $q_n q_p $q_p cov_n $cov_n cov_p $cov_p \
            load $load step $step]
    }
    return $estimate
}

proc sizer::drivers_text {results} {
    variable corner_order
    set drivers [dict get $results drivers]
    lassign [dict get $drivers chosen] final_b final_d
    set text "Matched gate lines\n------------------\n\n"
    append text "The S2 PMOS and the dummy NMOS hang on trkb, the S2 NMOS and the dummy PMOS on trkd, and the hold\n"
    append text "edge must reach both lines together, because the dummy only takes back the charge that S2 releases\n"
    append text "while the two switch at once. trkb comes from trk through two sky130_fd_sc_hd__[dict get $drivers pre_b]\n"
    append text "inverters and a final inverter, trkd through one sky130_fd_sc_hd__[dict get $drivers pre_d] and a final\n"
    append text "inverter, so the rising edge of trkb and the falling edge of trkd have matched delays. trkb carries\n"
    append text "the heavier load and rises through a PMOS, so its final inverter is the larger. Each pair of final\n"
    append text "inverters drives the gates of both sides at every corner (decks drivers_CORNER.sp), and the pair with\n"
    append text "the least worst skew at the hold edge is taken. Skew is the 50 % crossing of trkd less that of trkb,\n"
    append text "in ps, at the hold edge and then at the start of tracking.\n\n"
    set header [list "trkb, trkd"]
    foreach corner $corner_order {
        lappend header $corner
    }
    set rows {}
    dict for {pair corners} [dict get $drivers skews] {
        set row [list [join $pair ", "]]
        foreach corner $corner_order {
            set figures [dict get $corners $corner]
            lappend row [format "%+.0f / %+.0f" [expr {[dict get $figures hold] * 1e12}] [expr {[dict get $figures track] * 1e12}]]
        }
        lappend rows $row
    }
    append text [rst_table $header $rows]
    append text [format "\nsky130_fd_sc_hd__%s drives trkb and sky130_fd_sc_hd__%s drives trkd, with at most %.0f ps of\nskew at the hold edge.\n\n" \
        $final_b $final_d [expr {[dict get $drivers worst] * 1e12}]]
    return $text
}

proc sizer::pedestal_text {results} {
    variable corner_order
    set lsb [dict get $results lsb]
    set estimate [dict get $results pedestal]
    set text "Pedestal estimate\n-----------------\n\n"
    append text "For the pedestal work the channel charge of S2 and the dummy at mid-scale (input 0.9 V) is\n"
    append text "W L Cox (Vgs - Vth), with Vth from the operating point of S2 while tracking (decks\n"
    append text "op_final_CORNER.sp). The dummy's charge uses S2's overdrive, because it turns on with both terminals\n"
    append text "at the held plate. The overlap is the model's cgdo for S2 and cgdo plus cgso for the dummy. At tt\n"
    append text "the devices give:\n\n"
    set rows {}
    dict for {short device} [dict get $estimate tt devices] {
        lappend rows [list $short [dict get $device width] [dict get $device length] \
            [format %.2f [expr {[dict get $device cox] * 1e3}]] [format %.3f [dict get $device overdrive]] \
            [format %.2f [expr {[dict get $device charge] * 1e15}]] [format %.3f [expr {[dict get $device overlap] * 1e15}]]]
    }
    append text [rst_table {Device "W (um)" "L (um)" "Cox (fF/um2)" "overdrive (V)" "charge (fC)" "overlap on plate (fF)"} $rows]

    append text "\n[paragraph {At the hold edge the S2 NMOS gate falls and the S2 PMOS gate rises by 1.8 V. Half of
        each S2 channel goes to the plate, the NMOS releasing electrons and the PMOS holes, and each gate couples
        through its overlap. th_nodummy therefore steps by about ((Q_p - Q_n)/2 + 1.8 V (Cov_p - Cov_n)) / C, with
        C the corner's load from the settling table and Q_p, Q_n, Cov_p and Cov_n those of S2. A positive step
        means that the plate rises at the hold edge.}]\n"
    set rows {}
    set positive 0
    set pmos_charge 0
    set nmos_overlap 0
    foreach corner $corner_order {
        set figures [dict get $estimate $corner]
        set step [dict get $figures step]
        if {$step > 0} {
            incr positive
        }
        if {[dict get $figures q_p] > [dict get $figures q_n]} {
            incr pmos_charge
        }
        if {[dict get $figures cov_n] > [dict get $figures cov_p]} {
            incr nmos_overlap
        }
        lappend rows [list $corner [format %.2f [expr {[dict get $figures q_p] * 1e15}]] \
            [format %.2f [expr {[dict get $figures q_n] * 1e15}]] \
            [format %.3f [expr {[dict get $figures cov_p] * 1e15}]] [format %.3f [expr {[dict get $figures cov_n] * 1e15}]] \
            [format %.4f [expr {[dict get $figures load] * 1e12}]] \
            [format %+.2f [expr {$step * 1e3}]] [format %+.2f [expr {$step / $lsb}]]]
    }
    append text [rst_table {Corner "Q_p (fC)" "Q_n (fC)" "Cov_p (fF)" "Cov_n (fF)" "load (pF)" "step (mV)" "step (LSB)"} $rows]
    set count [llength $corner_order]
    if {$positive == $count && $pmos_charge == $count && $nmos_overlap == $count} {
        set words "The step is positive at every corner. The holes of the PMOS outweigh the electrons of the NMOS,\
            and the larger overlap of the NMOS takes back only part of them."
    } elseif {$positive == $count} {
        set words "The step is positive at every corner, so the PMOS dominates."
    } elseif {$positive == 0} {
        set words "The step is negative at every corner, so the NMOS dominates."
    } else {
        set words "The sign of the step changes between corners, so neither device dominates throughout."
    }
    append words " The dummy cancels the step to first order. What is left depends on how the charge splits at the\
        hold edge and is for the pedestal bench to measure. The tt figure is written to sizing/values.tcl as\
        pedestal_hand_mv."
    append text "\n[paragraph $words]\n"

    # the fault of a deleted dummy, worked before it is written
    set catching {}
    set least 1e9
    set most 0.0
    foreach corner $corner_order {
        set size [expr {abs([dict get $estimate $corner step]) / $lsb}]
        set least [expr {min($least, $size)}]
        set most [expr {max($most, $size)}]
        if {$size > 0.5} {
            lappend catching $corner
        }
    }
    append text "Dummy deleted\n~~~~~~~~~~~~~\n\n"
    set words [format "The pedestal figure (pedestal_lsb) is the largest held step of either side or of their\
        difference, in LSB, over input levels across the range, read 2.5 ns after the hold edge, with a limit of\
        0.5 LSB. With its dummy switch deleted th behaves as th_nodummy. The common step of the two sides cancels\
        in their difference and is carried by the single-ended steps, which at mid-scale rise to about the\
        estimate above, %.2f LSB to %.2f LSB over the corners." $least $most]
    set missing {}
    foreach corner $corner_order {
        if {$corner ni $catching} {
            lappend missing [format "%s (%.2f LSB)" $corner [expr {abs([dict get $estimate $corner step]) / $lsb}]]
        }
    }
    if {[llength $missing] == 0} {
        append words " The estimate exceeds 0.5 LSB at every corner, so once the intact th meets the row at every\
            corner, the fault fails it at each of them."
    } elseif {[llength $catching] == 0} {
        append words " The estimate stays under 0.5 LSB at every corner, so the pedestal row may not catch the fault."
    } else {
        append words [format " The estimate exceeds 0.5 LSB at %s, so once the intact th meets the row at every\
            corner, the fault fails it at those corners. At %s the estimate stays under the limit." \
            [series $catching] [series $missing]]
    }
    append words " The fault counts as caught only when the intact th passes the row at every corner."
    append text [paragraph $words]
    append text "\n"
    return $text
}
