# the cdac as extracted: checks/capratio.py writes its figures, the sizing reads them back

namespace eval sizer {
    variable extracted_lines {bh1 bh2 bh3 bh4 bh5 bh6 bh7 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bht blt}
}

proc sizer::read_extracted {path} {
    variable extracted_lines
    if {![file readable $path]} {
        error "cannot read the extracted array figures $path (checks/capratio.py --report writes them)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set safe [interp create -safe]
    set failed [catch {$safe eval $text} problem]
    if {!$failed && ![$safe eval {array exists cdac}]} {
        set failed 1
        set problem "it sets no array cdac"
    }
    if {!$failed} {
        set pairs [$safe eval {array get cdac}]
    }
    interp delete $safe
    if {$failed} {
        error "$path does not run: $problem"
    }
    array set cdac $pairs
    set keys {topx_topy_ff}
    foreach side {x y} {
        foreach line $extracted_lines {
            lappend keys $side${line}_ff
        }
        lappend keys top${side}_total_ff ${side}_unit_ff
    }
    set figures [dict create]
    foreach key $keys {
        if {![info exists cdac($key)]} {
            error "$path lacks cdac($key)"
        }
        if {![string is double -strict $cdac($key)] || !($cdac($key) > 0) || $cdac($key) == Inf} {
            error "$path: cdac($key) is '$cdac($key)', not a positive number of fF"
        }
        dict set figures $key [expr {$cdac($key) * 1e-15}]
    }
    return $figures
}

# Full scale of each side from the extracted array, with the T/H's hold-state plate and the comparator's
# input. X and Y step in opposite directions, so their coupling counts twice in a DAC step.
proc sizer::extracted_scale {figures th comparator supply sized} {
    variable extracted_lines
    set peak [expr {pow(10, -1 / 20.0) * $sized}]
    set result [dict create peak $peak]
    foreach side {x y} {
        set lines 0.0
        foreach line $extracted_lines {
            set lines [expr {$lines + [dict get $figures $side${line}_ff]}]
        }
        set plate [expr {[dict get $figures top${side}_total_ff] + [dict get $figures topx_topy_ff] + $th + $comparator}]
        set full_scale [expr {$supply * $lines / $plate}]
        set lsb [expr {2 * $full_scale / 256}]
        dict set result $side [dict create lines $lines plate $plate full_scale $full_scale lsb $lsb \
            margin [expr {($full_scale - $lsb - $peak) / $lsb}]]
    }
    set narrow [expr {[dict get $result x margin] <= [dict get $result y margin] ? "x" : "y"}]
    dict set result narrow $narrow
    return $result
}

# the hold-state capacitance of th alone at a level, from the plate sweep
proc sizer::plate_at {curve level} {
    set levels [dict get $curve level]
    set caps [dict get $curve cap]
    for {set index 1} {$index < [llength $levels]} {incr index} {
        set low [lindex $levels [expr {$index - 1}]]
        set high [lindex $levels $index]
        if {$level >= $low && $level <= $high} {
            set share [expr {($level - $low) / double($high - $low)}]
            return [expr {[lindex $caps [expr {$index - 1}]] + $share * ([lindex $caps $index] - [lindex $caps [expr {$index - 1}]])}]
        }
    }
    error "the plate sweep does not reach [format %g $level] V"
}

proc sizer::extracted_text {results} {
    set figures [dict get $results extracted]
    set th [plate_at [dict get $results plate tt] 0.9]
    set comparator [dict get $results comparator_sizing chosen input]
    set sized [dict get $results full_scale]
    set scale [extracted_scale $figures $th $comparator 1.8 $sized]
    set text "Extracted array\n---------------\n\n"
    append text [paragraph [format "The cdac as laid out holds %d range units of %.3f fF on each plate for the %.4f pF\
        above. checks/capratio.py measures on the extracted cdac at tt the charge that a 1 V step on each line puts on its\
        top plate, and the whole capacitance of each top plate with every other port at 0 V, and writes them to\
        sizing/cdac_extracted.tcl. The full scale follows from all 256 units of the array against the whole plate, which\
        adds to the extracted top plate the coupling between X and Y once more, because X and Y step in opposite\
        directions, the hold-state capacitance of th alone at VDD/2 from the sizing's plate sweep (%.1f fF at tt) and the\
        comparator's input (%.1f fF). The first and last transitions lie one extracted LSB inside plus and minus V_FS,\
        and the margin is their distance in LSB from the -1 dBFS peak of the sized full scale, %.4f V." \
        [expr {round([dict get $results range] / [dict get $results cap nom unit])}] \
        [expr {[dict get $results cap nom unit] * 1e15}] [expr {[dict get $results range] * 1e12}] \
        [expr {$th * 1e15}] [expr {$comparator * 1e15}] [dict get $scale peak]]]
    append text "\n"
    set rows {}
    foreach side {x y} {
        set figures_side [dict get $scale $side]
        lappend rows [list [string toupper $side] [format %.1f [expr {[dict get $figures_side lines] * 1e15}]] \
            [format %.1f [expr {[dict get $figures_side plate] * 1e15}]] [format %.4f [dict get $figures_side full_scale]] \
            [format %.3f [expr {[dict get $figures_side lsb] * 1e3}]] [format %.1f [dict get $figures_side margin]]]
    }
    append text [rst_table {Side "256 units (fF)" "plate (fF)" "V_FS (V)" "LSB (mV)" "margin (LSB)"} $rows]
    append text "\n"
    set narrow [dict get $scale [dict get $scale narrow]]
    append text [paragraph [format "The extracted full scale is %.4f V against the sized %g V. The 256 units hold\
        %.1f fF with their wiring, where the sizing counted %.1f fF of MIM, and the plate %.1f fF, where the sizing\
        allowed %.1f fF for the array, its wiring, the range capacitor, the comparator and S2 while tracking. The last\
        transitions keep %.1f LSB from the -1 dBFS peak." \
        [dict get $narrow full_scale] $sized [expr {[dict get $narrow lines] * 1e15}] \
        [expr {[dict get $results cap nom array] * 1e15}] [expr {[dict get $narrow plate] * 1e15}] \
        [expr {[dict get $results capacitance tt total] * 1e15}] [dict get $narrow margin]]]
    append text "\n"
    return $text
}
