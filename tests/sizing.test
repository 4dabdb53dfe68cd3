package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {kit rules spice steps attempts comparator extracted report} {
    source [file join $root sizing $part.tcl]
}
set script [file join $root sizing size.tcl]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/nonexistent"}]
set scratch [file join $root build tests sizing]
file delete -force $scratch
file mkdir $scratch

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

proc doc_text {} {
    set path [file join $::root doc sizing.rst]
    if {![file exists $path]} {
        error "doc/sizing.rst is missing; run tclsh sizing/size.tcl"
    }
    return [sizer::read_text $path]
}

# the kit files the sizing reads, copied so that they can be damaged
proc copy_kit {name} {
    set target [file join $::scratch $name sky130A]
    set source [file join $::pdk sky130A]
    foreach folder {libs.tech/combined/continuous libs.tech/magic libs.ref/sky130_fd_sc_hd/spice} {
        file mkdir [file join $target $folder]
    }
    file copy [file join $source libs.tech combined sky130.lib.spice] [file join $target libs.tech combined]
    foreach path [glob [file join $source libs.tech combined continuous *.spice]] {
        file copy $path [file join $target libs.tech combined continuous]
    }
    file copy [file join $source libs.tech magic sky130A.tech] [file join $target libs.tech magic]
    file copy [file join $source libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] \
        [file join $target libs.ref sky130_fd_sc_hd spice]
    return [file dirname $target]
}

proc damage {path from to} {
    set text [sizer::read_text $path]
    if {[string first $from $text] < 0} {
        error "damage: $from not in $path"
    }
    sizer::write_file $path [string map [list $from $to] $text]
}

# runs the entry point and returns its exit status and output
proc run_sizing {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [list [lindex $code 2] $output]
        }
        return [list 1 $output]
    }
    return [list 0 $output]
}

proc values_array {} {
    source [file join $::root sizing values.tcl]
    return [array get sizing]
}

# the rows of the rst table whose header starts with `first`
proc doc_table {first} {
    set lines [split [doc_text] \n]
    set start -1
    foreach line $lines {
        incr start
        if {[string first $first $line] == 0} {
            break
        }
    }
    if {[string first $first [lindex $lines $start]] != 0} {
        error "no table headed $first in doc/sizing.rst"
    }
    set rows {}
    foreach line [lrange $lines [expr {$start + 2}] end] {
        if {[string match =* $line]} {
            break
        }
        lappend rows [regexp -all -inline {\S+} $line]
    }
    return $rows
}

# full scale
test scale-lsb {the LSB and the -1 dBFS amplitude follow the one full-scale value} -body {
    set sizer::full_scale 1.3
    list [expr {[sizer::lsb] == 2 * $sizer::full_scale / 256}] \
        [expr {[sizer::amplitude -1] == $sizer::full_scale / 2.0 * pow(10, -1 / 20.0)}] \
        [near [sizer::lsb] 10.15625e-3 1e-9]
} -result {1 1 1}

test scale-values {sizing/values.tcl holds vfs, lsb_mv = 2 vfs / 256 in mV and the range capacitor} -body {
    array set sizing [values_array]
    list [info exists sizing(vfs)] [info exists sizing(lsb_mv)] \
        [near $sizing(lsb_mv) [expr {2 * $sizing(vfs) / 256 * 1e3}] 1e-4] [expr {$sizing(c_range_pf) > 0}]
} -result {1 1 1 1}

test scale-doc {the full scale of doc/sizing.rst is that of sizing/values.tcl} -body {
    array set sizing [values_array]
    expr {[string first [format "V_FS = %g V with a range capacitor of %.4f pF" $sizing(vfs) $sizing(c_range_pf)] [doc_text]] >= 0}
} -result 1

test range-hand {256 units of 1 pF with 0.2 pF of others at 1.2 V of 1.8 V need 0.3 pF} -body {
    near [sizer::range_capacitance 1.2 1.8 1e-12 0.2e-12] 0.3e-12 1e-9
} -result 1

test range-negative {a full scale that needs a negative range capacitor fails} -body {
    sizer::range_capacitance 1.6 1.8 1e-12 0.2e-12
} -returnCodes error -match glob -result {a full scale of 1.6 V needs a negative range capacitor*}

# full-scale rule: a plate of 1 pF over 20 ns, currents in nA by level
proc plate_of {capacitance} {
    return [list apply [list {capacitance scale} {return $capacitance}] $capacitance]
}

proc sweeps {high low} {
    return [dict create 1.8 [list {0.9 1.8} [list 0.0 $high]] 1.62 [list {0.81 1.62} [list 0.0 $low]]]
}

test fullscale-limit {a move just past LSB/4 at the top of the range fails the grid point, just under passes} -body {
    # at V_FS 1.2 the top is 1.5 V, 2/3 of the way up, and LSB/4 is 2.34375 mV on 1 pF over 20 ns
    set limit [expr {2.34375e-3 * 1e-12 / 20e-9 * 1.5}]
    set over [sizer::full_scale_drift [sweeps [expr {$limit * 1.002}] 0.0] 1.2 1.8 [plate_of 1e-12] 20e-9]
    set under [sizer::full_scale_drift [sweeps [expr {$limit * 0.998}] 0.0] 1.2 1.8 [plate_of 1e-12] 20e-9]
    list [lindex $over 0] [expr {[lindex $over 2] > 1}] [expr {[lindex $under 2] < 1}] [near [lindex $over 3] 1.5 1e-9]
} -result {1.8 1 1 1}

