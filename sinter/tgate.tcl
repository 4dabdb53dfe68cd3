namespace eval sinter {
    # with more than one finger, a finger must hold both source and drain buses:
    # two vias of 0.26 um, 0.14 um apart and 0.03 um inside its ends
    variable busroom 0.72
    # every diffusion must lie within 15 um of a tap contact (LU.2, LU.3), and each row has its tap
    # strip on one side only; with a dummy, the PMOS row has a second gate rail between its fingers
    # and its tap, and its fingers reach that limit at 13.4 um
    variable widest 13.0
    # the kit's own device check cuts a longer gate back to 29 um
    variable longest 29.0
    variable most_fingers 64
}

proc sinter::fingerroom {model fingers} {
    variable busroom
    return [expr {$fingers > 1 ? max([kit $model wmin], $busroom) : [kit $model wmin]}]
}

proc sinter::tgate {args} {
    set call sinter::tgate
    set given [options $call {-dummy "" -w "" -l "" -pw "" -pl "" -dev svt -ndev "" -pdev "" -fingers 1 -nbody vss} $args]
    dict with given {}

    if {${-dummy} eq ""} {
        error "$call: missing -dummy; accepted values: half, none"
    }
    choice $call -dummy ${-dummy} {half none}
    if {${-w} eq ""} {
        error "$call: missing -w (NMOS width in um)"
    }
    choice $call -dev ${-dev} {svt lvt}
    set suffix [expr {${-dev} eq "lvt" ? "_lvt" : ""}]
    set nmodel [model $call -ndev [expr {${-ndev} eq "" ? "nfet_01v8$suffix" : ${-ndev}}] n]
    set pmodel [model $call -pdev [expr {${-pdev} eq "" ? "pfet_01v8$suffix" : ${-pdev}}] p]
    set fingers [count $call -fingers ${-fingers} 1 $sinter::most_fingers]
    choice $call -nbody ${-nbody} {vss a}

    set total [expr {$sinter::most_fingers * $sinter::widest}]
    set nw [length $call -w ${-w} [kit $nmodel wmin] $total]
    set nl [length $call -l [expr {${-l} eq "" ? [kit $nmodel lmin] : ${-l}}] [kit $nmodel lmin] $sinter::longest]
    set pw [length $call -pw [expr {${-pw} eq "" ? 2 * $nw : ${-pw}}] [kit $pmodel wmin] $total]
    set pl [length $call -pl [expr {${-pl} eq "" ? [kit $pmodel lmin] : ${-pl}}] [kit $pmodel lmin] $sinter::longest]

    set dummy [expr {${-dummy} eq "half"}]
    set rows {}
    foreach {row option total length model} [list n -w $nw $nl $nmodel p -pw $pw $pl $pmodel] {
        set finger [split_width $call $option $total $fingers 1 [fingerroom $model $fingers]]
        set spare [expr {$dummy ? [split_width $call $option $total $fingers 2 [kit $model wmin]] : 0}]
        dict set rows $row [dict create model $model width $finger length $length dummy $spare]
    }

    set cell tg_[dict get $sinter::models $nmodel][tag $nw]x[tag $nl]_[dict get $sinter::models $pmodel][tag $pw]x[tag $pl]_f${fingers}_${-dummy}[expr {${-nbody} eq "a" ? "_dnw" : ""}]
    if {[exists $cell]} {
        return $cell
    }
    drawing {
        switchcell $cell $rows $fingers {a a b b clk clk clkb clkb vdd vdd vss vss} ${-nbody}
    }
}

# Width of each finger when total is shared by fingers and divided by part, checked against least,
# the widest finger and the grid.
proc sinter::split_width {call option total fingers part least} {
    variable widest
    set width [expr {$total / $fingers / $part}]
    set gives "$option [format %g $total] in $fingers -fingers gives [expr {$part > 1 ? "dummy fingers" : "fingers"}] of [format %g $width] um"
    if {$width > $widest + 1e-9} {
        error "$call: $gives, over the most of [format %g $widest] um; use more -fingers or a smaller $option"
    }
    if {abs(round($width * 100.0) - $width * 100.0) > 1e-6} {
        error "$call: $gives, not a multiple of 0.01 um"
    }
    if {$width < $least - 1e-9} {
        error "$call: $gives, under the least of $least um; use fewer -fingers or a larger $option"
    }
    return [expr {round($width * 100.0) / 100.0}]
}

