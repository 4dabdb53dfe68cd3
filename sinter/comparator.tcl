namespace eval sinter {
    # the pairs from left to right, each with the nets of its tracks (a tracks above the row, b below)
    variable cmprow {
        tail {ga clk gb clk da tail db tail sa vss sb vss}
        input {ga vinp gb vinn da dn db dp sa tail sb tail}
        reset {ga clk gb clk da dn db dp sa vdd sb vdd}
        inject {ga dn gb dp da lp db ln sa vss sb vss}
        latchn {ga ln gb lp da lp db ln sa vss sb vss}
        latchp {ga ln gb lp da lp db ln sa ltail sb ltail}
        ltail {ga clkb gb clkb da ltail db ltail sa vdd sb vdd}
    }
    # metal3 bridges across the gap between neighbours, track of the left pair to track of the right
    # one; a joined bridge also ties its a and b sides together in the gap
    variable cmpbridges {
        tail input {da sa db sb} joined
        input reset {da da db db} apart
        reset inject {da ga db gb} apart
        inject latchn {da da db db} apart
        latchn latchp {da da db db} apart
        latchp ltail {sa da sb db} joined
    }
    # metal4 columns over each pair: net, place, the tracks it lands on, and where it goes on to.
    # A ring column stands on each side of the pair's ring and ties the tracks to the ring.
    # The latch pairs cross their gates on two columns of equal length, each over one track of
    # the other net.
    variable cmpcolumns {
        tail {{clk centre {ga gb} {line a line b}} {vss ring {sa sb} {}}}
        input {{vinp centre ga {edge a}} {vinn centre gb {edge b}}}
        reset {{clk centre {ga gb} {line a line b}} {vdd ring {sa sb} {line a line b}}}
        inject {{vss ring {sa sb} {}}}
        latchn {{vss ring {sa sb} {}} {lp left {da gb} {}} {ln right {ga db} {}}}
        latchp {{lp left {da gb} {line a}} {ln right {ga db} {line b}}}
        ltail {{clkb centre {ga gb} {line a line b}} {vdd ring {sa sb} {line a line b}}}
    }
    # channel lines from the row outward, in this order where they overlap
    variable cmplines {lp ln clkb vdd clk sb rb outp outn}
}

# A pair from sizing keys. settings holds option, value and key (empty for a value of the recipe);
# a value that the pair refuses is reported under its key.
proc sinter::sizedpair {call settings} {
    set arguments {}
    set names {}
    foreach {option value key} $settings {
        lappend arguments $option $value
        if {$key ne ""} {
            lappend names $option sizing($key)
        }
    }
    if {[catch {pair {*}$arguments} found]} {
        set message [regsub {^sinter::pair: } $found {}]
        foreach {option name} $names {
            set pattern [string map [list OPTION $option] {(^|[ (])OPTION(?=[ ,;)]|$)}]
            regsub -all -- $pattern $message "\\1$name" message
        }
        error "$call: $message"
    }
    return $found
}