test fullscale-supplies {the worse supply is picked whichever order the sweeps come in} -body {
    set first [sizer::full_scale_drift [sweeps 100e-9 300e-9] 1.2 1.8 [plate_of 1e-12] 20e-9]
    set reversed [dict create 1.62 [list {0.81 1.62} {0.0 100e-9}] 1.8 [list {0.9 1.8} {0.0 300e-9}]]
    set second [sizer::full_scale_drift $reversed 1.2 1.8 [plate_of 1e-12] 20e-9]
    list [lindex $first 0] [lindex $second 0]
} -result {1.62 1.8}

test fullscale-pick {the largest full scale on the grid within LSB/4 at both supplies is picked} -body {
    # the current rises steeply towards the rail, so a larger full scale moves the plate further
    set sweep [dict create 1.8 [list {0.9 1.4 1.5 1.6 1.8} {0 1e-9 5e-9 500e-9 5e-6}] \
        1.62 [list {0.81 1.26 1.35 1.44 1.62} {0 1e-9 5e-9 500e-9 5e-6}]]
    list [sizer::pick_full_scale $sweep {1.0 1.2 1.4} 1.8 [plate_of 1e-12] 20e-9] \
        [sizer::pick_full_scale $sweep {1.4 1.2 1.0} 1.8 [plate_of 1e-12] 20e-9]
} -result {1.2 1.2}

test fullscale-none {no grid point within LSB/4 is an error} -body {
    sizer::pick_full_scale [sweeps 1e-6 1e-6] {1.0 1.2} 1.8 [plate_of 1e-12] 20e-9
} -returnCodes error -match glob -result {no full scale on the grid 1.0, 1.2 V*}

test fullscale-outside {a range top outside the sweep is an error} -body {
    sizer::full_scale_drift [dict create 1.8 [list {0.9 1.2} {0 1e-9}]] 1.2 1.8 [plate_of 1e-12] 20e-9
} -returnCodes error -match glob -result {full_scale_drift: top of range 1.500 V lies outside the sweep*}

test fullscale-garbled {a sweep whose currents do not match its levels is an error} -body {
    sizer::full_scale_drift [dict create 1.8 [list {0.9 1.8} {0}]] 1.2 1.8 [plate_of 1e-12] 20e-9
} -returnCodes error -match glob -result {interpolate: 2 positions for 1 values}

# plate linearity
proc levels {} {
    set result {}
    for {set index 0} {$index <= 36} {incr index} {
        lappend result [expr {$index * 0.05}]
    }
    return $result
}

test plate-constant {a constant capacitance gives no INL} -body {
    set caps [lmap level [levels] {expr {1e-12}}]
    expr {[sizer::plate_inl [levels] $caps 0.9 1.2] < 1e-3}
} -result 1

test plate-step {a 6 % capacitance step at 0.45 V over a rail-to-rail range gives about 0.9 LSB} -body {
    # the issue's estimate of 1.05 LSB is for a step edge; the AC points here ramp it over 50 mV
    set caps [lmap level [levels] {expr {$level < 0.45 ? 1.06e-12 : 1e-12}}]
    set inl [sizer::plate_inl [levels] $caps 0.9 1.8]
    list [expr {$inl > 0.8}] [expr {$inl < 1.1}]
} -result {1 1}

test plate-garbled {a capacitance that is no number fails} -body {
    sizer::plate_inl {0 0.9 1.8} {1e-12 x 1e-12} 0.9 1.2
} -returnCodes error -match glob -result {plate_inl: capacitance 'x' is not positive}

test plate-missing {a sweep with a point missing fails} -body {
    sizer::plate_inl {0 0.9 1.8} {1e-12 1e-12} 0.9 1.2
} -returnCodes error -result {plate_inl: 3 levels for 2 capacitances}

test plate-outside {a range outside the sweep fails} -body {
    sizer::plate_inl {0.5 0.9 1.3} {1e-12 1e-12 1e-12} 0.9 1.2
} -returnCodes error -result {plate_inl: the range lies outside the sweep}

test range-extremes {the greatest and least within the range, in either order of the sweep} -body {
    list [sizer::range_extremes {0.1 0.3 0.9 1.5 1.7} {900 300 500 200 5} 0.3 1.5] \
        [sizer::range_extremes {1.7 1.5 0.9 0.3 0.1} {5 200 500 300 900} 0.3 1.5]
} -result {{{0.9 500} {1.5 200}} {{0.9 500} {1.5 200}}}

test range-extremes-few {fewer than two points within the range is an error} -body {
    sizer::range_extremes {0.1 0.9 1.7} {1 2 3} 0.3 0.5
} -returnCodes error -match glob -result {range_extremes: fewer than two points*}

# choice of attempt
proc outcome {met worst} {
    dict create met $met inl [dict create tt 0.01 ff_cold $worst] \
        checks [list [list "plate INL tt" 1] [list "plate INL ff_cold" $met]]
}

