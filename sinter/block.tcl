namespace eval sinter {
    variable blocks {th th_nodummy}
    variable tapcell sky130_fd_sc_hd__tapvpwrvgnd_1
    # drawn($block) holds the sizes it was drawn from
    variable drawn
    array set drawn {}
}

proc sinter::block {name args} {
    variable blocks
    variable drawn
    set call sinter::block
    choice $call block $name $blocks
    set given [options $call [list -sizing [file join $sinter::home sizing values.tcl]] $args]
    set values [sizes $call [dict get $given -sizing]]
    if {[exists $name]} {
        if {![info exists drawn($name)] || $drawn($name) ne $values} {
            error "$call: the cell $name exists already, drawn from other sizes"
        }
        return $name
    }
    drawing {
        trackhold $name $values [expr {$name eq "th"}]
        set drawn($name) $values
        set name
    }
}

# The sizing file sets the array sizing; it is read in a scope of its own.
proc sinter::sizes {call path} {
    if {![file readable $path]} {
        error "$call: -sizing: cannot read '$path'"
    }
    if {[catch {source $path} problem]} {
        error "$call: -sizing: $path does not run: $problem"
    }
    if {![array exists sizing]} {
        error "$call: $path sets no array sizing"
    }
    set needed {th_n_dev th_p_dev th_fingers th_s1_n_w th_s1_n_l th_s1_p_w th_s1_p_l th_s2_n_w th_s2_n_l
        th_s2_p_w th_s2_p_l th_clamp_dev th_clamp_w th_clamp_l th_inv}
    foreach key $needed {
        if {![info exists sizing($key)]} {
            error "$call: $path lacks sizing($key)"
        }
    }
    return [lsort -stride 2 -index 0 [array get sizing]]
}

# An NMOS alone, laid out as a switch: drain d on the left column, source s and gate g as the tgate's b and clk.
proc sinter::nswitch {model width length fingers} {
    set call sinter::nswitch
    set model [model $call model $model n]
    set fingers [count $call fingers $fingers 1 64]
    set width [length $call width $width [kit $model wmin]]
    set finger [split_width $call width $width $fingers 1 [fingerroom $model $fingers]]
    set length [length $call length $length [kit $model lmin]]
    set cell sw_[dict get $sinter::models $model][tag $width]x[tag $length]_f$fingers
    if {[exists $cell]} {
        return $cell
    }
    drawing {
        switchcell $cell [dict create n [dict create model $model width $finger length $length dummy 0]] $fingers \
            {a d b s clk g vss vss}
    }
}

