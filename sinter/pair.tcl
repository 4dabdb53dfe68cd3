namespace eval sinter {
    # LU.2 and LU.3 need every diffusion within 15 um of a tap contact, which Magic grows by 14.915 um.
    # The ring's contacts lie 2.815 um beyond the end of a PMOS finger on a side with three tracks, so
    # in a long row the middle of a finger meets the rule at a width of 24.2 um.
    variable rowwidest 24.0
    variable rowfingers 32
    variable rowdummies 4
}

proc sinter::pair {args} {
    set call sinter::pair
    set given [options $call {-dev "" -w "" -l "" -fingers "" -pattern ABBA -dummies 1 -ring ""} $args]
    dict with given {}

    set model [rowmodel $call ${-dev}]
    if {${-w} eq ""} {
        error "$call: missing -w (width of each finger in um)"
    }
    if {${-fingers} eq ""} {
        error "$call: missing -fingers (fingers of each half)"
    }
    set width [length $call -w ${-w} [kit $model wmin] $sinter::rowwidest]
    set length [length $call -l [expr {${-l} eq "" ? [kit $model lmin] : ${-l}}] [kit $model lmin] $sinter::longest]
    set fingers [count $call -fingers ${-fingers} 1 $sinter::rowfingers]
    choice $call -pattern ${-pattern} {ABBA ABAB}
    if {${-pattern} eq "ABBA" && $fingers % 2} {
        error "$call: -fingers $fingers is odd, but -pattern ABBA needs an even count; use an even -fingers or -pattern ABAB"
    }
    set dummies [count $call -dummies ${-dummies} 1 $sinter::rowdummies]
    set ring [rowring $call $model ${-ring}]
    set body [expr {$ring eq "p" ? "vss" : "vdd"}]

    set cell pair_[dict get $sinter::models $model][tag $width]x[tag $length]_f${fingers}_[string tolower ${-pattern}]_d$dummies
    if {[exists $cell]} {
        return $cell
    }

    # half A connects above the row and half B below it, so each is the other's mirror image
    set order [string repeat [expr {${-pattern} eq "ABBA" ? "ABBA" : "AB"}] [expr {${-pattern} eq "ABBA" ? $fingers / 2 : $fingers}]]
    set row {}
    set counted {a 0 b 0}
    foreach half [split [string tolower $order] {}] {
        set side [expr {$half eq "a" ? "top" : "bottom"}]
        dict incr counted $half
        lappend row [dict create name $half[dict get $counted $half] \
            gate [list g$half $side] left [list s$half $side] right [list d$half $side]]
    }
    drawing {
        rowcell $cell $model $width $length $row $dummies {top {ga da sa} bottom {gb db sb}} $body $ring
    }
}

# The device named by -dev, with or without the kit's prefix.
proc sinter::rowmodel {call value} {
    variable models
    if {$value eq ""} {
        error "$call: missing -dev; accepted values: [join [dict keys $models] {, }]"
    }
    return [choice $call -dev [regsub {^sky130_fd_pr__} $value {}] [dict keys $models]]
}

# The ring that suits the device's well: p for NMOS in the substrate, n for PMOS in an n-well.
proc sinter::rowring {call model value} {
    set suited [expr {[string index $model 0] eq "n" ? "p" : "n"}]
    if {$value eq ""} {
        return $suited
    }
    choice $call -ring $value {p n}
    if {$value ne $suited} {
        set well [expr {$suited eq "p" ? "an NMOS in the substrate" : "a PMOS in an n-well"}]
        error "$call: -ring $value does not suit -dev $model, $well; accepted values: $suited"
    }
    return $value
}