test attempt-least {the met attempt with the least worst plate INL is chosen, in either order} -body {
    list [sizer::choose_attempt [dict create one [outcome 1 0.2] two [outcome 1 0.1] three [outcome 0 0.05]]] \
        [sizer::choose_attempt [dict create two [outcome 1 0.1] one [outcome 1 0.2] three [outcome 0 0.05]]]
} -result {two two}

test attempt-none {no attempt that meets every rule is an error} -body {
    sizer::choose_attempt [dict create one [outcome 0 0.1] two [outcome 0 0.2]]
} -returnCodes error -result {no attempt meets every sizing rule: one (plate INL ff_cold); two (plate INL ff_cold)}

test attempt-doc {doc/sizing.rst records every attempt with its verdict} -body {
    set rows [doc_table "Attempt   S1 W"]
    lmap row $rows {lindex $row 0}
} -result {attempt1 attempt2 attempt3 attempt4 attempt5 attempt6 attempt7 attempt8}

test scale-loads {sizing/values.tcl holds the wiring share and the comparator allowance} -body {
    array set sizing [values_array]
    list [string is double -strict $sizing(c_wiring_share)] [string is double -strict $sizing(c_comparator_ff)] \
        [expr {$sizing(c_wiring_share) > 0 && $sizing(c_wiring_share) < 1}] [expr {$sizing(c_comparator_ff) > 0}]
} -result {1 1 1 1}

# generated document
test doc-early {doc/sizing.rst names the first DAC move at 20.8 ns and never 62.5 ns} -body {
    set text [regsub -all {\s+} [doc_text] " "]
    list [expr {[string first "20.8 ns after the hold edge" $text] >= 0}] [expr {[string first "held 20.8 ns" $text] >= 0}] \
        [expr {[string first 62.5 $text] >= 0}]
} -result {1 1 0}

test doc-no-time {doc/sizing.rst holds no run time} -body {
    regexp -nocase {wall time|cpu time|[0-9] s of|took [0-9]} [doc_text]
} -result 0

test doc-paragraph {a paragraph is wrapped at the width and keeps its words} -body {
    set text [sizer::paragraph "one two three four five six seven" 10]
    list [split [string trimright $text \n] \n] [regexp -all -inline {\S+} $text]
} -result {{{one two} {three four} {five six} seven} {one two three four five six seven}}

# pedestal estimate
test pedestal-corners {the pedestal table of doc/sizing.rst has the five corners} -body {
    lmap row [doc_table "Corner   Q_p (fC)"] {lindex $row 0}
} -result {tt ss_cold ss_hot ff_cold ff_hot}

test pedestal-values {sizing(pedestal_hand_mv) and the slope are the tt figures of the table, with their signs; the LSB column within its rounding} -body {
    array set sizing [values_array]
    set tt [lsearch -index 0 -inline [doc_table "Corner   Q_p (fC)"] tt]
    set step [lindex $tt 6]
    list [info exists sizing(pedestal_hand_mv)] [expr {$sizing(pedestal_hand_mv) * $step > 0}] \
        [near $sizing(pedestal_hand_mv) $step 0.001] [expr {abs([lindex $tt 7] - $step / $sizing(lsb_mv)) <= 0.0005}] \
        [near $sizing(pedestal_hand_slope_mv_v) [lindex $tt 8] 0.001]
} -result {1 1 1 1 1}

test pedestal-ends {the ends column is the larger of step +- slope V_FS/2, in LSB, within its rounding} -body {
    array set sizing [values_array]
    lmap row [doc_table "Corner   Q_p (fC)"] {
        lassign [lrange $row 6 9] step - slope ends
        set half [expr {$slope * $sizing(vfs) / 2.0}]
        expr {abs($ends - max(abs($step + $half), abs($step - $half)) / $sizing(lsb_mv)) <= 0.006}
    }
} -result {1 1 1 1 1}

test pedestal-dummy {doc/sizing.rst works out the deleted dummy against the 0.5 LSB row} -body {
    set text [doc_text]
    list [expr {[string first "Dummy deleted" $text] >= 0}] [expr {[string first "0.5 LSB" $text] >= 0}]
} -result {1 1}

# kT/C
test ktc-hand {kT/C bound at V_FS 1.3 V against the hand figure of doc/sizing.rst (1.28 fF)} -body {
    set sizer::full_scale 1.3
    near [sizer::ktc_min_capacitance 125 [sizer::lsb]] 1.28e-15 0.02
} -result 1

test ktc-doc {doc/sizing.rst states the hand figure} -body {
    expr {[string first "1.28 fF" [doc_text]] >= 0}
} -result 1

test ktc-limit {a capacitance just under the bound fails, just over passes} -body {
    set minimum [sizer::ktc_min_capacitance 125 [sizer::lsb]]
    list [sizer::ktc_ok [expr {$minimum * 0.999}] $minimum] [sizer::ktc_ok [expr {$minimum * 1.001}] $minimum]
} -result {0 1}

# unit capacitor
test unit-factor {sigma_DNL over sigma_u at the stage-7 carry is sqrt(63.5)} -body {
    near [sizer::dnl_sigma_factor 7] 7.97 0.001
} -result 1

