namespace eval sinter {
    variable blocks {th th_nodummy comparator cdac}
    # the sizing keys that each block's recipe reads
    variable blockkeys {
        trackhold {th_n_dev th_p_dev th_fingers th_s1_n_w th_s1_n_l th_s1_p_w th_s1_p_l th_s2_n_w th_s2_n_l
            th_s2_p_w th_s2_p_l th_clamp_dev th_clamp_w th_clamp_l th_inv th_delay th_pre_b th_drive_b th_pre_d th_drive_d}
        comparator {cmp_in_dev cmp_in_w cmp_in_l cmp_in_fingers cmp_in_pattern cmp_tail_w cmp_tail_l cmp_reset_w
            cmp_reset_l cmp_ltail_w cmp_ltail_l cmp_latch_n_w cmp_latch_p_w cmp_inject_w cmp_latch_l cmp_clkinv
            cmp_buffer cmp_nand}
        cdac {unit_w unit_l unit_nom_ff c_range_pf}
    }
    variable tapcell sky130_fd_sc_hd__tapvpwrvgnd_1
    # the kit's flow places tap cells 13 um apart, and no run of clock cells between two taps is longer
    variable tapspan 13.0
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
    set recipe [dict get {th trackhold th_nodummy trackhold comparator comparator cdac cdac} $name]
    set values [sizes $call [dict get $given -sizing] [dict get $sinter::blockkeys $recipe]]
    if {[exists $name]} {
        if {![info exists drawn($name)] || $drawn($name) ne $values} {
            error "$call: the cell $name exists already, drawn from other sizes"
        }
        return $name
    }
    drawing {
        if {$recipe eq "cdac"} {
            cdac $name $values [dict get $given -sizing]
        } elseif {$recipe eq "comparator"} {
            comparator $name $values
        } else {
            trackhold $name $values [expr {$name eq "th"}]
        }
        set drawn($name) $values
        set name
    }
}