# Draws one row of single-finger devices of the same size, with dummies at both ends, inside a closed
# tap ring. Each finger of row is a dict of name (of its instance) and gate, left and right (its strips),
# each a net and the side, top or bottom, where it connects. sides holds for top and bottom the nets of
# the metal3 tracks from the row outward; the first is the gate net of that side's metal1 bar and lies
# over it. A strip on the body net goes to the ring instead of a track. Every track runs across the
# ring to 0.15 um inside the cell's edge.
proc sinter::rowcell {cell model width length row dummies sides body ringtype} {
    set device [device $model $width $length 1]
    lassign [shape $device strips] left right
    start $cell

    set strip [u 0.115]
    set land [u 0.185]
    set bar [u 0.16]
    set track [u 0.2]
    set pitch [u 0.7]
    set clearance [u 0.3]
    set half [u 0.205]

    # outward distances from the row's centre line on each side: strip end, pad, bar, tracks, ring
    foreach side {top bottom} sign {1 -1} {
        set sense($side) $sign
        set end($side) [expr {$side eq "top" ? [shape $device top] : -[shape $device bottom]}]
        set pads [lsort -integer -index 1 [shape $device pads]]
        set padbox($side) [lindex $pads [expr {$side eq "top" ? "end" : 0}]]
        lassign $padbox($side) x1 y1 x2 y2
        set outer($side) [expr {$side eq "top" ? $y2 : -$y1}]
        set level($side,bar) [expr {$outer($side) + $clearance + $bar}]
        set index 0
        foreach net [dict get $sides $side] {
            set level($side,$index) [expr {$level($side,bar) + $index * $pitch}]
            incr index
        }
        # the ring may sit 0.2 um past a metal3 track, but a gate contact must keep 0.235 um from a
        # p tap (licon.9, psdm.5a), so a side without tracks keeps the wider clearance
        if {$index} {
            set level($side,ring) [expr {$level($side,[expr {$index - 1}]) + $track + [u 0.2] + $half}]
        } else {
            set level($side,ring) [expr {$outer($side) + $clearance + $half}]
        }
    }

    # a gate pad of a short gate is under the metal1 area rule (met1.6), so each grows outward
    lassign $padbox(top) x1 y1 x2 y2
    set least [expr {0.085 / $sinter::step / $sinter::step}]
    set grow [expr {max(0, int(ceil($least / ($x2 - $x1))) - ($y2 - $y1))}]

    # columns: fingers side by side with 0.3 um between diffusions, a via column past each end
    set spread [expr {$right + [u 0.145]}]
    set step [expr {2 * $spread + [u 0.3]}]
    set names [concat [lmap number [numbers $dummies] {expr {"dummy_left_[expr {$dummies - $number}]"}}] \
        [lmap finger $row {dict get $finger name}] [lmap number [numbers $dummies] {expr {"dummy_right_[expr {$number + 1}]"}}]]
    set count [llength $names]
    set column(left) [expr {-$spread - $clearance - $land}]
    set column(right) [expr {($count - 1) * $step - $column(left)}]
    set ring(left) [expr {$column(left) - $land - $clearance - $half}]
    set ring(right) [expr {$column(right) + $land + $clearance + $half}]
    set margin [expr {$ringtype eq "n" ? [u 0.45] : $half}]

    # the cell's lower left corner at the origin
    set dx [expr {$margin - $ring(left)}]
    set dy [expr {$margin + $level(bottom,ring)}]
    set across [expr {$ring(right) - $ring(left) + 2 * $margin}]
    set height [expr {$level(top,ring) + $level(bottom,ring) + 2 * $margin}]
    foreach name [array names column] {
        set column($name) [expr {$column($name) + $dx}]
        set ring($name) [expr {$ring($name) + $dx}]
    }
    set ring(bottom) [expr {$dy - $level(bottom,ring)}]
    set ring(top) [expr {$dy + $level(top,ring)}]

    # devices
    set index 0
    foreach name $names {
        set x($index) [expr {$dx + $index * $step}]
        place $device $x($index) $dy
        identify $name
        incr index
    }
    select clear

    # active fingers: a via and a metal2 stub from each strip to its track or the ring, a tab from the gate
    set index $dummies
    foreach finger $row {
        foreach key {left right} offset [list $left $right] {
            lassign [dict get $finger $key] net side
            set target [expr {$net eq $body ? "ring" : [lsearch -exact [dict get $sides $side] $net]}]
            if {$target eq "-1"} {
                error "sinter: no track for $net on the $side side of $cell"
            }
            rowstub [expr {$x($index) + $offset}] $dy $sense($side) $end($side) $level($side,$target) \
                [expr {$target eq "ring" ? "ring" : "track"}]
        }
        foreach side {top bottom} {
            lassign $padbox($side) x1 y1 x2 y2
            set y [expr {$dy + $sense($side) * $outer($side)}]
            rect m1 [expr {$x($index) + $x1}] $y [expr {$x($index) + $x2}] [expr {$y + $sense($side) * $grow}]
        }
        lassign [dict get $finger gate] net side
        if {[lindex [dict get $sides $side] 0] ne $net} {
            error "sinter: no gate bar for $net on the $side side of $cell"
        }
        lassign $padbox($side) x1 y1 x2 y2
        set y [expr {$dy + $sense($side) * $outer($side)}]
        rect m1 [expr {$x($index) + $x1}] $y [expr {$x($index) + $x2}] [expr {$y + $sense($side) * $clearance}]
        incr index
    }

    # dummies: gate pads and strips under one piece of metal1, joined to the ring at the row's ends
    set low [expr {$dy - $outer(bottom)}]
    set high [expr {$dy + $outer(top)}]
    foreach first [list 0 [expr {$count - $dummies}]] {
        for {set index $first} {$index < $first + $dummies} {incr index} {
            rect m1 [expr {$x($index) + $left - $strip}] $low [expr {$x($index) + $right + $strip}] $high
        }
        set x1 [expr {$first ? $x($first) + $left : $ring(left)}]
        set x2 [expr {$first ? $ring(right) : $x([expr {$dummies - 1}]) + $right}]
        rect m1 $x1 [expr {$dy - $end(bottom)}] $x2 [expr {$dy + $end(top)}]
    }
    # the inner strip of each end dummy carries a bare stub to the second track, so that the end
    # fingers have the same neighbours as the inner ones
    foreach side {top bottom} {
        if {[llength [dict get $sides $side]] > 1} {
            rowstub [expr {$x([expr {$dummies - 1}]) + $right}] $dy $sense($side) $end($side) $level($side,1) bare
            rowstub [expr {$x([expr {$count - $dummies}]) + $left}] $dy $sense($side) $end($side) $level($side,1) bare
        }
    }

    # gate bars, each tied to the track above it at both ends
    foreach side {top bottom} {
        set nets [dict get $sides $side]
        if {![llength $nets] || [lindex $nets 0] eq ""} {
            continue
        }
        set y [expr {$dy + $sense($side) * $level($side,bar)}]
        rect m1 [expr {$column(left) - $bar}] [expr {$y - $bar}] [expr {$column(right) + $bar}] [expr {$y + $bar}]
        foreach name {left right} {
            via via1 $column($name) $y
            via via2 $column($name) $y
        }
    }

    # tracks
    set inset [u 0.15]
    foreach side {top bottom} {
        set index 0
        foreach net [dict get $sides $side] {
            set y [expr {$dy + $sense($side) * $level($side,$index)}]
            set box [list m3 $inset [expr {$y - $track}] [expr {$across - $inset}] [expr {$y + $track}]]
            rect {*}$box
            pin $cell $net {*}$box
            incr index
        }
    }

    # ring, and for PMOS the n-well under everything
    if {$ringtype eq "p"} {
        tapframe psd psc $ring(left) $ring(bottom) $ring(right) $ring(top)
    } else {
        tapframe nsd nsc $ring(left) $ring(bottom) $ring(right) $ring(top)
        rect nwell 0 0 $across $height
    }
    set metal [u 0.145]
    pin $cell $body m1 $ring(left) [expr {$ring(bottom) - $metal}] $ring(right) [expr {$ring(bottom) + $metal}]
    return $cell
}

# A via on the end of a strip and a metal2 stub outward from it: to a track, where via2 lands it; to
# the ring, where via1 lands it; or bare, ending under a track.
proc sinter::rowstub {x dy sign end target kind} {
    set y1 [expr {$dy + $sign * ($end - [u 0.32])}]
    set y2 [expr {$dy + $sign * $end}]
    rect m1 [expr {$x - [u 0.13]}] $y1 [expr {$x + [u 0.13]}] $y2
    via via1 $x [expr {$dy + $sign * ($end - [u 0.16])}] 0
    set landing [expr {$kind eq "ring" ? [u 0.16] : [u 0.185]}]
    rect m2 [expr {$x - [u 0.14]}] $y1 [expr {$x + [u 0.14]}] [expr {$dy + $sign * ($target + $landing)}]
    switch -- $kind {
        track { via via2 $x [expr {$dy + $sign * $target}] 0 }
        ring { via via1 $x [expr {$dy + $sign * $target}] }
    }
}

proc sinter::numbers {count} {
    set numbers {}
    for {set number 0} {$number < $count} {incr number} {
        lappend numbers $number
    }
    return $numbers
}