test unit-hand {a 1 um unit at the nominal kit figures: 2.6 fF and 0.41 %} -body {
    list [near [sizer::mim_capacitance 1 1 2.0e-3 0.15] 2.645e-3 0.01] [near [sizer::mim_sigma 1 1 4.7e-3 0.15] 0.0041 0.01]
} -result {1 1}

test unit-limit {3.5 sigma_DNL just over 0.1 LSB fails, just under passes} -body {
    set factor [sizer::dnl_sigma_factor 7]
    set edge [expr {0.1 / 3.5 / $factor}]
    list [sizer::dnl_ok [expr {$edge * 1.001}] $factor] [sizer::dnl_ok [expr {$edge * 0.999}] $factor]
} -result {0 1}

test unit-pick {the picked unit holds at every dw and the next smaller one does not} -body {
    set factor [sizer::dnl_sigma_factor 7]
    set width [sizer::pick_unit 1.0 0.05 4.7e-3 {0.15 0.245 0.055} $factor]
    set smaller [expr {$width - 0.05}]
    list $width [sizer::dnl_ok [sizer::mim_sigma $width $width 4.7e-3 0.055] $factor] \
        [sizer::dnl_ok [sizer::mim_sigma $smaller $smaller 4.7e-3 0.055] $factor]
} -result {1.3 1 0}

test unit-minimum {the unit never goes under capm.1} -body {
    sizer::pick_unit 1.0 0.05 1e-6 {0.15} [sizer::dnl_sigma_factor 7]
} -result 1.0

# settling
test settling-hand {settling bound against the hand figure of doc/sizing.rst (20.0 ns)} -body {
    near [sizer::settling_rc_max [expr {2 * $sizer::full_scale}] 125e-9 [sizer::lsb]] 20.0e-9 0.005
} -result 1

test settling-doc {doc/sizing.rst states the hand figure} -body {
    expr {[string first "20.0 ns" [doc_text]] >= 0}
} -result 1

test settling-limit {an RC just over 20 ns fails, just under passes} -body {
    set bound [sizer::settling_rc_max [expr {2 * $sizer::full_scale}] 125e-9 [sizer::lsb]]
    list [sizer::settling_ok 1000 [expr {$bound / 1000 * 1.002}] $bound] \
        [sizer::settling_ok 1000 [expr {$bound / 1000 * 0.998}] $bound]
} -result {0 1}

# tracking distortion
test spread-hand {the time-constant spread bound is about 0.372 ns at any full scale} -body {
    set bounds {}
    foreach scale {1.2 1.8} {
        set sizer::full_scale $scale
        lappend bounds [near [sizer::spread_tau_max [sizer::lsb] 937.5e3 [sizer::amplitude -1]] 0.372e-9 0.005]
    }
    set bounds
} -result {1 1}

test spread-doc {doc/sizing.rst states the hand figure} -body {
    expr {[string first "0.372 ns by hand" [doc_text]] >= 0}
} -result 1

test spread-limit {a spread just over the bound fails, just under passes} -body {
    set bound [sizer::spread_tau_max [sizer::lsb] 937.5e3 [sizer::amplitude -1]]
    set capacitance 1e-12
    list [sizer::spread_ok $capacitance [expr {200 + $bound / $capacitance * 1.001}] 200 $bound] \
        [sizer::spread_ok $capacitance [expr {200 + $bound / $capacitance * 0.999}] 200 $bound]
} -result {0 1}

test sndr-limit {55.9 dB fails and 56 dB passes} -body {
    list [sizer::sndr_ok 55.9] [sizer::sndr_ok 56.0]
} -result {0 1}

test sndr-pure {a pure coherent sine has no noise bins} -body {
    set record {}
    for {set index 0} {$index < 32} {incr index} {
        lappend record [expr {0.8 * sin(2 * acos(-1) * 15 * $index / 32.0 + 0.3) + 0.1}]
    }
    expr {[sizer::sndr $record 15] > 200}
} -result 1

test sndr-harmonic {a third harmonic at -50 dBc gives 50 dB} -body {
    set record {}
    set pi [expr {acos(-1)}]
    for {set index 0} {$index < 32} {incr index} {
        lappend record [expr {sin(2 * $pi * 15 * $index / 32.0) + pow(10, -2.5) * sin(2 * $pi * 45 * $index / 32.0 + 1)}]
    }
    near [sizer::sndr $record 15] 50.0 0.002
} -result 1

test sndr-bin {a bin outside the record is an error} -body {
    sizer::sndr {1 2 3 4 5 6 7 8} 4
} -returnCodes error -match glob -result {sndr: bin 4 does not fit 8 samples}

# hold droop
test droop-limit {a droop just over LSB/4 fails, just under passes} -body {
    set lsb [sizer::lsb]
    set capacitance 0.8e-12
    set current [expr {$lsb / 4 * $capacitance / 320e-9}]
    list [sizer::droop_ok [sizer::droop [expr {$current * 1.001}] 320e-9 $capacitance] $lsb] \
        [sizer::droop_ok [sizer::droop [expr {-$current * 1.001}] 320e-9 $capacitance] $lsb] \
        [sizer::droop_ok [sizer::droop [expr {$current * 0.999}] 320e-9 $capacitance] $lsb]
} -result {0 0 1}

