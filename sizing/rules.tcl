namespace eval sizer {
    variable boltzmann 1.380649e-23
    variable pi [expr {acos(-1.0)}]
    variable full_scale 1.8
}

# converter figures, differential full scale of plus and minus full_scale
proc sizer::lsb {} {
    variable full_scale
    return [expr {2 * $full_scale / 256}]
}

proc sizer::kelvin {celsius} {
    return [expr {$celsius + 273.15}]
}

# kT/C, two sampled sides
proc sizer::ktc_min_capacitance {celsius lsb} {
    variable boltzmann
    return [expr {2 * $boltzmann * [kelvin $celsius] / ($lsb * $lsb / 12.0)}]
}

proc sizer::ktc_ok {capacitance minimum} {
    return [expr {$capacitance > $minimum}]
}

# MIM unit
proc sizer::mim_capacitance {width length density dw} {
    return [expr {$density * ($width + $dw) * ($length + $dw)}]
}

proc sizer::mim_sigma {width length mismatch dw} {
    return [expr {$mismatch / sqrt(($width + $dw) * ($length + $dw))}]
}

# sigma of the widest code width over sigma_u, carry of stage `stages`
proc sizer::dnl_sigma_factor {stages} {
    set variance 0.0
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set variance [expr {$variance + pow(2, $stage - 1) / 2.0}]
    }
    return [expr {sqrt($variance)}]
}

proc sizer::dnl_ok {sigma_unit factor {spread 3.5} {limit 0.1}} {
    return [expr {$spread * $factor * $sigma_unit < $limit}]
}

# smallest square unit on the grid whose DNL holds for every dw
proc sizer::pick_unit {minimum grid mismatch dws factor} {
    set steps [expr {int(ceil($minimum / $grid - 1e-9))}]
    for {set step $steps} {$step < $steps + 1000} {incr step} {
        set width [expr {round($step * $grid * 100) / 100.0}]
        set fits 1
        foreach dw $dws {
            if {![dnl_ok [mim_sigma $width $width $mismatch $dw] $factor]} {
                set fits 0
            }
        }
        if {$fits} {
            return $width
        }
    }
    error "no MIM unit up to [expr {($steps + 1000) * $grid}] um meets the DNL rule"
}

# settling
proc sizer::settling_rc_max {full_scale track lsb} {
    return [expr {$track / log($full_scale / ($lsb / 2.0))}]
}

proc sizer::settling_ok {resistance capacitance rc_max} {
    return [expr {$resistance * $capacitance < $rc_max}]
}

# tracking distortion
proc sizer::amplitude {dbfs} {
    variable full_scale
    return [expr {$full_scale / 2.0 * pow(10, $dbfs / 20.0)}]
}

# A is the amplitude of one side, and the spreads of both sides add in the difference
proc sizer::spread_tau_max {lsb frequency amplitude} {
    variable pi
    return [expr {$lsb / 8.0 / (2 * $pi * $frequency * $amplitude)}]
}

# greatest and least of values whose positions lie in the range, both ends included
proc sizer::range_extremes {xs ys low high} {
    set inside {}
    set values {}
    foreach x $xs y $ys {
        if {$x >= $low - 1e-9 && $x <= $high + 1e-9} {
            lappend inside $x
            lappend values $y
        }
    }
    if {[llength $inside] < 2} {
        error "range_extremes: fewer than two points from $low V to $high V"
    }
    return [list [greatest $inside $values] [least $inside $values]]
}

proc sizer::spread_ok {capacitance r_max r_min tau_max} {
    return [expr {$capacitance * ($r_max - $r_min) < $tau_max}]
}

# hold droop
proc sizer::droop {current time capacitance} {
    return [expr {abs($current) * $time / $capacitance}]
}

proc sizer::droop_ok {step lsb} {
    return [expr {$step < $lsb / 4.0}]
}

# well step: with S2's p-well on the inner node, the clamp takes the well from the input to vss
# after the hold edge, and the plate-side junctions in that well carry the swing onto the plate
proc sizer::well_step {junction high capacitance} {
    return [expr {$junction * $high / $capacitance}]
}

proc sizer::well_ok {step lsb} {
    return [expr {$step <= $lsb / 4.0}]
}

# full scale: the range capacitor that brings 256 units to V_FS, and the largest V_FS on the grid
# whose top-of-range plate moves less than LSB/4 before the first DAC move at every supply
proc sizer::range_capacitance {full_scale supply array others} {
    set range [expr {$array * $supply / $full_scale - $array - $others}]
    if {$range < 0} {
        error [format "a full scale of %g V needs a negative range capacitor (%.3g F)" $full_scale $range]
    }
    return $range
}