# Draws a switch: an NMOS row and, where rows holds p, a PMOS row in an n-well with its taps.
# Each row dict has model, width and length of one finger, and dummy, the width of a dummy finger or 0.
# Source and drain buses run in metal2 over the fingers, gate rails in metal2 beside them, and every net
# leaves on a metal3 column that spans the cell: clk and a on the left, b and clkb on the right.
# names maps a, b, clk, clkb, vdd and vss to the cell's port names. With body a, which needs the PMOS row,
# the NMOS row sits in a deep n-well and its p-well tap goes to a instead of vss. An n-well ring round
# that p-well joins the PMOS well and carries an n-well tap frame round the whole cell, and the cell
# has no vss.
proc sinter::switchcell {cell rows fingers names {body vss}} {
    set devices {}
    foreach row [dict keys $rows] {
        dict with rows $row {
            dict set devices $row main [device $model $width $length $fingers]
            if {$dummy > 0} {
                dict set devices $row dummy [device $model $dummy $length $fingers]
            }
        }
    }
    set withp [dict exists $rows p]
    set withdummy [dict exists $devices n dummy]
    set isolated [expr {$body eq "a"}]
    start $cell

    set column [u 0.4]
    set rail [u 0.3]
    set bus [u 0.26]
    set link [u 0.3]
    set bar [u 0.23]
    set inset [u 0.16]
    # a single finger's two buses meet end to end, so their vias take metal2 pads above and below instead
    set lift [expr {$fingers > 1 ? $inset : [u 0.19]}]

    # an isolated p-well starts under the a column, and its n-well ring, 1.43 um wide (0.4 um outside
    # the deep n-well and 1.03 um inside), takes the cell's left and bottom edges
    set ring [expr {$isolated ? [u 1.43] : 0}]

    # columns and connectors, left side
    set x(clk) [expr {max([u 0.2], $ring - [u 0.7])}]
    set x(a) [expr {$x(clk) + [u 0.7]}]
    set connect [expr {$x(a) + [u 0.6]}]

    # where each device goes: its origin, and its own gate connector
    set right 0
    foreach row [dict keys $devices] {
        set main [dict get $devices $row main]
        set origin($row,main,x) [expr {$connect + [u 0.5] - [lindex [shape $main strips] 0]}]
        set connector($row,main) $connect
        set last [expr {$origin($row,main,x) + [lindex [shape $main strips] end]}]
        set right [expr {max($right, $origin($row,main,x) + [lindex [shape $main box] 2])}]
        if {[dict exists $devices $row dummy]} {
            set spare [dict get $devices $row dummy]
            set connector($row,dummy) [expr {$last + [u 0.45]}]
            set origin($row,dummy,x) [expr {$connector($row,dummy) + [u 0.5] - [lindex [shape $spare strips] 0]}]
            set right [expr {max($right, $origin($row,dummy,x) + [lindex [shape $spare box] 2])}]
        }
    }
    set x(b) [expr {$right + [u 0.5]}]
    set x(clkb) [expr {$x(b) + [u 0.7]}]

    # NMOS row: strip bottoms level, gate rail through the bottom bars
    set main [dict get $devices n main]
    set gap [expr {[shape $main bottom] - [pad_row $main bottom]}]
    set y(ptap) [expr {$ring + [u 0.35]}]
    set y(rail) [expr {$y(ptap) + [u 0.6]}]
    set floor [expr {$y(rail) + $gap}]
    set top 0
    foreach part [dict keys [dict get $devices n]] {
        set device [dict get $devices n $part]
        set origin(n,$part,y) [expr {$floor - [shape $device bottom]}]
        set top [expr {max($top, $origin(n,$part,y) + [lindex [shape $device box] 3])}]
    }
    # a single finger has one drain and one source, so both buses share a height and run apart
    set buses(n,b) [expr {$floor + $lift}]
    set buses(n,a) [expr {$fingers > 1 ? $floor + [shape $main top] - [shape $main bottom] - $lift : $buses(n,b)}]

    if {$withp} {
        # PMOS row: strip tops level
        set main [dict get $devices p main]
        set well [expr {$top + [u 0.3]}]
        set origin(p,main,y) [expr {$well + [u 0.35] - [pad_row $main bottom]}]
        set ceiling [expr {$origin(p,main,y) + [shape $main top]}]
        foreach part [dict keys [dict get $devices p]] {
            set origin(p,$part,y) [expr {$ceiling - [shape [dict get $devices p $part] top]}]
        }
        set buses(p,b) [expr {$ceiling - $lift}]
        set buses(p,a) [expr {$fingers > 1 ? $ceiling - ([shape $main top] - [shape $main bottom]) + $lift : $buses(p,b)}]
        set y(inner) [expr {$origin(p,main,y) + [pad_row $main top]}]
        set y(outer) [expr {$withdummy ? $y(inner) + [u 0.6] : $y(inner)}]
        set y(tap) [expr {$y(outer) + [u 0.65]}]
        set height [expr {$y(tap) + [u 0.5]}]
    } else {
        set height [expr {$top + [u 0.3]}]
    }

    # devices, gate bars and connectors
    foreach row [dict keys $devices] {
        foreach part [dict keys [dict get $devices $row]] {
            set device [dict get $devices $row $part]
            set ox $origin($row,$part,x)
            set oy $origin($row,$part,y)
            place $device $ox $oy
            set reach [expr {$ox + [tcl::mathfunc::max {*}[lmap pad [shape $device pads] {lindex $pad 2}]]}]
            set cx $connector($row,$part)
            foreach side {bottom top} {
                set bary($side) [expr {$oy + [pad_row $device $side]}]
                rect m1 [expr {$cx - $link / 2}] [expr {$bary($side) - $bar / 2}] $reach [expr {$bary($side) + $bar / 2}]
            }
            rect m1 [expr {$cx - $link / 2}] $bary(bottom) [expr {$cx + $link / 2}] $bary(top)

            # source and drain vias: even strips to a, odd strips to b, a dummy's all to b
            set index 0
            foreach strip [shape $device strips] {
                set net [expr {$part eq "dummy" || $index % 2 ? "b" : "a"}]
                set sx [expr {$ox + $strip}]
                # the strip is narrower than via1, so the via gets a pad that reaches past it along the strip
                rect m1 [expr {$sx - $bus / 2}] [expr {$buses($row,$net) - $inset}] [expr {$sx + $bus / 2}] [expr {$buses($row,$net) + $inset}]
                via via1 $sx $buses($row,$net) 0
                if {$fingers == 1} {
                    rect m2 [expr {$sx - $bus / 2}] [expr {$buses($row,$net) - $inset}] [expr {$sx + $bus / 2}] [expr {$buses($row,$net) + $inset}]
                }
                lappend reached($row,$net) [expr {$ox + $strip}]
                incr index
            }
        }
    }

    # buses, each run out to its column
    set half [expr {[u 0.26] / 2 + ($fingers > 1 ? [u 0.03] : 0)}]
    set past [expr {[u 0.28] / 2 + [u 0.05]}]
    foreach row [dict keys $devices] {
        foreach net {a b} {
            set xs [lsort -integer [concat $reached($row,$net) $x($net)]]
            set x1 [expr {[lindex $xs 0] - ($x($net) == [lindex $xs 0] ? $past : $half)}]
            set x2 [expr {[lindex $xs end] + ($x($net) == [lindex $xs end] ? $past : $half)}]
            rect m2 $x1 [expr {$buses($row,$net) - $bus / 2}] $x2 [expr {$buses($row,$net) + $bus / 2}]
            # the bus is narrower than via2, so the via gets a pad that reaches past it along the bus
            set cut [expr {[u 0.28] / 2}]
            rect m2 [expr {$x($net) - $past}] [expr {$buses($row,$net) - $cut}] [expr {$x($net) + $past}] [expr {$buses($row,$net) + $cut}]
            via via2 $x($net) $buses($row,$net) 0
        }
    }

    # gate rails
    gate_rail $x(clk) $y(rail) $connector(n,main) $rail
    if {$withdummy} {
        gate_rail $x(clkb) $y(rail) $connector(n,dummy) $rail
    }
    if {$withp} {
        # the dummy's clk rail crosses the main PMOS bar, whose clkb leaves on a stub to a rail above
        set stub $connector(p,main)
        if {$withdummy} {
            gate_rail $x(clk) $y(inner) $connector(p,dummy) $rail
            rect m1 [expr {$stub - $link / 2}] $y(inner) [expr {$stub + $link / 2}] $y(outer)
        }
        gate_rail $x(clkb) $y(outer) $stub $rail
    }

    # columns
    set nets {a b clk}
    if {$withp || $withdummy} {
        lappend nets clkb
    }
    foreach net $nets {
        set box [list m3 [expr {$x($net) - $column / 2}] 0 [expr {$x($net) + $column / 2}] $height]
        rect {*}$box
        pin $cell [dict get $names $net] {*}$box
    }

    # tap strips: substrate or p-well under the NMOS row, n-well over the PMOS row
    set x1 [expr {$connect - [u 0.3]}]
    set middle [expr {($connect + $x(b)) / 2}]
    set taps {}
    if {$isolated} {
        # p-well tap on the a column
        set strip [tapstrip psd psc $x1 $y(ptap) $right]
        rect m1 [expr {$x(a) - [u 0.16]}] [lindex $strip 1] [lindex $strip 2] [lindex $strip 3]
        stack m1 m3 $x(a) $y(ptap)

        # n-well ring and deep n-well
        set left [expr {$x(a) - $ring}]
        set inner [expr {$right + [u 0.3]}]
        set outer [expr {$inner + $ring}]
        rect nwell $left 0 $x(a) $height
        rect nwell $inner 0 $outer $height
        rect nwell $left 0 $outer $ring
        set overhang [u 0.4]
        rect dnwell [expr {$left + $overhang}] $overhang [expr {$outer - $overhang}] [expr {$height - $overhang}]
        tapframe nsd nsc [expr {$left + $ring / 2}] [expr {$ring / 2}] [expr {$inner + $ring / 2}] $y(tap)
    } else {
        lappend taps vss psd psc $y(ptap)
    }
    if {$withp} {
        rect nwell [expr {$x1 - [u 0.3]}] $well [expr {$right + [u 0.3]}] $height
        lappend taps vdd nsd nsc $y(tap)
    }
    foreach {net diffusion contact level} $taps {
        set strip [tapstrip $diffusion $contact $x1 $level $right]
        stack m1 m3 $middle $level
        set pad [list m3 [expr {$middle - $column / 2}] [expr {$level - [u 0.35]}] [expr {$middle + $column / 2}] [expr {$level + [u 0.35]}]]
        rect {*}$pad
        pin $cell [dict get $names $net] {*}$pad
        pin $cell [dict get $names $net] m1 {*}$strip
    }
    return $cell
}

