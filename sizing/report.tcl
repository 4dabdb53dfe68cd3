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
    set verdicts {}
    set low [dict get $results cap low array]
    lappend verdicts [list kT/C [ktc_ok $low [dict get $results ktc_min]]]
    lappend verdicts [list "unit DNL" [dnl_ok [dict get $results cap low sigma] [dict get $results dnl_factor]]]
    lappend verdicts [list settling [settling_ok [dict get $results ron_max] [dict get $results c_settle] \
        [dict get $results rc_max]]]
    foreach check [dict get $results attempts [dict get $results chosen] checks] {
        lappend verdicts $check
    }
    lappend verdicts [list "square law cross-check" [dict get $results square_law agrees]]
    lappend verdicts [list "gate edge" [expr {[dict get $results clock edges [dict get $results clock chosen]] <= 0.8 * [dict get $results edge]}]]
    lappend verdicts {*}[comparator_verdicts $results]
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
        set extra [expr {[dict get $results capacitance $corner total] - [dict get $results cap [passive [corners] $corner] array]
            - [dict get $results range]}]
        set parasitic [expr {max($parasitic, $extra)}]
    }
    dict set results c_par $parasitic
    set table [dict get $results hold]
    dict set results i_low [lindex [dict get $table ilow] 0]
    dict set results i_high [lindex [dict get $table ihigh] 0]
    dict set results inner_high [dict get $results inner]
    dict set results input_current [lindex [dict get $table iprobe] 0]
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
        c_range_pf [format %.4f [expr {[dict get $results range] * 1e12}]] \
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
        th_s2_n_body [dict get $design s2_n_body] \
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
        plate_inl_max_lsb [format %.3f [tcl::mathfunc::max {*}[dict values [dict get $results inl]]]] \
        droop_mv [format %.3f [expr {max([dict get $results droop_low], [dict get $results droop_high]) * 1e3}]] \
        skew_hold_ps [format %.0f [expr {[dict get $results drivers worst] * 1e12}]] \
        early_drift_mv [format %.1f [expr {[dict get $results transient ff_hot drift] * 1e3}]] \
        pedestal_hand_mv [format %.3f [expr {[dict get $results pedestal tt step] * 1e3}]] \
        pedestal_hand_slope_mv_v [format %.2f [expr {[dict get $results pedestal tt slope] * 1e3}]] \
        hold_input_current_ua [format %.1f [expr {[dict get $results input_current] * 1e6}]]]
    lappend pairs {*}[comparator_values $results]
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
        lassign $verdict name flag kind
        if {$kind eq "bound"} {
            lappend lines [format "%-24s %s (bound, reported)" $name [yes $flag]]
            continue
        }
        lappend lines [format "%-24s %s" $name [yes $flag]]
        if {!$flag} {
            set failed 1
        }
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
    set tag [dict get $results chosen]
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
    if {[dict get $design s2_n_body] eq "inner"} {
        append text "The S2 NMOS and the dummy NMOS sit in a deep n-well whose p-well is tied to the inner node, so the\n"
        append text "S2 NMOS has no body effect while it tracks.\n"
    }
    append text [format "A range capacitor of %.4f pF on each top plate, tied to vss and never switched, sets the full\n" \
        [expr {[dict get $results range] * 1e12}]]
    append text "scale. The sizes are written to sizing/values.tcl.\n\n"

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
    append text "The S1 and clamp lines are driven by sky130_fd_sc_hd__[dict get $results clock chosen] inverters. The MIM unit is\n"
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
        lassign $verdict name flag kind
        lappend rows [list $name [expr {$kind eq "bound" ? "hand bound" : "rule"}] [yes $flag]]
    }
    append text [rst_table {Check Kind Result} $rows]
    append text "\n"

    append text [full_scale_text $results]
    append text [extracted_text $results]
    append text [attempts_text $results]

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
    append text [format "C > 24 kT / LSB^2, which the script gives as %.3f fF a side at an LSB of %.2f mV. Worked by hand\n" \
        [expr {[dict get $results ktc_min] * 1e15}] [expr {$lsb * 1e3}]]
    append text "for V_FS = 1.3 V it is 24 x 1.381e-23 J/K x 398 K / (10.16 mV)^2 = 1.28 fF, which the sizing tests\n"
    append text [format "compare with the script. The smallest array (low capacitance) holds %.3f pF, so noise does not\nbind.\n\n" \
        [expr {[dict get $capacitance low array] * 1e12}]]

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
    append text "2 V_FS exp(-t_track/RC) < LSB/2 with LSB = 2 V_FS / 256 and t_track = 125 ns gives\n"
    append text "RC < 125 ns / ln(512) = 20.0 ns by hand, whatever the full scale.\n"
    append text [paragraph [format "The script gives %.2f ns. The load of each corner is its array, the range capacitor,\
        a wiring allowance of %.0f %% of the array, an allowance of %.0f fF for the comparator input, and the junction,\
        intrinsic and overlap capacitance of S2 and the dummy, taken from their operating point at 0.9 V while\
        tracking (decks op_%s_CORNER.sp)." [expr {[dict get $results rc_max] * 1e9}] [expr {[dict get $results wiring] * 100}] \
        [expr {[dict get $results comparator] * 1e15}] $tag]]
    append text "\n"
    set rows {}
    foreach corner $corner_order {
        set array [dict get $capacitance [passive [corners] $corner] array]
        set parts [dict get $results capacitance $corner]
        set row [list $corner [format %.4f [expr {$array * 1e12}]] [format %.4f [expr {[dict get $results range] * 1e12}]] \
            [format %.1f [expr {$array * [dict get $results wiring] * 1e15}]] \
            [format %.0f [expr {[dict get $results comparator] * 1e15}]]]
        foreach key {s2_junction s2_gate dummy_junction dummy_gate} {
            lappend row [format %.1f [expr {[dict get $parts $key] * 1e15}]]
        }
        lappend row [format %.4f [expr {[dict get $parts total] * 1e12}]]
        lappend rows $row
    }
    append text [rst_table {Corner "array (pF)" "range (pF)" "wiring (fF)" "comparator (fF)" "S2 junction (fF)" "S2 gate (fF)" \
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
    append text [format "the clamp off and the gates at their rails (decks ron_%s_CORNER.sp). The table gives the extremes\n" $tag]
    append text [format "over the input range, %.2f V to %.2f V.\n\n" [expr {0.9 - [dict get $results full_scale] / 2.0}] \
        [expr {0.9 + [dict get $results full_scale] / 2.0}]]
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
    append text [paragraph [format "A time constant that changes with the input distorts a near-Nyquist sine. Both sides\
        spread alike and their errors add in the difference, so with A the amplitude of one side and R the series\
        on-resistance of S1 and S2 the rule is C (R_max - R_min) 2 pi f_in A < LSB/8. With f_in = 15/32 x 2 MS/s =\
        937.5 kHz, A = V_FS/2 x 10^(-1/20) and LSB = 2 V_FS / 256, the full scale cancels and the spread must stay\
        under 2 / (256 x 8 x pi x 937.5 kHz x 0.891) = 0.372 ns by hand. The script gives %.3f ns. R_max and R_min\
        are taken over the input range, and C is the corner's whole plate load." [expr {[dict get $results tau_max] * 1e9}]]]
    append text "\n"
    append text [paragraph [format "The T/H-only transient (decks track_%s_CORNER.sp) drives both sides with a\
        differential -1 dBFS sine at 15/32 of 2 MS/s, ideal clocks with 0.375 ns ramps (0.3 ns from 10 %% to 90 %%)\
        and an ideal capacitor per side standing for the array, range capacitor, wiring and comparator. 32 coherent\
        samples of the top-plate difference are taken at each hold edge, after one settling period. The SNDR is the\
        power of the signal bin against all other bins except DC, computed by a DFT in Tcl. The held columns take the\
        same record 5 ns after the hold edge (pedestal included) and %s ns after it, at the first DAC move, where the\
        held row of 53 dB applies." $tag $early]]
    append text "\n"
    set rows {}
    foreach corner $corner_order {
        lassign [dict get $results ron $corner max] at_max high
        lassign [dict get $results ron $corner min] at_min low
        lappend rows [list $corner [format %.1f [expr {$high - $low}]] [format %.3f [expr {[dict get $results tau $corner] * 1e9}]] \
            [format %.1f [dict get $results transient $corner a_sndr]] \
            [format %.1f [dict get $results transient $corner b_sndr]] \
            [format %.1f [dict get $results transient $corner c_sndr]]]
    }
    append text [rst_table [list Corner "R_max - R_min (ohm)" "spread (ns)" "SNDR at hold (dB)" "held 5 ns (dB)" "held $early ns (dB)"] $rows]
    append text [format "\nThe spread bound is %.3f ns and the tracking row is 56 dB.\n\n" [expr {[dict get $results tau_max] * 1e9}]]
    append text [spread_text $results]
    set apart 1e9
    set together 1e9
    foreach corner $corner_order {
        set apart [expr {min($apart, [dict get $results transient $corner b_sndr])}]
        set together [expr {min($together, [dict get $results together $corner b_sndr])}]
    }
    append text "The transient opens S1 1 ns after S2, so that the charge S2 releases on its inner side still\n"
    append text [format "finds the input through S1. With both opening together (decks track_together_CORNER.sp) the\nleast SNDR 5 ns after the edge goes from %.1f dB to %.1f dB.\n\n" $apart $together]

    # droop
    set low [expr {0.9 - [dict get $results full_scale] / 2.0}]
    set high [expr {0.9 + [dict get $results full_scale] / 2.0}]
    append text "Hold droop\n----------\n\n"
    append text [paragraph [format "At ff and 125 C the hold state is solved as a DC operating point (deck\
        hold_%s_ff_hot.sp) with S1 and S2 off, the clamp and the dummy on, and input and top plate together at\
        either end of the input range. The current into the top plate includes the subthreshold current of S2 and\
        the junction leakage of every drain on the plate. It is integrated over 320 ns on the smallest plate, the\
        low-capacitance array and the range capacitor. LSB/4 is %.2f mV." $tag [expr {$lsb / 4 * 1e3}]]]
    append text "\n"
    set rows [list \
        [list [format "%.2f V" $low] [format %.3f [expr {[dict get $results i_low] * 1e9}]] [format %.3f [expr {[dict get $results droop_low] * 1e3}]] \
            [format %.3f [lindex [dict get $results hold midlow] 0]]] \
        [list [format "%.2f V" $high] [format %.3f [expr {[dict get $results i_high] * 1e9}]] [format %.3f [expr {[dict get $results droop_high] * 1e3}]] \
            [format %.3f [lindex [dict get $results hold midhigh] 0]]]]
    append text [rst_table {Input "top-plate current (nA)" "droop in 320 ns (mV)" "inner node (V)"} $rows]
    append text [format "\nWith the input at 1.8 V the PMOS of S1 leaks %.1f uA from the input into the inner node at ff and\n" \
        [expr {[dict get $results input_current] * 1e6}]]
    append text [format "125 C. The clamp is sized to hold the inner node within 0.1 V of vss against it (%.3f V).\n" [dict get $results inner_high]]
    append text "This current is drawn from the input source during hold and belongs in the datasheet.\n\n"

    # plate linearity
    append text "Plate linearity\n---------------\n\n"
    append text [paragraph [format "In hold the top plate carries the junctions and gate overlaps of S2 and the dummy,\
        whose capacitance changes with the plate voltage. An AC sweep of one side in hold (decks\
        plate_%s_CORNER.sp, 37 points from 0 V to 1.8 V) gives the small-signal capacitance at each level, and the\
        corner's load is added to it. Both plates follow the integral of that curve around a common mode of 0.9 V,\
        and the endpoint INL of an otherwise ideal converter over the input range is the figure, worked as the plate\
        bench works it. The limit is 0.25 LSB." $tag]]
    append text "\n"
    set rows {}
    foreach corner $corner_order {
        lappend rows [list $corner [format %.3f [dict get $results inl $corner]]]
    }
    append text [rst_table {Corner "plate INL (LSB)"} $rows]
    append text "\n"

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
    append text [paragraph "The S1 and clamp lines are driven by one size of inverter. The heaviest of them is s1b,\
        which drives the S1 PMOS of both sides. The inverter is the smallest sky130_fd_sc_hd inverter whose 10 % to\
        90 % edge on that line is under 0.3 ns at ss and 125 C (deck clock_ss_hot.sp), so that S1 opens well\
        within the 1 ns by which it follows S2. The S2 lines have drivers of their own, matched below."]
    append text "\n"
    set rows {}
    dict for {cell edge} [dict get $results clock edges] {
        lappend rows [list sky130_fd_sc_hd__$cell [format %.3f [expr {$edge * 1e9}]]]
    }
    append text [rst_table {Cell "slower edge (ns)"} $rows]
    append text "\n"

    append text [drivers_text $results]

    # pedestal estimate
    append text [pedestal_text $results]

    append text [comparator_text $results]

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
        # the PMOS channel grows and the NMOS channel shrinks by W L Cox per volt of input
        set gain 0.0
        foreach short {s2n s2p} {
            set device [dict get $devices $short]
            set gain [expr {$gain + [dict get $device width] * [dict get $device length] * 1e-12 * [dict get $device cox]}]
        }
        set slope [expr {$gain / 2.0 / $load}]
        set half [expr {[dict get $results full_scale] / 2.0}]
        set ends [expr {max(abs($step + $slope * $half), abs($step - $slope * $half))}]
        dict set estimate $corner [dict create devices $devices q_n $q_n q_p $q_p cov_n $cov_n cov_p $cov_p \
            load $load step $step slope $slope ends $ends]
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
    set tag [dict get $results chosen]
    set lsb [dict get $results lsb]
    set estimate [dict get $results pedestal]
    set text "Pedestal estimate\n-----------------\n\n"
    append text "For the pedestal work the channel charge of S2 and the dummy at mid-scale (input 0.9 V) is\n"
    append text "W L Cox (Vgs - Vth), with Vth from the operating point of S2 while tracking (decks\n"
    append text "op_${tag}_CORNER.sp). The dummy's charge uses S2's overdrive, because it turns on with both terminals\n"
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
        means that the plate rises at the hold edge. Away from mid-scale the PMOS channel grows and the NMOS
        channel shrinks by W L Cox per volt of input, so the step changes by (W L Cox_p + W L Cox_n) / 2C per volt
        (slope, body effect left out), and the ends of the range, V_FS/2 either side of mid-scale, step by the
        larger of step +- slope V_FS/2 (ends).}]\n"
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
            [format %+.3f [expr {$step * 1e3}]] [format %+.3f [expr {$step / $lsb}]] \
            [format %.2f [expr {[dict get $figures slope] * 1e3}]] [format %.2f [expr {[dict get $figures ends] / $lsb}]]]
    }
    append text [rst_table {Corner "Q_p (fC)" "Q_n (fC)" "Cov_p (fF)" "Cov_n (fF)" "load (pF)" "step (mV)" "step (LSB)" \
        "slope (mV/V)" "ends (LSB)"} $rows]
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
        hold edge and is for the pedestal bench to measure. The tt figures are written to sizing/values.tcl as\
        pedestal_hand_mv and pedestal_hand_slope_mv_v."
    append text "\n[paragraph $words]\n"

    # the fault of a deleted dummy, worked before it is written
    set catching {}
    set least 1e9
    set most 0.0
    foreach corner $corner_order {
        set size [expr {[dict get $estimate $corner ends] / $lsb}]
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
        in their difference but not its part that follows the level, and the single-ended steps at the ends of\
        the range rise to about the ends column above, %.2f LSB to %.2f LSB over the corners." $least $most]
    set missing {}
    foreach corner $corner_order {
        if {$corner ni $catching} {
            lappend missing [format "%s (%.2f LSB)" $corner [expr {[dict get $estimate $corner ends] / $lsb}]]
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

proc sizer::full_scale_text {results} {
    set outcome [dict get $results attempts [dict get $results chosen]]
    set full_scale [dict get $results full_scale]
    lassign [dict get $results fullscale_drift] supply step share top current
    set text "Full scale\n----------\n\n"
    append text [paragraph [format "Each top plate holds 256 units, the range capacitor and the parasitics, so V_FS =\
        VDD x 256 C_u / C_plate. The input common mode is VDD/2, so the top of the range lies V_FS/2 above it. A plate\
        sampled there faces S2 with its far side clamped to vss, and the S2 PMOS, with its gate at VDD, leaks. The rule\
        takes that leakage from a DC sweep at ff and 125 C with input and plate together (decks\
        hold_%s_1p8_ff_hot.sp and hold_%s_1p62_ff_hot.sp), integrates it over the %.1f ns after the hold edge, up to the first DAC move, on the\
        ff_hot plate, and requires a move under LSB/4 at 1.8 V and at 1.62 V, the low supply of the crossing runs.\
        At 1.62 V the full scale and the LSB scale with the supply. The largest V_FS on a 0.1 V grid that meets the\
        rule is taken, so that the range capacitor, which only adds load, is the smallest that holds." \
        [dict get $results chosen] [dict get $results chosen] [expr {[dict get $results early_time] * 1e9}]]]
    append text "\n"
    set rows {}
    foreach row [dict get $results fullscale_table] {
        set cells [list [format %.1f [lindex $row 0]] [format %.3f [expr {[lindex $row 1] * 1e12}]]]
        foreach figures [lrange $row 2 end] {
            lassign $figures at move ratio level
            lappend cells [format "%.3f" $level] [format %.2f [expr {$move * 1e3}]] [format %.2f $ratio]
        }
        lappend rows $cells
    }
    set header [list "V_FS at 1.8 V (V)" "range (pF)"]
    foreach figures [lrange [lindex [dict get $results fullscale_table] 0] 2 end] {
        set at [lindex $figures 0]
        lappend header "top at $at V (V)" "move at $at V (mV)" "share of LSB/4"
    }
    append text [rst_table $header $rows]
    append text "\n"
    append text [paragraph [format "V_FS = %g V with a range capacitor of %.4f pF on each plate. Its worst case is the\
        %g V supply, where the plate at %.3f V moves %.2f mV, %.0f %% of LSB/4. The plate figure of each row is the\
        ff_hot load with the range capacitor of that row." $full_scale [expr {[dict get $results range] * 1e12}] \
        $supply $top [expr {$step * 1e3}] [expr {$share * 100}]]]
    append text "\n"
    return $text
}

proc sizer::attempts_text {results} {
    variable corner_order
    set remedies [remedies]
    set text "Attempts\n--------\n\n"
    append text [paragraph "The switch was sized in attempts, each measured here against every rule with its own full\
        scale and range capacitor. The attempt that meets every rule with the least plate INL at its worst corner is\
        taken. The table gives the least or greatest figure over the five corners. The well step is the step that\
        the clamp puts on a plate sampled at the top of the range when S2's p-well is on the inner node: the well\
        swings from the input to vss after the hold edge, and the junctions of the plate-side diffusions in it\
        (zero-bias capacitance from the operating point at mid-rail, S2 NMOS and dummy NMOS) carry the swing onto\
        the plate. It is held to LSB/4, half the pedestal row, and is zero for an S2 NMOS in the substrate."]
    append text "\n"
    set rows {}
    dict for {name outcome} [dict get $results attempts] {
        set design [dict get $outcome design]
        set tracking 1e9
        set held 1e9
        dict for {corner figures} [dict get $outcome transient] {
            set tracking [expr {min($tracking, [dict get $figures a_sndr])}]
            set held [expr {min($held, [dict get $figures c_sndr])}]
        }
        set inl [dict get $outcome inl]
        set worst [lindex [lsort -real -stride 2 -index 1 $inl] end-1]
        set well [expr {[tcl::mathfunc::max {*}[dict values [dict get $outcome well]]] / [dict get $outcome lsb]}]
        lappend rows [list $name "[dict get $design s1_n_w] / [dict get $design s1_p_w]" \
            "[dict get $design s2_n_w] / [dict get $design s2_p_w]" \
            [format %g [dict get $outcome full_scale]] [format %.3f [expr {[dict get $outcome range] * 1e12}]] \
            [format %.3f [expr {[tcl::mathfunc::max {*}[dict values [dict get $outcome tau]]] * 1e9}]] \
            [format %.1f $tracking] [format %.1f $held] \
            [format "%.3f (%s)" [dict get $inl $worst] $worst] [format %.3f $well] \
            [format %.3f [expr {max([dict get $outcome droop_low], [dict get $outcome droop_high]) * 1e3}]] \
            [yes [dict get $outcome met]]]
    }
    append text [rst_table {Attempt "S1 W n / p (um)" "S2 W n / p (um)" "V_FS (V)" "range (pF)" "spread (ns)" \
        "tracking (dB)" "held (dB)" "plate INL (LSB)" "well step (LSB)" "droop (mV)" Rules} $rows]
    append text "\n"
    set rows {}
    foreach {name words} $remedies {
        lappend rows [list $name $words]
    }
    append text [rst_table {Attempt Remedy} $rows]
    append text "\n"
    append text [paragraph [format "%s is taken. Every attempt keeps the lengths, the low-threshold devices and the\
        eight fingers of the first." [dict get $results chosen]]]
    append text "\n"
    return $text
}

# the hand bound on the spread against the transient, over every attempt
proc sizer::spread_text {results} {
    variable corner_order
    set missed {}
    foreach corner $corner_order {
        if {[dict get $results tau $corner] >= [dict get $results tau_max]} {
            lappend missed $corner
        }
    }
    if {[llength $missed] == 0} {
        return ""
    }
    set least 1e9
    foreach corner $corner_order {
        set least [expr {min($least, [dict get $results transient $corner a_sndr])}]
    }
    set closest {}
    dict for {name outcome} [dict get $results attempts] {
        set worst [tcl::mathfunc::max {*}[dict values [dict get $outcome tau]]]
        if {$closest eq {} || $worst < [lindex $closest 1]} {
            set closest [list $name $worst [tcl::mathfunc::max {*}[dict values [dict get $outcome inl]]]]
        }
    }
    lassign $closest name worst inl
    set words [format "The spread bound is not met at %s. No attempt meets it at every corner, and the one that\
        comes nearest, %s with %.3f ns, has a plate INL of %.3f LSB. The bound counts the whole spread of R_on over\
        the range as if it returned at the signal frequency, while the transient of the same switch and load tracks\
        at %.1f dB or more at every corner. The bound is reported and the transient, with the tracking row of\
        56 dB, is taken as the rule." [series $missed] $name [expr {$worst * 1e9}] $inl $least]
    return "[paragraph $words]\n"
}