# The kit's standard cell: its size and the centres of its pin labels on locali, in internal units.
proc sinter::kitcell {name} {
    set root [expr {[info exists ::PDK_ROOT] ? $::PDK_ROOT : $::env(PDK_ROOT)}]
    set path [file join $root sky130A libs.ref sky130_fd_sc_hd mag $name.mag]
    if {![file readable $path]} {
        error "sinter: the kit has no cell $name (no $path)"
    }
    set channel [::open $path]
    set text [read $channel]
    close $channel
    if {![regexp {magscale 1 2} $text] || ![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text -> x1 y1 x2 y2]} {
        error "sinter: $path has no FIXED_BBOX on the expected scale"
    }
    set labels {}
    foreach {-> left lower right upper pin} [regexp -all -inline -line {^flabel locali \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $text] {
        dict lappend labels $pin [list [expr {($left + $right) / 2}] [expr {($lower + $upper) / 2}]]
    }
    return [dict create width [expr {$x2 - $x1}] height [expr {$y2 - $y1}] labels $labels]
}

# The first label of pin, by x, or the one nearest the height near.
proc sinter::pick {labels pin {near ""}} {
    if {![dict exists $labels $pin]} {
        error "sinter: the standard cell has no label for its pin $pin"
    }
    set places [lsort -integer -index 0 [dict get $labels $pin]]
    if {$near ne ""} {
        set places [lsort -real -command [list apply {{near a b} {
            expr {abs([lindex $a 1] - $near) - abs([lindex $b 1] - $near) < 0 ? -1 : 1}
        }} $near] $places]
    }
    return [lindex $places 0]
}

# A contact from a standard cell's locali pin up to metal3.
proc sinter::pinstack {x y} {
    via mcon $x $y
    stack m1 m3 $x $y
}

proc sinter::trackhold {cell values dummy} {
    variable tapcell
    set call sinter::block
    dict with values {}

    if {![regexp {^sky130_fd_sc_hd__(clk)?inv_\d+$} $th_inv]} {
        error "$call: sizing(th_inv) '$th_inv' is no sky130_fd_sc_hd inverter"
    }
    # the tgate draws its dummy at half the width of S2 and at its length
    foreach type {n p} {
        foreach {key value} [list w [expr {[set th_s2_${type}_w] / 2.0}] l [set th_s2_${type}_l]] {
            if {[info exists th_dummy_${type}_$key] && abs([set th_dummy_${type}_$key] - $value) > 1e-6} {
                error "$call: sizing(th_dummy_${type}_$key) is [set th_dummy_${type}_$key], but the dummy is drawn at $value"
            }
        }
    }
    if {![info exists th_clamp_fingers]} {
        set th_clamp_fingers 1
    }
    set common [list -ndev $th_n_dev -pdev $th_p_dev -fingers $th_fingers]
    set first [tgate -dummy none -w $th_s1_n_w -l $th_s1_n_l -pw $th_s1_p_w -pl $th_s1_p_l {*}$common]
    set second [tgate -dummy [expr {$dummy ? "half" : "none"}] -w $th_s2_n_w -l $th_s2_n_l -pw $th_s2_p_w -pl $th_s2_p_l {*}$common]
    set clamp [nswitch $th_clamp_dev $th_clamp_w $th_clamp_l $th_clamp_fingers]
    set inverter [kitcell $th_inv]
    set tap [kitcell $tapcell]

    start $cell
    set gap [u 1.5]
    set column [u 0.4]

    # placement: each side's switches and clamp, and the clock inverters between the sides
    set height 0
    foreach part [list $first $second $clamp] {
        set height [expr {max($height, [lindex [bbox $part] 3])}]
    }
    set rowwidth [expr {4 * [dict get $tap width] + 3 * [dict get $inverter width]}]
    set x 0
    set columns {}
    set straps {}
    foreach side {x y} input {vinp vinn} output {topx topy} {
        foreach part [list $first $second $clamp] role {first second clamp} {
            place $part $x 0
            set nets [dict get {
                first {a input b mid clk trkd clkb trkb vdd vdd}
                second {a mid b output clk trkd clkb trkb vdd vdd}
                clamp {d mid s vss g clampg}
            } $role]
            dict for {name places} [pins $part] {
                lassign [lindex $places 0] layer x1 y1 x2 y2
                if {$name eq "vss"} {
                    lassign [lindex $places 1] layer x1 y1 x2 y2
                    lappend straps [expr {$x + ($x1 + $x2) / 2}] $y2
                    continue
                }
                set net [string map [list input $input output $output mid mid$side] [dict get $nets $name]]
                lappend columns $net [expr {$x + ($x1 + $x2) / 2}] $y2
            }
            set x [expr {$x + [lindex [bbox $part] 2] + $gap}]
        }
        if {$side eq "x"} {
            set rowx $x
            set x [expr {$x + $rowwidth + $gap}]
        }
    }

    # clock inverters, tapped at both ends: tap, three inverters, two taps
    set rowy [expr {$height - [u 3.0]}]
    set x $rowx
    set chain {}
    foreach kind {tap inverter inverter inverter tap tap} {
        set name [expr {$kind eq "tap" ? $tapcell : $th_inv}]
        place $name $x $rowy
        if {$kind eq "inverter"} {
            lappend chain $x
        }
        set x [expr {$x + [dict get [set $kind] width]}]
    }
    set labels [dict get $inverter labels]
    lassign [pick $labels A] ax ay
    lassign [pick $labels Y $ay] yx yy
    set nets {trk trkb trkd clampg}
    foreach start $chain net [lrange $nets 0 2] next [lrange $nets 1 3] {
        if {$net eq "trk"} {
            # the input leaves to the left of the row, clear of the output's column
            set inx [expr {$start + $ax}]
            set iny [expr {$rowy + $ay}]
            set outside [expr {$rowx - [u 0.55]}]
            via mcon $inx $iny
            wire m1 [u 0.23] $outside $iny $inx $iny
            stack m1 m3 $outside $iny
            lappend columns trk $outside $iny
        }
        set outx [expr {$start + $yx}]
        set outy [expr {$rowy + $yy}]
        pinstack $outx $outy
        lappend columns $next $outx $outy
        set nextx [expr {$start + [dict get $inverter width] + $ax}]
        if {$start != [lindex $chain end]} {
            via mcon $nextx [expr {$rowy + $ay}]
            set link [u 0.23]
            wire m1 $link $outx $outy $nextx $outy
            if {$yy != $ay} {
                wire m1 $link $nextx $outy $nextx [expr {$rowy + $ay}]
            }
        }
    }
    set power [expr {$x - [dict get $tap width] / 2}]
    stack m1 m3 $power [expr {$rowy + [dict get $inverter height]}]
    lappend columns vdd $power [expr {$rowy + [dict get $inverter height]}]

    # channel: one metal4 track for each net that joins columns, metal3 columns up to it
    set pitch [u 0.8]
    set tracks {vss vdd midx midy trkb trkd clampg}
    set level [expr {$height + [u 0.9]}]
    foreach net $tracks {
        set y($net) $level
        set level [expr {$level + $pitch}]
    }
    foreach {net cx cy} $columns {
        if {[info exists y($net)]} {
            set end [expr {$y($net) + [u 0.25]}]
            via via3 $cx $y($net)
            lappend reach($net) $cx
        } else {
            set end [expr {$height + [u 0.5]}]
            set ends($net) [list $cx $end]
        }
        rect m3 [expr {$cx - $column / 2}] [expr {$cy - [u 0.2]}] [expr {$cx + $column / 2}] $end
    }

    # guard ring, tied to vss by the tap straps, the inverters' ground rail and the vss track
    set ring [ringpaint p {*}[bbox $cell]]
    set bottom [dict get $ring bottom]
    set strap [u 0.5]
    foreach {sx sy} $straps {
        rect m1 [expr {$sx - $strap / 2}] $bottom [expr {$sx + $strap / 2}] $sy
    }
    set middle [expr {$rowx + $rowwidth / 2}]
    rect m1 [expr {$middle - $strap}] $bottom [expr {$middle + $strap}] $rowy
    set reach(vss) [concat $reach(vss) [dict get $ring left] [dict get $ring right]]
    foreach side {left right} {
        set sx [dict get $ring $side]
        stack m1 m4 $sx $y(vss)
        rect m3 [expr {$sx - $column / 2}] [expr {$y(vss) - [u 0.35]}] [expr {$sx + $column / 2}] [expr {$y(vss) + [u 0.35]}]
    }
    set track [u 0.4]
    foreach net $tracks {
        set xs [lsort -integer $reach($net)]
        rect m4 [expr {[lindex $xs 0] - [u 0.25]}] [expr {$y($net) - $track / 2}] [expr {[lindex $xs end] + [u 0.25]}] [expr {$y($net) + $track / 2}]
    }

    # ports
    set places {}
    foreach net {vinp vinn trk topx topy} {
        lassign $ends($net) cx cy
        dict set places $net [list [list m3 [expr {$cx - $column / 2}] [expr {$cy - [u 0.6]}] [expr {$cx + $column / 2}] $cy]]
    }
    set left [lindex [lsort -integer $reach(vdd)] 0]
    dict set places vdd [list [list m4 [expr {$left - [u 0.25]}] [expr {$y(vdd) - $track / 2}] [expr {$left + [u 0.55]}] [expr {$y(vdd) + $track / 2}]]]
    lassign [dict get $ring pin] layer x1 y1 x2 y2
    dict set places vss [list [list m1 [expr {$x1 + [u 1]}] $y1 [expr {$x1 + [u 2]}] $y2]]
    set order {vinp vinn trk topx topy vdd vss}
    mark $order $places
    dict for {name place} $places {
        pin $cell $name {*}[lindex $place 0]
    }
    return $cell
}