# well step
test well-hand {5.37 fF of junction, a range top of 1.5 V and a 1.6 pF plate step 5.03 mV} -body {
    near [sizer::well_step 5.37e-15 1.5 1.6e-12] 5.034e-3 0.001
} -result 1

test well-limit {a well step just over LSB/4 fails, just under passes} -body {
    set lsb [sizer::lsb]
    list [sizer::well_ok [expr {$lsb / 4 * 1.001}] $lsb] [sizer::well_ok [expr {$lsb / 4 * 0.999}] $lsb]
} -result {0 1}

test well-junction {the plate-side junctions count only with the p-well on the inner node} -body {
    set op [dict create values [dict create s2n_capbd 2.5e-15 dn_capbd 1.25e-15 dn_capbs 1.5e-15] where op.log]
    list [sizer::well_junction $op {s2_n_body inner dummy 1}] [sizer::well_junction $op {s2_n_body inner dummy 0}] \
        [sizer::well_junction $op {s2_n_body vss dummy 1}]
} -result {5.25e-15 2.5e-15 0.0}

test well-missing {a missing junction value fails with the deck} -body {
    sizer::well_junction [dict create values [dict create s2n_capbd 2.5e-15] where op.log] {s2_n_body inner dummy 1}
} -returnCodes error -result {no value dn_capbd in op.log}

# worst points and corners
test greatest-first {peak first in the sweep} -body {
    sizer::greatest {0.0 0.1 0.2 0.3} {900 400 300 200}
} -result {0.0 900}

test greatest-last {peak last in the sweep} -body {
    sizer::greatest {0.0 0.1 0.2 0.3} {200 300 400 900}
} -result {0.3 900}

test least-both {least first and last} -body {
    list [sizer::least {0.0 0.1 0.2} {100 300 200}] [sizer::least {0.0 0.1 0.2} {300 200 100}]
} -result {{0.0 100} {0.2 100}}

test greatest-mismatch {positions and values of unequal length are an error} -body {
    sizer::greatest {0.0 0.1} {1 2 3}
} -returnCodes error -match glob -result {greatest: 2 positions for 3 values}

test corner-both {worst corner in either order} -body {
    list [sizer::worst_corner {ss_cold 570 ff_hot 280}] [sizer::worst_corner {ff_hot 280 ss_cold 570}]
} -result {ss_cold ss_cold}

test corner-empty {no corners is an error} -body {
    sizer::worst_corner {}
} -returnCodes error -result {worst_corner: no corners}

# cross-check tolerance
test agree-limit {a ratio of 2.1 fails in both orders, 1.9 passes} -body {
    list [sizer::agree_within 2.1 1 2] [sizer::agree_within 1 2.1 2] [sizer::agree_within 1.9 1 2] [sizer::agree_within 1 1.9 2]
} -result {0 0 1 1}

# kit
test kit-good {the installed kit reads, with its known MIM figures} -body {
    set kitinfo [sizer::read_kit $pdk sky130A]
    list [dict get $kitinfo capm_width] [dict get $kitinfo capm_space] [near [dict get $kitinfo ca_nom] 2e-15 0.001] \
        [near [dict get $kitinfo mm_cmim] 4.7e-3 0.001]
} -result {1.0 0.84 1 1}

test kit-nokit {the made-up kit nokit fails with its name} -body {
    run_sizing -pdk $pdk -kit nokit -out [file join $scratch nokit]
} -match glob -result {1 *unknown kit nokit*}

test kit-missing {a missing parameter file fails with its path} -body {
    set copy [copy_kit missing]
    file delete [file join $copy sky130A libs.tech combined continuous parameters_cap_high.spice]
    run_sizing -pdk $copy -kit sky130A -out [file join $scratch missing out]
} -match glob -result {1 *kit file missing: *continuous/parameters_cap_high.spice*}

test kit-garbled {a damaged capacitance density fails with its file} -body {
    set copy [copy_kit garbled]
    damage [file join $copy sky130A libs.tech combined continuous parameters_cap_low.spice] \
        "sw_cap_mim_ca = \{2e-15" "sw_cap_mim_ca = \{two"
    run_sizing -pdk $copy -kit sky130A -out [file join $scratch garbled out]
} -match glob -result {1 *cannot parse sw_cap_mim_ca in *parameters_cap_low.spice*}

test kit-rule {a damaged capm.1 rule fails with its file} -body {
    set copy [copy_kit rule]
    damage [file join $copy sky130A libs.tech magic sky130A.tech] "width *mimcap 1000" "width *mimcap wide"
    run_sizing -pdk $copy -kit sky130A -out [file join $scratch rule out]
} -match glob -result {1 *cannot parse rule capm.1 in *sky130A.tech*}

test kit-formula {a changed MIM formula fails} -body {
    set copy [copy_kit formula]
    damage [file join $copy sky130A libs.tech combined continuous models_capacitors.spice] \
        "sw_mm_cmim/sqrt(wc*lc*mult)" "sw_mm_cmim/(wc*lc*mult)"
    sizer::read_kit $copy sky130A
} -returnCodes error -match glob -result {cannot parse the MIM capacitance formula in *models_capacitors.spice}