# sweeps: a dict of supply -> {levels currents}; plate: full scale -> plate capacitance
proc sizer::full_scale_drift {sweeps full_scale nominal plate time} {
    set worst {}
    dict for {supply sweep} $sweeps {
        lassign $sweep levels currents
        set scaled [expr {$full_scale * $supply / $nominal}]
        set top [expr {($supply + $scaled) / 2.0}]
        if {$top < [lindex $levels 0] - 1e-9 || $top > [lindex $levels end] + 1e-9} {
            error [format "full_scale_drift: top of range %.3f V lies outside the sweep at %g V" $top $supply]
        }
        set current [interpolate $levels $currents $top]
        set step [droop $current $time [{*}$plate $full_scale]]
        set share [expr {$step / (2 * $scaled / 256 / 4.0)}]
        if {$worst eq {} || $share > [lindex $worst 2]} {
            set worst [list $supply $step $share $top $current]
        }
    }
    return $worst
}

proc sizer::pick_full_scale {sweeps grid nominal plate time} {
    set chosen {}
    foreach full_scale $grid {
        lassign [full_scale_drift $sweeps $full_scale $nominal $plate $time] supply step share
        if {$share < 1.0 && ($chosen eq {} || $full_scale > $chosen)} {
            set chosen $full_scale
        }
    }
    if {$chosen eq {}} {
        error "no full scale on the grid [join $grid {, }] V keeps the plate within LSB/4"
    }
    return $chosen
}

proc sizer::interpolate {xs ys x} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "interpolate: [llength $xs] positions for [llength $ys] values"
    }
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set x1 [lindex $xs $index]
        if {$x <= $x1 + 1e-12 || $index == [llength $xs] - 1} {
            set x0 [lindex $xs [expr {$index - 1}]]
            set y0 [lindex $ys [expr {$index - 1}]]
            set y1 [lindex $ys $index]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# plate linearity: endpoint INL of an ideal converter whose two plates follow the capacitance
# curve around the common mode, as benches/plate.py works it
proc sizer::plate_charge {levels caps} {
    set total 0.0
    set charges [list 0.0]
    for {set index 1} {$index < [llength $levels]} {incr index} {
        set step [expr {[lindex $levels $index] - [lindex $levels $index-1]}]
        set total [expr {$total + $step * ([lindex $caps $index] + [lindex $caps $index-1]) / 2.0}]
        lappend charges $total
    }
    return $charges
}

proc sizer::charge_at {levels caps charges voltage} {
    set last [expr {[llength $levels] - 2}]
    set index 0
    while {$index < $last && [lindex $levels $index+1] <= $voltage} {
        incr index
    }
    set offset [expr {$voltage - [lindex $levels $index]}]
    set slope [expr {([lindex $caps $index+1] - [lindex $caps $index]) / ([lindex $levels $index+1] - [lindex $levels $index])}]
    return [expr {[lindex $charges $index] + [lindex $caps $index] * $offset + $slope * $offset * $offset / 2.0}]
}

proc sizer::moved_charge {levels caps charges common difference} {
    set high [charge_at $levels $caps $charges [expr {$common + $difference / 2.0}]]
    set low [charge_at $levels $caps $charges [expr {$common - $difference / 2.0}]]
    return [expr {($high - $low) / 2.0}]
}

proc sizer::plate_inl {levels caps common full_scale} {
    if {[llength $levels] != [llength $caps] || [llength $levels] < 3} {
        error "plate_inl: [llength $levels] levels for [llength $caps] capacitances"
    }
    foreach cap $caps {
        if {![string is double -strict $cap] || $cap <= 0} {
            error "plate_inl: capacitance '$cap' is not positive"
        }
    }
    if {$common - $full_scale / 2.0 < [lindex $levels 0] - 1e-9 || $common + $full_scale / 2.0 > [lindex $levels end] + 1e-9} {
        error "plate_inl: the range lies outside the sweep"
    }
    set charges [plate_charge $levels $caps]
    set least [moved_charge $levels $caps $charges $common [expr {-$full_scale}]]
    set greatest [moved_charge $levels $caps $charges $common $full_scale]

    # transitions by bisection, the moved charge rising with the input
    set edges {}
    for {set code 1} {$code < 256} {incr code} {
        set target [expr {$least + $code * ($greatest - $least) / 256.0}]
        set below [expr {-$full_scale}]
        set above $full_scale
        for {set pass 0} {$pass < 50} {incr pass} {
            set middle [expr {($below + $above) / 2.0}]
            if {[moved_charge $levels $caps $charges $common $middle] < $target} {
                set below $middle
            } else {
                set above $middle
            }
        }
        lappend edges [expr {($below + $above) / 2.0}]
    }

    # endpoint line through the first and last transition
    set first [lindex $edges 0]
    set width [expr {([lindex $edges end] - $first) / 254.0}]
    set worst 0.0
    set index 0
    foreach edge $edges {
        set worst [expr {max($worst, abs($edge - $first - $width * $index) / $width)}]
        incr index
    }
    return $worst
}

proc sizer::sndr_ok {sndr {minimum 56.0}} {
    return [expr {$sndr >= $minimum}]
}

# worst and least points
proc sizer::greatest {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $ys] == 0} {
        error "greatest: [llength $xs] positions for [llength $ys] values"
    }
    set best 0
    for {set index 1} {$index < [llength $ys]} {incr index} {
        if {[lindex $ys $index] > [lindex $ys $best]} {
            set best $index
        }
    }
    return [list [lindex $xs $best] [lindex $ys $best]]
}

