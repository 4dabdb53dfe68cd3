set here [file dirname [file normalize [info script]]]
foreach part {kit rules spice steps attempts comparator extracted report} {
    source [file join $here $part.tcl]
}

namespace eval sizer {
    variable root [file dirname $here]
}

proc sizer::options {arguments} {
    variable root
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set options [dict create -pdk $pdk -kit sky130A -out "" -run "" -extracted [file join $root sizing cdac_extracted.tcl]]
    if {[llength $arguments] % 2} {
        error "usage: tclsh sizing/size.tcl ?-pdk PATH? ?-kit NAME? ?-out DIR? ?-run DIR? ?-extracted FILE?"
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
    set results [dict create kit [dict get $options -kit]]
    dict set results extracted [read_extracted [dict get $options -extracted]]
    set track 125e-9
    set hold 320e-9
    set early 20.8e-9
    set frequency [expr {15.0 / 32 * 2e6}]
    set edge 0.375e-9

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

    # loads before the range capacitor: array, 5 % wiring, comparator input
    set wiring 0.05
    set comparator 20e-15
    set loads [dict create]
    foreach corner $corner_order {
        set array [dict get $results cap [passive $corners $corner] array]
        dict set loads $corner [expr {$array * (1 + $wiring) + $comparator}]
    }
    dict set results wiring $wiring
    dict set results comparator $comparator
    dict set results frequency $frequency

    # unit devices
    set conductance [run_conductance $folder $corners]
    set leakage [run_leakage $folder $corners ff_hot]
    dict set results leakage $leakage
    dict set results reasons [device_reasons $conductance $leakage]

    # attempts, each sized and measured against every rule
    set outcomes [dict create]
    foreach {name design} [attempts] {
        dict set outcomes $name [measure_attempt $folder $corners $results $conductance $loads $name $design \
            $early $hold $edge $frequency]
    }
    dict set results attempts $outcomes
    write_file [file join $folder attempts.dict] $outcomes
    set picked [choose_attempt $outcomes]
    dict set results chosen $picked
    set outcome [dict get $outcomes $picked]
    set design [dict get $outcome design]
    set full_scale [dict get $outcome full_scale]
    set lsb [lsb]
    set amplitude [amplitude -1.0]
    set largest_step [expr {2 * $full_scale}]
    foreach key {design full_scale range loads ron capacitance tau transient hold tau_max fullscale_sweeps fullscale_drift
            fullscale_table droop_low droop_high inl inner plate} {
        dict set results $key [dict get $outcome $key]
    }
    dict set results lsb $lsb
    dict set results amplitude $amplitude
    dict set results ktc_min [ktc_min_capacitance 125 $lsb]
    dict set results rc_max [settling_rc_max $largest_step $track $lsb]
    dict set results hold_time $hold
    dict set results early_time $early
    dict set results edge $edge
    dict set results together [run_track $folder $corners $design [dict get $outcome loads] together $corner_order \
        $edge $amplitude $frequency $early 0]
    set ron [dict get $outcome ron]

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
    dict set results pedestal_ops [dict get $outcome ops]

    # comparator
    dict set results comparator_sizing [size_comparator $folder $corners $kitinfo $lsb $comparator]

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