test kit-mismatch {a damaged sw_mm_cmim fails} -body {
    set copy [copy_kit mismatch]
    damage [file join $copy sky130A libs.tech combined continuous models_global.spice] \
        "sw_mm_cmim = 4.700e-03" "sw_mm_cmim = x"
    sizer::read_kit $copy sky130A
} -returnCodes error -match glob -result {cannot parse sw_mm_cmim in *models_global.spice}

# simulation output
test table-missing {a missing ngspice table fails} -body {
    sizer::read_table [file join $scratch none.txt]
} -returnCodes error -match glob -result {simulation output missing: *}

test table-garbled {a garbled ngspice table fails} -body {
    set path [file join $scratch garbled.txt]
    sizer::write_file $path " v-sweep ron\n 0.0 100\n 0.01 1.0e+0x\n"
    sizer::read_table $path
} -returnCodes error -match glob -result {simulation output garbled in *}

test log-errors {an ngspice error line is found} -body {
    llength [sizer::log_errors "Circuit: x\nError: unknown subckt: foo\nreal 0.1\n"]
} -result 1

test deck-broken {a deck naming a model the kit lacks fails} -body {
    set folder [file join $scratch broken]
    file mkdir $folder
    sizer::write_file [file join $folder broken.sp] "* broken\nx1 a 0 0 0 no_such_model w=1 l=1\nv1 a 0 1\n.op\n.end\n"
    sizer::run_decks $folder broken.sp
} -returnCodes error -match glob -result {ngspice failed on *broken.sp*}

# matched gate lines
proc skews {pairs} {
    set result {}
    foreach {pair tt ff} $pairs {
        dict set result $pair tt [dict create hold $tt track 0]
        dict set result $pair ff_hot [dict create hold $ff track 0]
    }
    return $result
}

test drivers-least {the pair with the least worst skew wins, in either order} -body {
    list [sizer::matched_drivers [skews {{inv_12 inv_4} 10e-12 -30e-12 {inv_16 inv_6} 20e-12 25e-12}]] \
        [sizer::matched_drivers [skews {{inv_16 inv_6} 20e-12 25e-12 {inv_12 inv_4} 10e-12 -30e-12}]]
} -result {{{inv_16 inv_6} 2.5e-11} {{inv_16 inv_6} 2.5e-11}}

test drivers-sign {a negative skew counts by its size} -body {
    lindex [sizer::matched_drivers [skews {{inv_12 inv_4} -40e-12 1e-12 {inv_16 inv_6} 39e-12 1e-12}]] 0
} -result {inv_16 inv_6}

test drivers-none {no pair to choose from is an error} -body {
    sizer::matched_drivers {}
} -returnCodes error -result {no driver pair to choose from}

test drivers-values {sizing/values.tcl names the four S2 line inverters and the worst skew} -body {
    source [file join $root sizing values.tcl]
    list [regexp {^sky130_fd_sc_hd__inv_\d+$} $sizing(th_pre_b)] [regexp {^sky130_fd_sc_hd__inv_\d+$} $sizing(th_drive_b)] \
        [regexp {^sky130_fd_sc_hd__inv_\d+$} $sizing(th_pre_d)] [regexp {^sky130_fd_sc_hd__inv_\d+$} $sizing(th_drive_d)] \
        [string is double -strict $sizing(skew_hold_ps)]
} -result {1 1 1 1 1}

# square law against one sweep of the sized switch, at its worst point
test square-law {the swept R_on at its worst point agrees with the square law within a factor of 2} -body {
    source [file join $root sizing values.tcl]
    set design [sizer::design_from_values sizing]
    set corners [sizer::corners]
    set folder [file join $scratch sweep]
    sizer::prepare_folder $folder [sizer::read_kit $pdk sky130A] $corners
    set sweep [dict get [sizer::run_ron $folder $corners $design test ss_cold] ss_cold]
    lassign [dict get $sweep max] input resistance
    set op [sizer::run_op $folder $corners ss_cold $design $input test 1]
    set check [sizer::square_law_check $op $design [sizer::celsius $corners ss_cold]]
    list [expr {$input > 0.8 && $input < 1.2}] [near [dict get $check simulated] $resistance 0.02] [dict get $check agrees]
} -result {1 1 1}

# comparator
test cmp-threshold-hand {the NMOS threshold sigma of a 2 x 0.5 um device and of a pair of two such fingers a half} -body {
    set geometry {0.064 0.992 0.245 0.965 0.056 0.999}
    list [near [sizer::vth_sigma 3.356e-3 $geometry 2 0.5] 4.312e-3 0.001] \
        [near [sizer::pair_sigma 3.356e-3 $geometry 2 0.5 2] 4.312e-3 0.001] \
        [near [sizer::pair_sigma 5.856e-3 {0 1 0 1 0 1} 2 0.15 1] [expr {sqrt(2) * 5.856e-3 / sqrt(0.3)}] 1e-9]
} -result {1 1 1}