# centre height of a device's gate contact row, bottom or top
proc sinter::pad_row {device side} {
    set rows [lmap pad [shape $device pads] {expr {([lindex $pad 1] + [lindex $pad 3]) / 2}}]
    set rows [lsort -integer -unique $rows]
    return [expr {$side eq "bottom" ? [lindex $rows 0] : [lindex $rows end]}]
}

# A metal2 rail from a column to a gate connector, joined to the connector by via1 and to the column by via2.
proc sinter::gate_rail {column y connector width} {
    set past [expr {[u 0.28] / 2 + [u 0.05]}]
    set x1 [expr {min($column, $connector) - $past}]
    set x2 [expr {max($column, $connector) + $past}]
    rect m2 $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
    via via1 $connector $y
    via via2 $column $y 0
}

# A horizontal tap strip from x1 to x2 centred on y, with contacts up to metal1.
# Returns its metal1 box.
proc sinter::tapstrip {diffusion contact x1 y x2} {
    rect $diffusion $x1 [expr {$y - [u 0.205]}] $x2 [expr {$y + [u 0.205]}]
    rect $contact [expr {$x1 + [u 0.12]}] [expr {$y - [u 0.085]}] [expr {$x2 - [u 0.12]}] [expr {$y + [u 0.085]}]
    rect li [expr {$x1 + [u 0.04]}] [expr {$y - [u 0.085]}] [expr {$x2 - [u 0.04]}] [expr {$y + [u 0.085]}]
    rect mcon [expr {$x1 + [u 0.2]}] [expr {$y - [u 0.085]}] [expr {$x2 - [u 0.2]}] [expr {$y + [u 0.085]}]
    set box [list [expr {$x1 + [u 0.14]}] [expr {$y - [u 0.145]}] [expr {$x2 - [u 0.14]}] [expr {$y + [u 0.145]}]]
    rect m1 {*}$box
    return $box
}