# The sizing file sets the array sizing; it is read in a scope of its own.
proc sinter::sizes {call path needed} {
    if {![file readable $path]} {
        error "$call: -sizing: cannot read '$path'"
    }
    if {[catch {source $path} problem]} {
        error "$call: -sizing: $path does not run: $problem"
    }
    if {![array exists sizing]} {
        error "$call: $path sets no array sizing"
    }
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

# Input and output pin of a kit cell, each as {x y} about its origin; the output is taken at the
# input's height where it can be.
proc sinter::ends {kitcell output} {
    set labels [dict get $kitcell labels]
    set in [pick $labels A]
    return [list $in [pick $labels $output [lindex $in 1]]]
}

# Metal3 columns as a flat list of net and x: two of them must lie on one line or a column
# pitch apart, whatever their nets, so that neither the metal3 nor its vias come too close.
proc sinter::apart {columns pitch} {
    foreach {net x} $columns {
        foreach {other y} $columns {
            if {$x != $y && abs($x - $y) < $pitch} {
                return 0
            }
            if {$x == $y && $net ne $other} {
                return 0
            }
        }
    }
    return 1
}

# Gap lists for a row of count cells: one or two taps in front of the first, up to two between cells.
proc sinter::gapsets {count} {
    set sets {1 2}
    for {set index 1} {$index < $count} {incr index} {
        set sets [concat {*}[lmap set $sets {lmap gap {0 1 2} {linsert $set end $gap}}]]
    }
    return $sets
}

# The clock cells in two rows on a shared ground rail, the lower one upside down. kinds maps each
# kind of cell to its kit cell, its input (trk or the kind that drives it) and the clock line it
# drives, if any. A cell takes its input by metal1 from the cell before it, or from the trk column
# left of the rows when it is the first of its row; any other input rises on a column to its line's
# track, as every output that drives a line does. Taps go at both ends of a row and between cells
# wherever two columns would come too close. The narrowest arrangement wins, then the one with
# fewest taps. The result holds the cells of each row (top, bottom) as kind and x about the rows'
# left end, the links within rows, the kinds fed from the trk column, the pins that rise on
# columns, the x of the trk, vdd and vss columns, and the width.
proc sinter::clockrows {kinds layouts tap} {
    variable tapspan
    set span [u $tapspan]
    set step [dict get $tap width]
    # metal3 columns are 0.4 um wide and 0.3 um apart
    set pitch [u 0.7]
    set inlet [expr {-[u 0.55]}]
    set offsets {}
    dict for {kind entry} $kinds {
        lassign [dict get $entry ends] in out
        dict set offsets $kind [dict create in [lindex $in 0] out [lindex $out 0]]
    }

    set best ""
    foreach layout $layouts {
        # links, feeds and columns follow from the order in each row
        set links {}
        set fed {}
        set rising {}
        set usable 1
        foreach order $layout {
            foreach kind $order previous [concat {{}} [lrange $order 0 end-1]] {
                set input [dict get $kinds $kind input]
                if {$input eq $previous} {
                    lappend links $previous $kind
                } elseif {$input eq "trk" && $previous eq ""} {
                    lappend fed $kind
                } elseif {$input eq "trk"} {
                    lappend rising $kind in trk
                } elseif {[dict get $kinds $input line] ne ""} {
                    lappend rising $kind in [dict get $kinds $input line]
                } else {
                    set usable 0
                }
                if {[dict get $kinds $kind line] ne ""} {
                    lappend rising $kind out [dict get $kinds $kind line]
                }
            }
        }
        if {!$usable} {
            continue
        }

        set rows {}
        foreach order $layout {
            set options {}
            foreach gaps [gapsets [llength $order]] {
                set x 0
                set cells {}
                set taps {}
                set longest 0
                foreach kind $order count $gaps {
                    for {set index 0} {$index < $count} {incr index} {
                        lappend cells tap $x
                        lappend taps [expr {$x + $step / 2}]
                        incr x $step
                        set run $x
                    }
                    lappend cells $kind $x
                    set at($kind) $x
                    incr x [dict get $kinds $kind cell width]
                    set longest [expr {max($longest, $x - $run)}]
                }
                if {$longest > $span} {
                    continue
                }
                lappend cells tap $x
                lappend taps [expr {$x + $step / 2}]
                incr x $step
                set taken {}
                foreach {kind side net} $rising {
                    if {$kind in $order} {
                        lappend taken $net [expr {$at($kind) + [dict get $offsets $kind $side]}]
                    }
                }
                # a row whose own columns clash can pair with nothing
                if {![apart [concat trk $inlet vdd [expr {$step / 2}] $taken] $pitch]} {
                    continue
                }
                lappend options [dict create width $x cells $cells taps $taps columns $taken added [expr {[llength $taps] - 2}]]
            }
            lappend rows $options
        }

        foreach top [lindex $rows 0] {
            foreach bottom [lindex $rows 1] {
                set width [expr {max([dict get $top width], [dict get $bottom width])}]
                set added [expr {[dict get $top added] + [dict get $bottom added]}]
                if {$best ne "" && ($width > [dict get $best width] || ($width == [dict get $best width] && $added >= [dict get $best added]))} {
                    continue
                }
                # trk comes in left of the rows, vdd goes up from their first taps
                set taken [concat trk $inlet vdd [expr {$step / 2}] [dict get $top columns] [dict get $bottom columns]]
                if {![apart $taken $pitch]} {
                    continue
                }
                set vss ""
                foreach x [lsort -integer -unique [concat [dict get $top taps] [dict get $bottom taps]]] {
                    if {[apart [concat $taken vss $x] $pitch]} {
                        set vss $x
                        break
                    }
                }
                if {$vss ne ""} {
                    set best [dict create width $width added $added top [dict get $top cells] bottom [dict get $bottom cells] \
                        links $links fed $fed rising $rising trk $inlet vdd [expr {$step / 2}] vss $vss]
                }
            }
        }
    }
    if {$best eq ""} {
        error "sinter::block: the clock cells fit in no arrangement that keeps their metal3 columns apart"
    }
    return $best
}

# The clock cells by kind: trkb and trkd from chains of matched delay, S1 and the clamp behind the
# delay buffer. Each kind holds its kit cell, its input (trk or a kind), the line it drives, if any,
# and its input and output pins.
proc sinter::clockkinds {inverter delay pre_b drive_b pre_d drive_d} {
    set kinds {}
    foreach {kind model input line} [list \
        PB1 $pre_b trk "" PB2 $pre_b PB1 "" B $drive_b PB2 trkb \
        PD $pre_d trk "" D $drive_d PD trkd \
        Dly $delay trk "" S1B $inverter Dly s1b S1 $inverter S1B s1 C $inverter S1 clampg] {
        set kitcell [kitcell $model]
        dict set kinds $kind [dict create model $model cell $kitcell input $input line $line \
            ends [ends $kitcell [expr {$kind eq "Dly" ? "X" : "Y"}]]]
    }
    return $kinds
}

namespace eval sinter {
    # the two rows that the clock cells may take; PB1 PB2 B PD D on one row is left out because
    # Magic's GDS output then writes nsdm pieces into th beside the tap before PD, which fail nsdm.1
    variable clocklayouts {
        {{PD D PB1 PB2 B} {Dly S1B S1 C}}
        {{PB1 PB2 B C} {Dly S1B S1 PD D}}
        {{PB1 PB2 B} {PD D Dly S1B S1 C}}
        {{PB1 PB2 B} {Dly S1B S1 C PD D}}
    }
}

# A contact from a standard cell's locali pin up to metal3.
proc sinter::pinstack {x y} {
    via mcon $x $y
    stack m1 m3 $x $y
}

proc sinter::trackhold {cell values dummy} {
    variable tapcell
    variable clocklayouts
    set call sinter::block
    dict with values {}

    foreach key {th_inv th_pre_b th_drive_b th_pre_d th_drive_d} {
        if {![regexp {^sky130_fd_sc_hd__(clk)?inv_\d+$} [set $key]]} {
            error "$call: sizing($key) '[set $key]' is no sky130_fd_sc_hd inverter"
        }
    }
    if {![regexp {^sky130_fd_sc_hd__(clkdlybuf4s\d+|dlygate4sd\d+|dlymetal6s\d+s)_\d+$} $th_delay]} {
        error "$call: sizing(th_delay) '$th_delay' is no sky130_fd_sc_hd delay buffer"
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
    if {![info exists th_s2_n_body]} {
        set th_s2_n_body vss
    }
    choice $call sizing(th_s2_n_body) $th_s2_n_body {vss inner}
    set common [list -ndev $th_n_dev -pdev $th_p_dev -fingers $th_fingers]
    set first [tgate -dummy none -w $th_s1_n_w -l $th_s1_n_l -pw $th_s1_p_w -pl $th_s1_p_l {*}$common]
    set second [tgate -dummy [expr {$dummy ? "half" : "none"}] -w $th_s2_n_w -l $th_s2_n_l -pw $th_s2_p_w -pl $th_s2_p_l {*}$common \
        -nbody [expr {$th_s2_n_body eq "inner" ? "a" : "vss"}]]
    set clamp [nswitch $th_clamp_dev $th_clamp_w $th_clamp_l $th_clamp_fingers]
    set kinds [clockkinds $th_inv $th_delay $th_pre_b $th_drive_b $th_pre_d $th_drive_d]
    set tap [kitcell $tapcell]
    set rows [clockrows $kinds $clocklayouts $tap]

    start $cell
    set gap [u 1.5]
    # an S2 in a deep n-well keeps 4.1 um from its neighbours, because nwell.7 asks 4.5 um from the
    # deep n-well to any other n-well and the deep n-well lies 0.4 um inside S2's edge
    set apart [expr {$th_s2_n_body eq "inner" ? [u 4.1] : $gap}]
    set column [u 0.4]

    # placement: each side's switches and clamp, and the clock cells between the sides
    set height 0
    foreach part [list $first $second $clamp] {
        set height [expr {max($height, [lindex [bbox $part] 3])}]
    }
    set rowwidth [expr {[dict get $rows width] + [dict get $tap width]}]
    set x 0
    set columns {}
    set straps {}
    foreach side {x y} input {vinp vinn} output {topx topy} {
        foreach part [list $first $second $clamp] role {first second clamp} {
            if {$role eq "second"} {
                set x [expr {$x - $gap + $apart}]
            }
            place $part $x 0
            set nets [dict get {
                first {a input b mid clk s1 clkb s1b vdd vdd}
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
            set x [expr {$x + [lindex [bbox $part] 2] + ($role eq "second" ? $apart : $gap)}]
        }
        if {$side eq "x"} {
            set rowx $x
            set x [expr {$x + $rowwidth + $gap}]
        }
    }

    # clock rows on a shared ground rail, the lower one upside down
    set rowy [expr {$height - [u 3.0]}]
    set rowheight [dict get $tap height]
    foreach row {top bottom} orientation {"" v} sign {1 -1} {
        foreach {kind x} [dict get $rows $row] {
            if {$kind eq "tap"} {
                place $tapcell [expr {$rowx + $x}] $rowy $orientation
                continue
            }
            place [dict get $kinds $kind model] [expr {$rowx + $x}] $rowy $orientation
            foreach side {in out} place [dict get $kinds $kind ends] {
                lassign $place px py
                set pin($kind,$side) [list [expr {$rowx + $x + $px}] [expr {$rowy + $sign * $py}]]
            }
        }
    }
    set link [u 0.23]

    # trk reaches the first cell of each row from a column left of the rows
    set outside [expr {$rowx + [dict get $rows trk]}]
    set heights {}
    foreach kind [dict get $rows fed] {
        lassign $pin($kind,in) inx iny
        via mcon $inx $iny
        wire m1 $link $outside $iny $inx $iny
        lappend heights $iny
    }
    set heights [lsort -integer $heights]
    set upper [lindex $heights end]
    if {[llength $heights] > 1} {
        wire m1 $link $outside [lindex $heights 0] $outside $upper
    }
    stack m1 m3 $outside $upper
    lappend columns trk $outside $upper

    # links within a row, then every clock line up on its own column
    foreach {from to} [dict get $rows links] {
        lassign $pin($from,out) outx outy
        lassign $pin($to,in) inx iny
        via mcon $outx $outy
        via mcon $inx $iny
        wire m1 $link $outx $outy $inx $outy
        if {$outy != $iny} {
            wire m1 $link $inx $outy $inx $iny
        }
    }
    foreach {kind side net} [dict get $rows rising] {
        lassign $pin($kind,$side) px py
        pinstack $px $py
        lappend columns $net $px $py
    }

    # supplies: vdd from both outer rails, vss from the shared rail
    set vddx [expr {$rowx + [dict get $rows vdd]}]
    foreach py [list [expr {$rowy + $rowheight}] [expr {$rowy - $rowheight}]] {
        stack m1 m3 $vddx $py
    }
    lappend columns vdd $vddx [expr {$rowy - $rowheight}]
    set vssx [expr {$rowx + [dict get $rows vss]}]
    stack m1 m3 $vssx $rowy
    lappend columns vss $vssx $rowy

    # channel: one metal4 track for each net that joins columns, metal3 columns up to it;
    # the two inner nodes stay on their own sides and share a level
    set pitch [u 0.8]
    set levels {vss vdd {midx midy} trkb trkd s1b s1 clampg}
    if {"trk" in [lmap {kind side net} [dict get $rows rising] {set net}]} {
        lappend levels trk
    }
    set tracks [concat {*}$levels]
    set level [expr {$height + [u 0.9]}]
    foreach nets $levels {
        foreach net $nets {
            set y($net) $level
        }
        set level [expr {$level + $pitch}]
    }
    foreach {net cx cy} $columns {
        if {$net eq "trk" && $cx == $outside} {
            # the port column of trk carries the pin and goes on up to the trk track, if there is one
            set ends($net) [list $cx [expr {$height + [u 0.5]}]]
            set end [lindex $ends($net) 1]
            if {[info exists y($net)]} {
                set end [expr {$y($net) + [u 0.25]}]
                via via3 $cx $y($net)
                lappend reach($net) $cx
            }
        } elseif {[info exists y($net)]} {
            set end [expr {$y($net) + [u 0.25]}]
            via via3 $cx $y($net)
            lappend reach($net) $cx
        } else {
            set end [expr {$height + [u 0.5]}]
            set ends($net) [list $cx $end]
        }
        rect m3 [expr {$cx - $column / 2}] [expr {$cy - [u 0.2]}] [expr {$cx + $column / 2}] $end
    }

    # guard ring, tied to vss by the tap straps and the vss track
    set ring [ringpaint p {*}[bbox $cell]]
    set bottom [dict get $ring bottom]
    set strap [u 0.5]
    foreach {sx sy} $straps {
        rect m1 [expr {$sx - $strap / 2}] $bottom [expr {$sx + $strap / 2}] $sy
    }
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

# Both arrays in one ring and shield, each with the sizing's range capacitor in whole units.
proc sinter::cdac {name values sizing} {
    set arrays [cappair -dev cap_mim_m3_1 -bits 8 -pattern centroid -dummies 1 -shield m2 \
        -range [rangeunits $values] -sizing $sizing]
    set ports [list topx topy]
    foreach prefix {x y} {
        lappend ports {*}[lmap line [capports 8] {expr {"$prefix$line"}}]
    }
    expose $arrays $name [concat $ports vss]
}