test cmp-kit {the kit gives the threshold mismatch of both devices and the NMOS geometry} -body {
    set kitinfo [sizer::read_kit $pdk sky130A]
    list [dict get $kitinfo mm_vth_nfet] [dict get $kitinfo mm_vth_pfet] [dict get $kitinfo vth_geometry_pfet] \
        [near [lindex [dict get $kitinfo vth_geometry_nfet] 2] 0.245 1e-9]
} -result {3.356e-03 5.856e-03 {0 1 0 1 0 1} 1}

test cmp-kit-mismatch {a damaged NMOS threshold mismatch fails with its file} -body {
    set copy [copy_kit vth]
    damage [file join $copy sky130A libs.tech combined continuous models_global.spice] \
        "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03" "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = x"
    sizer::read_kit $copy sky130A
} -returnCodes error -match glob -result {cannot parse sw_mm_vth0_sky130_fd_pr__nfet_01v8 in *models_global.spice}

test cmp-kit-geometry {a changed threshold scaling fails} -body {
    set copy [copy_kit geometry]
    damage [file join $copy sky130A libs.tech combined continuous models_fet.spice] \
        "delvto = \{swx_vth*(0.008*8/l+0.992)" "delvto = \{swx_vth*(0.008*8/l/l+0.992)"
    sizer::read_kit $copy sky130A
} -returnCodes error -match glob -result {cannot parse the threshold shift of sky130_fd_pr__nfet_01v8 in *models_fet.spice}

test cmp-offset-sum {offsets of pairs add by their squares, each times its sensitivity} -body {
    near [sizer::offset_sigma {3e-3 1.0 4e-3 0.5}] [expr {sqrt(13) * 1e-3}] 1e-9
} -result 1

test cmp-offset-limit {3 sigma just over 2 LSB fails, just under passes} -body {
    set lsb 9.375e-3
    list [sizer::offset_ok [expr {2 * $lsb / 3 * 1.001}] $lsb] [sizer::offset_ok [expr {2 * $lsb / 3 * 0.999}] $lsb]
} -result {0 1}

proc candidate {name met energy} {
    return [dict create name $name met $met energy $energy]
}

test cmp-least-energy {the met candidate with the least energy wins, in either order} -body {
    set a [candidate a 1 2.3e-13]
    set b [candidate b 1 2.2e-13]
    set c [candidate c 0 1.5e-13]
    list [dict get [sizer::least_energy [list $a $b $c]] name] [dict get [sizer::least_energy [list $c $b $a]] name]
} -result {b b}

test cmp-least-none {no met candidate is an error} -body {
    sizer::least_energy [list [candidate a 0 1e-13]]
} -returnCodes error -match glob -result {no input pair and latch*}

test cmp-tau-hand {0.1 ns more at 0.01 LSB than at 0.5 LSB is a tau of 0.1 ns / ln 50} -body {
    near [sizer::regeneration_tau 0.6e-9 0.01 0.5e-9 0.5] [expr {0.1e-9 / log(50)}] 1e-9
} -result 1

test cmp-tau-slower {a small input that decides faster is an error} -body {
    sizer::regeneration_tau 0.4e-9 0.01 0.5e-9 0.5
} -returnCodes error -match glob -result {*is not slower*}

test cmp-tau-inputs {inputs that do not rise are an error} -body {
    sizer::regeneration_tau 0.6e-9 0.5 0.5e-9 0.01
} -returnCodes error -match glob -result {*must be positive and rising}

test cmp-integration-hand {2 x 5.61 fF x 0.74 V over 103.3 uA is 80.4 ps} -body {
    near [sizer::integration_time 5.61e-15 0.74 103.3e-6] 80.4e-12 0.001
} -result 1

test cmp-noise-hand {4 k T / (g_m T) at 27 C, 427.8 uS and 145 ps is 0.517 mV} -body {
    near [sizer::noise_sigma 427.8e-6 145e-12 27] 0.517e-3 0.002
} -result 1

test cmp-budget-hand {half of 41.67 ns less 3 ns, 1.5 ns and 27.6 tau of 30.7 ps is 15.49 ns} -body {
    set reserve [sizer::metastability_reserve 30.7e-12 1e-12]
    list [near $reserve 0.8483e-9 0.001] [near [sizer::decision_budget [expr {1 / 24e6}] 3e-9 1.5e-9 $reserve] 15.485e-9 0.001]
} -result {1 1}

test cmp-values {sizing/values.tcl holds the comparator sizes, cells and budget, and the doc states the budget} -body {
    source [file join $root sizing values.tcl]
    set keys {cmp_in_dev cmp_in_w cmp_in_l cmp_in_fingers cmp_in_pattern cmp_tail_w cmp_tail_l cmp_reset_w cmp_reset_l
        cmp_ltail_w cmp_ltail_l cmp_latch_n_w cmp_latch_p_w cmp_inject_w cmp_latch_l cmp_clkinv cmp_buffer cmp_nand cmp_budget_ns}
    list [llength [lmap key $keys {expr {[info exists sizing($key)] ? $key : [continue]}}]] [llength $keys] \
        [expr {$sizing(cmp_in_pattern) ne "ABBA" || $sizing(cmp_in_fingers) % 2 == 0}] \
        [expr {[string first "= $sizing(cmp_budget_ns) ns. This" [string map {\n " "} [doc_text]]] >= 0}]
} -result {19 19 1 1}