# Levels of the channel lines on one side. lines holds net, x1, x2 and the lowest level the line may
# take; each line takes the lowest free level from there, keeping room from every line on that level.
proc sinter::levels {lines room} {
    set held {}
    set found {}
    foreach {net x1 x2 floor} $lines {
        set level $floor
        while {1} {
            set free 1
            foreach {a b} [expr {[dict exists $held $level] ? [dict get $held $level] : {}}] {
                if {$x1 < $b + $room && $x2 > $a - $room} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
            incr level
        }
        dict lappend held $level $x1 $x2
        dict set found $net $level
    }
    return $found
}

# Vertical wires of one layer as net, x, y1 and y2: two of different nets whose spans overlap must
# lie at least pitch apart.
proc sinter::spaced {wires pitch what} {
    foreach {net x y1 y2} $wires {
        foreach {other ox oy1 oy2} $wires {
            if {$net ne $other && abs($x - $ox) < $pitch && $y1 < $oy2 && $y2 > $oy1} {
                error "sinter::block: the $what of $net and $other lie [format %g [expr {abs($x - $ox) * $sinter::step}]] um apart"
            }
        }
    }
}

# The label of a kit cell's pin where its contact pads keep clear of the rails: the one nearest the
# middle of the cell, the lower and then the leftmost of equals. Returns {x y} about the cell's origin.
proc sinter::landing {kitcell pin} {
    set labels [dict get $kitcell labels]
    if {![dict exists $labels $pin]} {
        error "sinter: the standard cell has no label for its pin $pin"
    }
    # a pad of 0.32 um keeps 0.14 um from rails that reach 0.24 um into the cell
    set middle [expr {[dict get $kitcell height] / 2}]
    set clear [u 0.54]
    set places [lsort -integer -index 0 [dict get $labels $pin]]
    set places [lsort -integer -index 1 $places]
    set best ""
    foreach place $places {
        set y [lindex $place 1]
        if {$y < $clear || $y > [dict get $kitcell height] - $clear} {
            continue
        }
        if {$best eq "" || abs($y - $middle) < abs([lindex $best 1] - $middle)} {
            set best $place
        }
    }
    if {$best eq ""} {
        error "sinter: the pin $pin of the standard cell has no label clear of the rails"
    }
    return $best
}

proc sinter::comparator {cell values} {
    variable tapcell
    variable cmprow
    variable cmpbridges
    variable cmpcolumns
    variable cmplines
    set call sinter::block
    dict with values {}

    # kit cells
    foreach key {cmp_clkinv cmp_buffer} {
        if {![regexp {^sky130_fd_sc_hd__(clk)?inv_\d+$} [set $key]]} {
            error "$call: sizing($key) '[set $key]' is no sky130_fd_sc_hd inverter"
        }
    }
    if {![regexp {^sky130_fd_sc_hd__nand2_\d+$} $cmp_nand]} {
        error "$call: sizing(cmp_nand) '$cmp_nand' is no sky130_fd_sc_hd two-input NAND"
    }
    foreach key {cmp_clkinv cmp_buffer cmp_nand} {
        if {[catch {kitcell [set $key]} found]} {
            error "$call: sizing($key): $found"
        }
        set kit($key) $found
    }
    set tap [kitcell $tapcell]

    # pairs
    model $call sizing(cmp_in_dev) $cmp_in_dev n
    set made(input) [sizedpair $call [list -dev $cmp_in_dev cmp_in_dev -w $cmp_in_w cmp_in_w -l $cmp_in_l cmp_in_l \
        -fingers $cmp_in_fingers cmp_in_fingers -pattern $cmp_in_pattern cmp_in_pattern -dummies 1 {} -ring p {}]]
    foreach {role model width length} {
        tail nfet_01v8 cmp_tail_w cmp_tail_l
        reset pfet_01v8 cmp_reset_w cmp_reset_l
        inject nfet_01v8 cmp_inject_w cmp_latch_l
        latchn nfet_01v8 cmp_latch_n_w cmp_latch_l
        latchp pfet_01v8 cmp_latch_p_w cmp_latch_l
        ltail pfet_01v8 cmp_ltail_w cmp_ltail_l
    } {
        set made($role) [sizedpair $call [list -dev $model {} -w [set $width] $width -l [set $length] $length \
            -fingers 1 {} -pattern ABAB {} -dummies 1 {} -ring [expr {[string index $model 0] eq "n" ? "p" : "n"}] {}]]
    }

    start $cell
    set gap [u 1.5]
    set half [u 0.2]
    set pitch [u 0.7]

    # placement: every pair on the row's axis, y = 0
    set x 0
    set high 0
    foreach {role nets} $cmprow {
        set pair $made($role)
        set places [pins $pair]
        lassign [bbox $pair] bx1 by1 bx2 by2
        set centre {}
        foreach name {ga gb} {
            lassign [lindex [dict get $places $name] 0] layer x1 y1 x2 y2
            lappend centre [expr {($y1 + $y2) / 2}]
        }
        set dx [expr {$x - $bx1}]
        set dy [expr {-([lindex $centre 0] + [lindex $centre 1]) / 2}]
        place $pair $dx $dy
        identify $role
        foreach name {ga gb da db sa sb} {
            lassign [lindex [dict get $places $name] 0] layer x1 y1 x2 y2
            set track($role,$name) [list [expr {$dx + $x1}] [expr {$dy + ($y1 + $y2) / 2}] [expr {$dx + $x2}]]
            set net($role,$name) [dict get $nets $name]
        }
        set body [expr {[dict exists $places vss] ? "vss" : "vdd"}]
        lassign [lindex [dict get $places $body] 0] layer x1 y1 x2 y2
        set ring($role) [list [expr {$dx + $x1}] [expr {$dx + $x2}] [expr {$body eq "vss" ? "p" : "n"}]]
        set ringy($role) [list [expr {$dy + ($y1 + $y2) / 2}] [expr {$dy + $by2 - ($y1 + $y2) / 2 + $by1}]]
        set edge($role) [list $x [expr {$x + $bx2 - $bx1}]]
        set high [expr {max($high, $dy + $by2, -($dy + $by1))}]
        set x [expr {$x + $bx2 - $bx1 + $gap}]
    }

    # bridges in the gaps, each leg on its track's height
    foreach {left right legs kind} $cmpbridges {
        set middle [expr {([lindex $edge($left) 1] + [lindex $edge($right) 0]) / 2}]
        set ys {}
        foreach {from to} $legs {
            if {$net($left,$from) ne $net($right,$to)} {
                error "sinter: the bridge from $left $from to $right $to joins $net($left,$from) to $net($right,$to)"
            }
            lassign $track($left,$from) -> yl xl
            lassign $track($right,$to) xr yr
            set leg [list [expr {$xl - 2 * $half}] [expr {$yl - $half}] [expr {$middle + $half}] [expr {$yl + $half}]]
            rect m3 {*}$leg
            rect m3 [expr {$middle - $half}] [expr {$yr - $half}] [expr {$xr + 2 * $half}] [expr {$yr + $half}]
            rect m3 [expr {$middle - $half}] [expr {min($yl, $yr) - $half}] [expr {$middle + $half}] [expr {max($yl, $yr) + $half}]
            lappend ys $yl $yr
            set bridge($net($left,$from)) $leg
        }
        if {$kind eq "joined"} {
            set ys [lsort -integer $ys]
            rect m3 [expr {$middle - $half}] [expr {[lindex $ys 0] - $half}] [expr {$middle + $half}] [expr {[lindex $ys end] + $half}]
        }
    }

    # metal4 columns over the pairs; their channel lines come later
    set columns {}
    set offset [u 0.4]
    foreach {role nets} $cmprow {
        lassign $edge($role) x1 x2
        set centre [expr {($x1 + $x2) / 2}]
        foreach column [dict get $cmpcolumns $role] {
            lassign $column wire place landing onward
            switch -- $place {
                centre { set xs [list $centre] }
                left { set xs [list [expr {$centre - $offset}]] }
                right { set xs [list [expr {$centre + $offset}]] }
                ring { set xs [lrange $ring($role) 0 1] }
            }
            set points {}
            foreach name $landing {
                if {$net($role,$name) ne $wire} {
                    error "sinter: the $wire column of $role lands on $name, which is $net($role,$name)"
                }
                lappend points track [lindex $track($role,$name) 1]
            }
            if {$place eq "ring"} {
                lappend points ring 0
            }
            foreach cx $xs {
                lappend columns $wire $cx [concat $points $onward]
            }
        }
    }

    # cell rows right of the pairs on a shared ground rail at the axis, the lower one upside down. The
    # clock inverter has no partner in the lower row; it sits right of the NAND, so that its risers
    # cross neither lp nor ln, and clk and clkb reach it in both channels.
    set rowx [expr {[lindex $edge(ltail) 1] + [u 2.0]}]
    set step [dict get $tap width]
    set rowheight [dict get $tap height]
    set risers {}
    foreach side {a b} sign {1 -1} orientation {"" v} {
        set kinds [list tap buffer nand]
        if {$side eq "a"} {
            lappend kinds clkinv
        }
        lappend kinds tap
        set x $rowx
        set run 0
        set spare 0
        foreach kind $kinds {
            if {$kind ne "tap"} {
                set key [dict get {buffer cmp_buffer nand cmp_nand clkinv cmp_clkinv} $kind]
                set pins {}
                foreach pin [expr {$kind eq "nand" ? {A B Y} : {A Y}}] {
                    dict set pins $pin [landing $kit($key) $pin]
                }
                set xs [lsort -integer [lmap {pin place} $pins {lindex $place 0}]]
            }
            # a tap goes between two cells whose pins would come too close for their risers
            if {$kind eq "tap" || $spare + [lindex $xs 0] < [u 0.46]} {
                place $tapcell $x 0 $orientation
                identify tap_${side}[incr taps($side)]
                set run 0
                incr x $step
                set spare $step
                if {$kind eq "tap"} {
                    continue
                }
            }
            set model [set $key]
            place $model $x 0 $orientation
            identify [dict get {a,buffer xbufp b,buffer xbufn a,nand xsrp b,nand xsrn a,clkinv xclkb} $side,$kind]
            dict for {pin place} $pins {
                lassign $place px py
                set at($side,$kind,$pin) [list [expr {$x + $px}] [expr {$sign * $py}]]
            }
            set width [dict get $kit($key) width]
            set spare [expr {$width - [lindex $xs end]}]
            incr x $width
            incr run $width
            if {$run > [u $sinter::tapspan]} {
                error "$call: sizing($key) '$model' makes a run of cells over the tap span of $sinter::tapspan um"
            }
        }
        set rowend($side) $x
        lappend risers vdd [expr {$rowx + $step / 2}] [list rail [expr {$sign * $rowheight}] line $side]
    }
    foreach {side kind pin name} {
        a buffer A lp a buffer Y sb a nand A sb a nand B outn a nand Y outp
        b buffer A ln b buffer Y rb b nand A rb b nand B outp b nand Y outn
    } {
        lassign $at($side,$kind,$pin) px py
        lappend risers $name $px [list pin $py line $side]
    }
    foreach pin {A Y} name {clk clkb} {
        lassign $at(a,clkinv,$pin) px py
        lappend risers $name $px [list pin $py line a line b]
    }
    # outp and outn cross between the rows on two risers right of them, so the SR latch is not
    # mirrored; it follows the buffers and adds no offset
    set right [expr {max($rowend(a), $rowend(b)) + [u 0.5]}]
    foreach name {outp outn} {
        lappend risers $name $right {line a line b}
        incr right $pitch
    }

    # channel lines: x extents from what lands on them, the port lines run out to the cell's edge
    set far [expr {1 << 40}]
    foreach side {a b} {
        foreach {name cx points} [concat $columns $risers] {
            foreach {kind where} $points {
                if {$kind eq "line" && $where eq $side} {
                    dict lappend reach($side) $name $cx
                }
            }
        }
        dict lappend reach($side) clk -$far
        dict lappend reach($side) vdd $far
    }
    dict lappend reach(a) outp $far
    dict lappend reach(a) outn $far

    # pair lines clear the tallest pair, lines over the rows alone only the rows
    set base [expr {max($high + [u 0.3], $rowheight + [u 0.4])}]
    set lowest [expr {-int(floor(($base - $rowheight - [u 0.4]) / double($pitch)))}]
    foreach side {a b} {
        set lines {}
        foreach name $cmplines {
            if {![dict exists $reach($side) $name]} {
                continue
            }
            set xs [lsort -integer [dict get $reach($side) $name]]
            lappend lines $name [lindex $xs 0] [lindex $xs end] [expr {[lindex $xs 0] < $rowx ? 0 : $lowest}]
        }
        set sign [expr {$side eq "a" ? 1 : -1}]
        dict for {name level} [levels $lines [expr {2 * $half + [u 0.3]}]] {
            set liney($side,$name) [expr {$sign * ($base + $level * $pitch)}]
        }
    }

    # lines, the parts between their landings
    set top 0
    foreach side {a b} {
        dict for {name xs} $reach($side) {
            set xs [lsort -integer [lmap value $xs {expr {abs($value) == $far ? [continue] : $value}}]]
            set ly $liney($side,$name)
            rect m3 [expr {[lindex $xs 0] - $half}] [expr {$ly - $half}] [expr {[lindex $xs end] + $half}] [expr {$ly + $half}]
            set top [expr {max($top, abs($ly) + $half)}]
        }
    }

    # columns and risers
    set wires(m4) {}
    set wires(m2) {}
    foreach {layer list} [list m4 $columns m2 $risers] {
        foreach {name cx points} $list {
            set ys {}
            set width [expr {$layer eq "m4" ? 2 * $half : [u 0.2]}]
            foreach {kind where} $points {
                switch -- $kind {
                    track { via via3 $cx $where; lappend ys $where }
                    ring {
                        # the stack's metal3 is a pad of its own, lengthened to the metal3 area rule
                        stack m1 m4 $cx $where
                        rect m3 [expr {$cx - [u 0.19]}] [expr {$where - [u 0.35]}] [expr {$cx + [u 0.19]}] [expr {$where + [u 0.35]}]
                        lappend ys $where
                    }
                    line {
                        set ly $liney($where,$name)
                        via [expr {$layer eq "m4" ? "via3" : "via2"}] $cx $ly
                        lappend ys $ly
                    }
                    edge { lappend ys [expr {$where eq "a" ? $top : -$top}]; set port($name) [list $cx $where] }
                    pin { via mcon $cx $where; via via1 $cx $where; lappend ys $where }
                    rail { via via1 $cx $where; lappend ys $where }
                }
            }
            # a metal4 column runs on past its end vias, a riser ends under their pads
            set ys [lsort -integer $ys]
            set past [expr {$layer eq "m4" ? $half : 0}]
            set y1 [expr {[lindex $ys 0] - $past}]
            set y2 [expr {[lindex $ys end] + $past}]
            rect $layer [expr {$cx - $width / 2}] $y1 [expr {$cx + $width - $width / 2}] $y2
            lappend wires($layer) $name $cx [expr {$y1 - $half}] [expr {$y2 + $half}]
        }
    }
    spaced $wires(m4) [u 0.7] "metal4 columns"
    spaced $wires(m2) [u 0.46] "metal2 risers"

    # guard ring round the block, tied to the ring of every NMOS pair above and below it, to the rows'
    # ground rail, and through it to the ground of the sources
    set outer [ringpaint p {*}[bbox $cell]]
    set strap [u 0.5]
    foreach {role nets} $cmprow {
        lassign $ring($role) x1 x2 type
        if {$type ne "p"} {
            continue
        }
        set cx [expr {($x1 + $x2) / 2}]
        lassign $ringy($role) lower upper
        rect m1 [expr {$cx - $strap / 2}] [dict get $outer bottom] [expr {$cx + $strap / 2}] $lower
        rect m1 [expr {$cx - $strap / 2}] $upper [expr {$cx + $strap / 2}] [dict get $outer top]
    }
    set rail [expr {[u 0.48] / 2}]
    rect m1 [expr {max($rowend(a), $rowend(b)) - $step / 2}] -$rail [dict get $outer right] $rail
    # the ring of the latch PMOS reaches vdd through the ring of the latch tail
    rect m1 [lindex $ring(latchp) 1] [expr {-$strap / 2}] [lindex $ring(ltail) 0] [expr {$strap / 2}]

    # port lines out to the edge
    set rim [u 0.205]
    set left [expr {[dict get $outer left] - $rim}]
    set right [expr {[dict get $outer right] + $rim}]
    set places {}
    foreach side {a b} {
        dict for {name xs} $reach($side) {
            set ly $liney($side,$name)
            set finite [lsort -integer [lmap value $xs {expr {abs($value) == $far ? [continue] : $value}}]]
            if {-$far in $xs} {
                rect m3 $left [expr {$ly - $half}] [lindex $finite 0] [expr {$ly + $half}]
                if {$side eq "a"} {
                    dict set places $name [list [list m3 $left [expr {$ly - $half}] [expr {$left + [u 0.6]}] [expr {$ly + $half}]]]
                }
            }
            if {$far in $xs} {
                rect m3 [lindex $finite end] [expr {$ly - $half}] $right [expr {$ly + $half}]
                if {$side eq "a"} {
                    dict set places $name [list [list m3 [expr {$right - [u 0.6]}] [expr {$ly - $half}] $right [expr {$ly + $half}]]]
                }
            }
        }
    }
    foreach name {vinp vinn} {
        lassign $port($name) cx where
        set y [expr {$where eq "a" ? [dict get $outer top] + $rim : [dict get $outer bottom] - $rim}]
        set end [expr {$where eq "a" ? $y - [u 0.6] : $y + [u 0.6]}]
        rect m4 [expr {$cx - $half}] [expr {$where eq "a" ? $top : $y}] [expr {$cx + $half}] [expr {$where eq "a" ? $y : -$top}]
        dict set places $name [list [list m4 [expr {$cx - $half}] [expr {min($y, $end)}] [expr {$cx + $half}] [expr {max($y, $end)}]]]
    }
    lassign [dict get $outer pin] layer x1 y1 x2 y2
    dict set places vss [list [list m1 [expr {$x1 + [u 1]}] $y1 [expr {$x1 + [u 2]}] $y2]]

    # ports, then the inner nets that the benches probe
    mark {vinp vinn clk outp outn vdd vss} $places
    dict for {name place} $places {
        pin $cell $name {*}[lindex $place 0]
    }
    foreach name {dn dp lp ln} {
        box values {*}$bridge($name)
        label $name c m3
    }
    return $cell
}