proc sizer::least {xs ys} {
    set negated {}
    foreach y $ys {
        lappend negated [expr {-$y}]
    }
    lassign [greatest $xs $negated] x y
    return [list $x [expr {-$y}]]
}

# name of the corner with the greatest value, from a dict
proc sizer::worst_corner {values} {
    if {[dict size $values] == 0} {
        error "worst_corner: no corners"
    }
    lassign [greatest [dict keys $values] [dict values $values]] name value
    return $name
}

# coherent record, signal in bin `bin` and its mirror, DC left out
proc sizer::sndr {samples bin} {
    variable pi
    set count [llength $samples]
    if {$count < 4 || $bin <= 0 || 2 * $bin >= $count} {
        error "sndr: bin $bin does not fit $count samples"
    }
    set signal 0.0
    set rest 0.0
    for {set m 1} {$m < $count} {incr m} {
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach value $samples {
            set angle [expr {-2 * $pi * $m * $index / double($count)}]
            set real [expr {$real + $value * cos($angle)}]
            set imaginary [expr {$imaginary + $value * sin($angle)}]
            incr index
        }
        set power [expr {$real * $real + $imaginary * $imaginary}]
        if {$m == $bin || $m == $count - $bin} {
            set signal [expr {$signal + $power}]
        } else {
            set rest [expr {$rest + $power}]
        }
    }
    if {$rest <= 0} {
        return 300.0
    }
    return [expr {10 * log10($signal / $rest)}]
}

# square law of the transmission gate, thesis section 4.1.2
proc sizer::square_law_conductance {mobility cox width length overdrive} {
    if {$overdrive <= 0} {
        return 0.0
    }
    return [expr {$mobility * $cox * $width / $length * $overdrive}]
}

# BSIM4 size-binned parameter: binunit 1 takes sizes in um
proc sizer::binned {parameters name leff weff} {
    set scale [expr {[dict get $parameters binunit] == 1 ? 1e-6 : 1.0}]
    set inverse_l [expr {$scale / $leff}]
    set inverse_w [expr {$scale / $weff}]
    set value [dict get $parameters $name]
    foreach {prefix factor} [list l $inverse_l w $inverse_w p [expr {$inverse_l * $inverse_w}]] {
        if {[dict exists $parameters $prefix$name]} {
            set value [expr {$value + [dict get $parameters $prefix$name] * $factor}]
        }
    }
    return $value
}

# effective mobility by the model's own mobmod 0 equation, at the op point
proc sizer::bsim_mobility {parameters celsius vth overdrive vbs leff weff} {
    foreach {key wanted} {mobmod 0 tempmod 0} {
        if {[dict get $parameters $key] != $wanted} {
            error "mobility: $key is [dict get $parameters $key], only $wanted is handled"
        }
    }
    if {[dict exists $parameters ud] && [dict get $parameters ud] != 0} {
        error "mobility: ud is not zero, which is not handled"
    }
    set ratio [expr {[kelvin $celsius] / [dict get $parameters tnom]}]
    foreach name {u0 ute ua ub uc ua1 ub1 uc1} {
        set $name [binned $parameters $name $leff $weff]
    }
    set u0 [expr {$u0 * pow($ratio, $ute)}]
    set ua [expr {$ua + $ua1 * ($ratio - 1)}]
    set ub [expr {$ub + $ub1 * ($ratio - 1)}]
    set uc [expr {$uc + $uc1 * ($ratio - 1)}]
    set field [expr {(max($overdrive, 0.0) + 2 * $vth) / [dict get $parameters toxe]}]
    set denominator [expr {1 + ($ua + $uc * $vbs) * $field + $ub * $field * $field}]
    if {$denominator < 0.2} {
        error "mobility: degradation term $denominator out of range"
    }
    return [expr {$u0 / $denominator}]
}

proc sizer::agree_within {first second factor} {
    if {$first <= 0 || $second <= 0} {
        return 0
    }
    set ratio [expr {$first / $second}]
    return [expr {$ratio <= $factor && $ratio >= 1.0 / $factor}]
}

# grid helpers
proc sizer::snap_up {value step} {
    set count [expr {int(ceil($value / $step - 1e-9))}]
    return [expr {round($count * $step * 100) / 100.0}]
}