test cmp-goal {the decision goal and the decision_budget row hold the sized budget rounded down to 0.1 ns} -body {
    source [file join $root sizing values.tcl]
    set channel [open [file join $root signoff sar8.toml]]
    set text [read $channel]
    close $channel
    set bound [expr {floor($sizing(cmp_budget_ns) * 10) / 10}]
    list [regexp "\\\[\\\[goal\\\]\\\]\\s*figure = \"spec.decision_budget\"\\s*max = $bound\\s" $text] \
        [regexp "name = \"decision_budget\"\[^\\\[\]*max = $bound\\s" $text]
} -result {1 1}

# extracted array: the figures of checks/capratio.py and the full scale they give

proc extracted_file {name {changes {}} {drop {}}} {
    set weights {bh1 1 bh2 2 bh3 4 bh4 8 bh5 16 bh6 32 bh7 64 bl1 1 bl2 2 bl3 4 bl4 8 bl5 16 bl6 32 bl7 64 bht 1 blt 1}
    set lines [list "# generated by checks/capratio.py from the extracted cdac, do not edit"]
    set values [dict create]
    foreach side {x y} {
        dict for {line weight} $weights {
            dict set values $side${line}_ff [expr {$weight * 4.5}]
        }
        dict set values top${side}_total_ff 1700
        dict set values ${side}_unit_ff 4.5
    }
    dict set values topx_topy_ff 2
    set values [dict merge $values $changes]
    dict for {key value} $values {
        if {$key ni $drop} {
            lappend lines "set cdac($key) $value"
        }
    }
    set path [file join $::scratch $name.tcl]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test extracted-hand {1152 fF of lines on a 1772 fF plate at 1.8 V is 1.1702 V, 10.0 LSB inside the -1 dBFS peak of 1.2 V} -body {
    set scale [sizer::extracted_scale [sizer::read_extracted [extracted_file hand]] 60e-15 10e-15 1.8 1.2]
    set x [dict get $scale x]
    list [near [dict get $x lines] 1152e-15 1e-9] [near [dict get $x plate] 1772e-15 1e-9] \
        [near [dict get $x full_scale] 1.17020 1e-5] [near [dict get $x lsb] 9.14221e-3 1e-5] \
        [format %.2f [dict get $x margin]] [near [dict get $scale peak] 1.069501 1e-6]
} -result {1 1 1 1 10.02 1}

test extracted-narrow-x {the side with the smaller lines has the narrower margin} -body {
    dict get [sizer::extracted_scale [sizer::read_extracted [extracted_file narrow_x {xbh7_ff 280}]] 60e-15 10e-15 1.8 1.2] narrow
} -result x

test extracted-narrow-y {the same on the other side} -body {
    dict get [sizer::extracted_scale [sizer::read_extracted [extracted_file narrow_y {ybh7_ff 280}]] 60e-15 10e-15 1.8 1.2] narrow
} -result y

test extracted-committed {the committed figures read, 16 lines and three more a side and the coupling} -body {
    dict size [sizer::read_extracted [file join $root sizing cdac_extracted.tcl]]
} -result 37

test extracted-missing {no figures file} -body {
    sizer::read_extracted [file join $scratch nokit_cdac.tcl]
} -returnCodes error -match glob -result {cannot read the extracted array figures *nokit_cdac.tcl (checks/capratio.py --report writes them)}

test extracted-garbled {a file that does not run} -body {
    set path [file join $scratch garbled_cdac.tcl]
    set channel [open $path w]
    puts $channel "set cdac(xbh1_ff) \{4.5"
    close $channel
    sizer::read_extracted $path
} -returnCodes error -match glob -result {*garbled_cdac.tcl does not run: *}

test extracted-no-array {a file that sets no array cdac} -body {
    set path [file join $scratch empty_cdac.tcl]
    set channel [open $path w]
    puts $channel "set other 1"
    close $channel
    sizer::read_extracted $path
} -returnCodes error -match glob -result {*empty_cdac.tcl does not run: it sets no array cdac}

test extracted-key-missing {the coupling of the two plates missing} -body {
    sizer::read_extracted [extracted_file lacks {} topx_topy_ff]
} -returnCodes error -match glob -result {*lacks.tcl lacks cdac(topx_topy_ff)}

test extracted-not-number {a figure that is no number} -body {
    sizer::read_extracted [extracted_file text {ybl3_ff abc}]
} -returnCodes error -match glob -result {*cdac(ybl3_ff) is 'abc', not a positive number of fF}

test extracted-zero {a line of no capacitance} -body {
    sizer::read_extracted [extracted_file zero {xbht_ff 0}]
} -returnCodes error -match glob -result {*cdac(xbht_ff) is '0', not a positive number of fF}

test plate-at {the th capacitance between two levels of the sweep} -body {
    format %.3g [sizer::plate_at {level {0.8 1.0} cap {60e-15 70e-15}} 0.9]
} -result 6.5e-14

test plate-at-outside {a level past the sweep} -body {
    sizer::plate_at {level {0.8 1.0} cap {60e-15 70e-15}} 1.2
} -returnCodes error -result {the plate sweep does not reach 1.2 V}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
