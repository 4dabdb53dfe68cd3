set here [file dirname [file normalize [info script]]]
foreach part {kit rules spice steps report} {
    source [file join $here $part.tcl]
}

namespace eval sizer {
    variable root [file dirname $here]
}

proc sizer::options {arguments} {
    variable root
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set options [dict create -pdk $pdk -kit sky130A -out "" -run ""]
    if {[llength $arguments] % 2} {
        error "usage: tclsh sizing/size.tcl ?-pdk PATH? ?-kit NAME? ?-out DIR? ?-run DIR?"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key, expected one of [join [dict keys $options] {, }]"
        }
        dict set options $key $value
    }
    if {[dict get $options -pdk] eq ""} {
        error "no kit: set PDK_ROOT or give -pdk PATH"
    }
    set out [dict get $options -out]
    if {$out eq ""} {
        dict set options values [file join $root sizing values.tcl]
        dict set options doc [file join $root doc sizing.rst]
        set run [file join $root build sizing]
    } else {
        dict set options values [file join $out values.tcl]
        dict set options doc [file join $out sizing.rst]
        set run [file join $out run]
    }
    if {[dict get $options -run] ne ""} {
        set run [dict get $options -run]
    }
    dict set options run [file normalize $run]
    return $options
}

proc sizer::main {arguments} {
    variable corner_order
    variable full_scale
    set options [options $arguments]
    set folder [dict get $options run]
    set kitinfo [read_kit [dict get $options -pdk] [dict get $options -kit]]
    set corners [corners]
    prepare_folder $folder $kitinfo $corners

    # converter figures
    set lsb [lsb]
    set results [dict create lsb $lsb full_scale $full_scale kit [dict get $options -kit]]
    set largest_step [expr {2 * $full_scale}]
    set track 125e-9
    set hold 320e-9
    set early 20.8e-9
    set frequency [expr {15.0 / 32 * 2e6}]
    set amplitude [amplitude -1.0]
    set edge 0.375e-9

    # kT/C
    dict set results ktc_min [ktc_min_capacitance 125 $lsb]

    # unit capacitor
    set scale [dict get $kitinfo dw_scale]
    set mismatch [dict get $kitinfo mm_cmim]
    set factor [dnl_sigma_factor 7]
    set dws {}
    foreach passive {nom high low} {
        lappend dws [expr {[dict get $kitinfo dw_$passive] * $scale}]
    }
    set unit [pick_unit [dict get $kitinfo capm_width] 0.05 $mismatch $dws $factor]
    dict set results unit $unit
    dict set results dnl_factor $factor
    foreach passive {nom high low} dw $dws {
        set density [expr {[dict get $kitinfo ca_$passive] * 1e12}]
        set unit_cap [expr {[mim_capacitance $unit $unit $density $dw] * 1e-12}]
        dict set results cap $passive [dict create density $density dw $dw unit $unit_cap \
            array [expr {256 * $unit_cap}] sigma [mim_sigma $unit $unit $mismatch $dw]]
        set smaller [expr {$unit - 0.05}]
        dict set results cap $passive smaller_sigma [mim_sigma $smaller $smaller $mismatch $dw]
    }
    dict set results kit_figures [dict create mismatch $mismatch capm_width [dict get $kitinfo capm_width] \
        capm_space [dict get $kitinfo capm_space]]
    dict set results coupling_max [expr {0.05 * [dict get $results cap nom unit]}]

    # loads: array, 5 % wiring, comparator input
    set wiring 0.05
    set comparator 20e-15
    set loads [dict create]
    foreach corner $corner_order {
        set array [dict get $results cap [passive $corners $corner] array]
        dict set loads $corner [expr {$array * (1 + $wiring) + $comparator}]
    }
    dict set results loads $loads
    dict set results wiring $wiring
    dict set results comparator $comparator

    # rule limits
    set rc_max [settling_rc_max $largest_step $track $lsb]
    set tau_max [spread_tau_max $lsb $frequency $amplitude]
    dict set results rc_max $rc_max
    dict set results tau_max $tau_max
    dict set results amplitude $amplitude
    dict set results frequency $frequency

    # unit devices
    set conductance [run_conductance $folder $corners]
    set leakage [run_leakage $folder $corners ff_hot]
    dict set results leakage $leakage
    dict set results reasons [device_reasons $conductance $leakage]

    # first estimate, then with the device capacitance of that estimate
    set design [dict create n_dev nfet_01v8_lvt p_dev pfet_01v8_lvt \
        s1_n_l 0.15 s1_p_l 0.35 s2_n_l 0.15 s2_p_l 0.35 dummy 1 \
        clamp_dev nfet_01v8 clamp_w 0.42 clamp_l 0.15]
    set ratio 2.0
    set target [expr {0.8 * $tau_max}]
    set droop_target [expr {0.5 * $lsb / 4}]
    set device_caps [dict create]
    foreach corner $corner_order {
        dict set device_caps $corner 0.0
    }
    set low_array [dict get $results cap low array]
    for {set pass 0} {$pass < 2} {incr pass} {
        # shortest S2 NMOS whose own off-leakage keeps the droop under half the limit
        foreach {length unit_name} {0.15 nlvt15 0.25 nlvt25 0.30 nlvt30} {
            set units [list nlvt15 plvt35 $unit_name plvt35]
            set found [search_switch $conductance $loads $device_caps $units $length 0.35 $target $ratio]
            set leak [at $leakage leak_$unit_name 0.9]
            if {[droop [expr {$leak * [dict get $found s2_n_w]}] $hold $low_array] <= $droop_target} {
                break
            }
        }
        dict set design s2_n_l $length
        set design [dict merge $design [dict filter $found key s1_* s2_*]]
        dict set design fingers [pick_fingers [list [dict get $design s1_p_w] [dict get $design s1_n_w]] \
            [expr {[dict get $design s2_n_w] / 2.0}]]
        set design [snap_design $design]
        foreach corner $corner_order {
            set op [run_op $folder $corners $corner $design 0.9 estimate]
            dict set device_caps $corner [expr {[device_capacitance $op $design]
                / ([dict get $design s2_n_w] + [dict get $design s2_p_w])}]
        }
    }
    dict set results search [dict create ratio $ratio target $target pn [dict get $found ratio] \
        estimate [dict get $found tau] droop_target $droop_target]

    # clamp: inner node within 0.1 V of vss with the input at 1.8 V
    set clamp_conductance [at [dict get $conductance ff_hot] g_nstd15 0.0]
    for {set pass 0} {$pass < 8} {incr pass} {
        set hold_table [run_hold $folder $corners ff_hot $design]
        set inner [lindex [dict get $hold_table midhigh] 0]
        if {$inner <= 0.1} {
            break
        }
        set leak_in [lindex [dict get $hold_table iprobe] 0]
        set wider [snap_up [expr {$leak_in / ((0.1 - $inner / 10.0) * $clamp_conductance)}] 0.01]
        dict set design clamp_w [expr {max($wider, [dict get $design clamp_w] * 1.25)}]
        dict set design clamp_w [snap_up [dict get $design clamp_w] 0.01]
    }

    # verification, widened while the simulated spread misses the margin
    for {set pass 0} {$pass < 6} {incr pass} {
        set ron [run_ron $folder $corners $design final]
        set checks [dict create]
        set capacitance [dict create]
        set final_ops [dict create]
        foreach corner $corner_order {
            set op [run_op $folder $corners $corner $design 0.9 final 1]
            dict set final_ops $corner $op
            set parts [capacitance_parts $op $design]
            set total [expr {[dict get $loads $corner] + [device_capacitance $op $design]}]
            dict set capacitance $corner [dict merge $parts [dict create total $total devices [device_capacitance $op $design]]]
            lassign [dict get $ron $corner max] where high
            lassign [dict get $ron $corner min] where_low low
            dict set checks $corner [expr {$total * ($high - $low)}]
        }
        set worst [tcl::mathfunc::max {*}[dict values $checks]]
        if {$worst <= 0.9 * $tau_max} {
            break
        }
        foreach key {s1_n_w s1_p_w s2_n_w s2_p_w} {
            dict set design $key [expr {[dict get $design $key] * 1.1}]
        }
        set design [snap_design $design]
    }
    dict set results design $design
    dict set results ron $ron
    dict set results capacitance $capacitance
    dict set results tau $checks

    # hold at ff_hot with the final sizes
    set hold_table [run_hold $folder $corners ff_hot $design]
    dict set results hold $hold_table
    dict set results hold_time $hold
    dict set results early_time $early

    # tracking transient
    set transient [run_track $folder $corners $design $loads final $corner_order $edge $amplitude $frequency $early]
    dict set results transient $transient
    dict set results together [run_track $folder $corners $design $loads together $corner_order \
        $edge $amplitude $frequency $early 0]
    dict set results edge $edge

    # longer S2 PMOS against the early window
    set study [dict create 0.35 [dict create design $design transient $transient]]
    foreach {length unit_name} {0.5 plvt50 0.7 plvt70 1.0 plvt100} {
        set units [list nlvt15 plvt35 nlvt[expr {int(round([dict get $design s2_n_l] * 100))}] $unit_name]
        set other [search_switch $conductance $loads $device_caps $units [dict get $design s2_n_l] $length $target $ratio]
        set alternative [dict merge $design [dict filter $other key s1_* s2_*]]
        dict set alternative s2_p_l $length
        set alternative [snap_design $alternative]
        set run [run_track $folder $corners $alternative $loads [string map {. p} L$length] $corner_order \
            $edge $amplitude $frequency $early]
        dict set study $length [dict create design $alternative transient $run]
    }
    dict set results study $study

    # square law at the worst point
    set maxima [dict create]
    dict for {corner figures} $ron {
        dict set maxima $corner [lindex [dict get $figures max] 1]
    }
    set worst_corner [worst_corner $maxima]
    set worst_input [lindex [dict get $ron $worst_corner max] 0]
    set op [run_op $folder $corners $worst_corner $design $worst_input worst 1]
    dict set results square_law [dict merge [square_law_check $op $design [celsius $corners $worst_corner]] \
        [dict create corner $worst_corner input $worst_input]]

    # gate drive
    set cells {inv_1 inv_2 inv_4 inv_6 inv_8 inv_12 inv_16}
    set edges [run_clock $folder $corners ss_hot $kitinfo $design $cells]
    set chosen [lindex $cells end]
    foreach cell $cells {
        if {[dict get $edges $cell] <= 0.8 * $edge} {
            set chosen $cell
            break
        }
    }
    dict set results clock [dict create edges $edges chosen $chosen]

    # matched S2 gate lines
    set finals {}
    foreach final_b {inv_12 inv_16} {
        foreach final_d {inv_4 inv_6 inv_8} {
            lappend finals [list $final_b $final_d]
        }
    }
    set skews [run_drivers $folder $corners $kitinfo $design inv_2 inv_1 $finals]
    lassign [matched_drivers $skews] pair worst
    dict set results drivers [dict create pre_b inv_2 pre_d inv_1 skews $skews chosen $pair worst $worst]

    # charge at mid-scale for the pedestal estimate
    dict set results pedestal_ops $final_ops

    dict set results options $options
    write_file [file join $folder results.dict] $results
    set verdicts [write_outputs $results]
    return $verdicts
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizer::main $argv} outcome]} {
        puts stderr "size.tcl: $outcome"
        exit 1
    }
    foreach line $outcome {
        puts $line
    }
}
