namespace eval sinter {
    variable capdevices {cap_mim_m3_1}
    variable capbits {3 10}
    variable caprange 4096
    variable capdummies 2
    # unit sides: the MIM's own minimum (capm.1), and a bound on the cell's size
    variable capleast 1.0
    variable capmost 10.0
}

proc sinter::caparray {args} {
    set call sinter::caparray
    set plan [capplan $call $args]
    dict with plan {}
    set grid [capring [capframe $call $core $range] $dummies]
    set cell [capname $plan]
    if {[exists $cell]} {
        return $cell
    }
    drawing {
        capdraw $cell $unit $grid [list [dict create top top prefix "" trunks left]] $shield $bits
    }
}

# The two arrays of the ADC side by side, Y the mirror image of X, in one dummy ring and one shield.
proc sinter::cappair {args} {
    set call sinter::cappair
    set plan [capplan $call $args]
    dict with plan {}
    set both {}
    foreach row [capframe $call $core $range] {
        set left [lmap entry $row {capside $entry 0}]
        set right [lmap entry [lreverse $row] {capside $entry 1}]
        lappend both [concat $left $right]
    }
    set grid [capring $both $dummies]
    set cell [capname $plan]_xy
    if {[exists $cell]} {
        return $cell
    }
    drawing {
        capdraw $cell $unit $grid [list [dict create top topx prefix x trunks left] \
            [dict create top topy prefix y trunks right]] $shield $bits
    }
}

proc sinter::capname {plan} {
    dict with plan {}
    return caparray_${bits}b_${pattern}_d${dummies}_${shield}[expr {$range ? "_r$range" : ""}]_u[tag [lindex $unit 0]]x[tag [lindex $unit 1]]
}

proc sinter::capside {entry side} {
    if {[lindex $entry 0] eq "d"} {
        return $entry
    }
    return [lreplace $entry 1 1 $side]
}

# options and checks shared by both calls; the unit comes from the sizing
proc sinter::capplan {call arguments} {
    variable capdevices
    set defaults [list -dev "" -bits "" -pattern centroid -dummies 1 -shield m2 -range 0 \
        -sizing [file join $sinter::home sizing values.tcl]]
    set given [options $call $defaults $arguments]
    dict with given {}
    if {${-dev} eq ""} {
        error "$call: missing -dev; accepted values: [join $capdevices {, }]"
    }
    choice $call -dev [regsub {^sky130_fd_pr__} ${-dev} {}] $capdevices
    if {${-bits} eq ""} {
        error "$call: missing -bits (the array's resolution, [join $sinter::capbits { to }])"
    }
    set bits [count $call -bits ${-bits} {*}$sinter::capbits]
    choice $call -pattern ${-pattern} {centroid linear}
    set dummies [count $call -dummies ${-dummies} 0 $sinter::capdummies]
    choice $call -shield ${-shield} {m2 none}
    set range [count $call -range ${-range} 0 $sinter::caprange]
    set values [sizes $call ${-sizing} {unit_w unit_l}]
    set unit {}
    foreach key {unit_w unit_l} {
        lappend unit [length $call "-sizing $key" [dict get $values $key] $sinter::capleast $sinter::capmost]
    }
    return [dict create bits $bits pattern ${-pattern} dummies $dummies shield ${-shield} range $range \
        unit $unit core [cappattern ${-pattern} $bits]]
}

# lines

# The bottom-plate lines of a side, largest first: bh and bl of each stage, then the terminating units.
proc sinter::caplines {bits} {
    set lines {}
    for {set stage [expr {$bits - 1}]} {$stage >= 1} {incr stage -1} {
        lappend lines bh$stage
    }
    lappend lines bht
    for {set stage [expr {$bits - 1}]} {$stage >= 1} {incr stage -1} {
        lappend lines bl$stage
    }
    lappend lines blt
    return $lines
}

proc sinter::capweight {line} {
    if {[regexp {^b[hl]t$} $line]} {
        return 1
    }
    regexp {^b[hl](\d+)$} $line -> stage
    return [expr {1 << ($stage - 1)}]
}

# patterns

# The core as rows from the bottom, each a list of line names. Stages too large for a shared row fill
# whole rows in symmetric pairs; the rest of each half shares a pair of rows about the centre, the
# second the point image of the first.
proc sinter::cappattern {pattern bits} {
    set columns [expr {1 << ($bits / 2)}]
    set rows [expr {(1 << $bits) / $columns}]
    if {$pattern eq "linear"} {
        return [caplinear $bits $columns]
    }

    # the mixed stages of one half fill 2 x columns units
    set mixed [expr {int(round(log(2 * $columns) / log(2)))}]
    foreach half {h l} {
        set row {}
        set left {}
        set right {}
        for {set stage $mixed} {$stage >= 3} {incr stage -1} {
            set count [expr {1 << ($stage - 2)}]
            lappend left {*}[lrepeat [expr {$count / 2}] b$half$stage]
            set right [concat [lrepeat [expr {$count / 2}] b$half$stage] $right]
        }
        if {$mixed >= 2} {
            set middle [list b${half}2 b${half}1]
        } else {
            set middle [list b${half}1]
        }
        set first [concat $left $middle $right]
        set second [lmap line [lreverse $first] {expr {$line eq "b${half}1" ? "b${half}t" : $line}}]
        set shared($half) [list $first $second]
    }

    # whole rows in symmetric pairs from the centre out, each stage spread over the distance
    set whole {}
    for {set stage [expr {$bits - 1}]} {$stage > $mixed} {incr stage -1} {
        foreach half {h l} {
            lappend whole b$half$stage [expr {(1 << ($stage - 1)) / (2 * $columns)}]
        }
    }
    set pairs [expr {$rows / 2 - 2}]
    set order {}
    set taken [dict map {line need} $whole {expr 0}]
    for {set slot 1} {$slot <= $pairs} {incr slot} {
        set best ""
        foreach {line need} $whole {
            set lead [expr {$need * $slot / double($pairs) - [dict get $taken $line]}]
            if {$best eq "" || $lead > $bestlead + 1e-9} {
                set best $line
                set bestlead $lead
            }
        }
        lappend order $best
        dict incr taken $best
    }

    set grid [lrepeat $rows {}]
    set centre [expr {$rows / 2}]
    lset grid [expr {$centre - 1}] [lindex $shared(h) 0]
    lset grid $centre [lindex $shared(h) 1]
    lset grid [expr {$centre - 2}] [lindex $shared(l) 0]
    lset grid [expr {$centre + 1}] [lindex $shared(l) 1]
    set index 0
    foreach line $order {
        incr index
        lset grid [expr {$centre - 2 - $index}] [lrepeat $columns $line]
        lset grid [expr {$centre + 1 + $index}] [lrepeat $columns $line]
    }

    # the two outermost pairs share their rows half and half, so that the edge of the array, where
    # a unit has a dummy beside it, falls on both of their lines alike
    if {$pairs >= 2 && [lindex $order end] ne [lindex $order end-1]} {
        set outer [lindex $order end]
        set inner [lindex $order end-1]
        set half [expr {$columns / 2}]
        set first [concat [lrepeat $half $outer] [lrepeat $half $inner]]
        set second [concat [lrepeat $half $inner] [lrepeat $half $outer]]
        lset grid 0 $first
        lset grid end [lreverse $first]
        lset grid 1 $second
        lset grid end-1 [lreverse $second]
    }
    return $grid
}

# Rows filled in order from the bottom, the bh half first, largest stage first.
proc sinter::caplinear {bits columns} {
    set units {}
    foreach line [caplines $bits] {
        lappend units {*}[lrepeat [capweight $line] $line]
    }
    set grid {}
    for {set start 0} {$start < [llength $units]} {incr start $columns} {
        lappend grid [lrange $units $start [expr {$start + $columns - 1}]]
    }
    return $grid
}

# frame and ring

# The core as cells {kind side line}: kind b for a bit unit, r for the range capacitor, d for a dummy.
# The range units frame the core, so that every bit unit has top-plate neighbours; the frame is the
# smallest that holds them, with the cells left over at its four corners as dummies.
proc sinter::capframe {call core range} {
    set grid [lmap row $core {lmap line $row {list b 0 $line}}]
    if {!$range} {
        return $grid
    }
    set rows [llength $core]
    set columns [llength [lindex $core 0]]
    set best ""
    for {set deep 1} {$deep <= 8} {incr deep} {
        for {set wide 1} {$wide <= 8} {incr wide} {
            set room [expr {($rows + 2 * $deep) * ($columns + 2 * $wide) - $rows * $columns}]
            set spare [expr {$room - $range}]
            if {$spare < 0 || $spare % 4 || $spare / 4 > $deep * $wide} {
                continue
            }
            set area [expr {$room + $rows * $columns}]
            if {$best eq "" || $area < [lindex $best 0] || ($area == [lindex $best 0] && $spare < [lindex $best 3])} {
                set best [list $area $deep $wide $spare]
            }
        }
    }
    if {$best eq ""} {
        error "$call: -range $range units cannot frame the $rows x $columns core symmetrically (the cells left over must fill the frame's four corners alike)"
    }
    lassign $best area deep wide spare

    set framed {}
    set height [expr {$rows + 2 * $deep}]
    set width [expr {$columns + 2 * $wide}]
    for {set row 0} {$row < $height} {incr row} {
        set cells {}
        for {set column 0} {$column < $width} {incr column} {
            set inner [expr {$row - $deep}]
            set across [expr {$column - $wide}]
            if {$inner >= 0 && $inner < $rows && $across >= 0 && $across < $columns} {
                lappend cells [lindex $grid $inner $across]
            } else {
                lappend cells {r 0 vss}
            }
        }
        lappend framed $cells
    }

    # spare cells go to the corners, outermost first, in the same order at each corner
    set corner {}
    for {set distance 0} {$distance < $deep + $wide} {incr distance} {
        for {set row 0} {$row < $deep} {incr row} {
            set column [expr {$distance - $row}]
            if {$column >= 0 && $column < $wide} {
                lappend corner [list $row $column]
            }
        }
    }
    foreach spot [lrange $corner 0 [expr {$spare / 4 - 1}]] {
        lassign $spot row column
        foreach y [list $row [expr {$height - 1 - $row}]] {
            foreach x [list $column [expr {$width - 1 - $column}]] {
                lset framed $y $x {d 0 vss}
            }
        }
    }
    return $framed
}

proc sinter::capring {grid dummies} {
    for {set ring 0} {$ring < $dummies} {incr ring} {
        set width [expr {[llength [lindex $grid 0]] + 2}]
        set edge [lrepeat $width {d 0 vss}]
        set grid [concat [list $edge] [lmap row $grid {concat [list {d 0 vss}] $row [list {d 0 vss}]}] [list $edge]]
    }
    return $grid
}

# drawing

# One unit, the same for every kind: metal3 plate with its via2 below the MIM, the MIM and its contact,
# a metal4 patch with half straps towards the four neighbours. About the MIM's centre, in um.
proc sinter::capunit {unit pitch} {
    lassign $unit width length
    lassign $pitch across along
    set cell capunit_w[tag $width]_l[tag $length]_p[tag $across]x[tag $along]
    if {[exists $cell]} {
        return $cell
    }
    drawing {
        start $cell
        set geometry [capgeometry $unit $pitch]
        dict with geometry {}
        um m3 [expr {-$halfw - 0.14}] $plate_bottom [expr {$halfw + 0.14}] [expr {$halfl + 0.14}]
        um mimcap -$halfw -$halfl $halfw $halfl
        um mimcc [expr {-$halfw + 0.2}] [expr {-$halfl + 0.2}] [expr {$halfw - 0.2}] [expr {$halfl - 0.2}]
        um m4 -$halfw -$halfl $halfw $halfl
        via via2 0 [u $via]
        um m4 $halfw -0.2 [expr {$right - 0.15}] 0.2
        um m4 [expr {$left + 0.15}] -0.2 -$halfw 0.2
        um m4 -0.2 $halfl 0.2 [expr {$top - 0.15}]
        um m4 -0.2 [expr {$bottom + 0.15}] 0.2 -$halfl
        set cell
    }
}

# The unit's numbers in um about the MIM's centre: the via2 to the plate, the plate's lower edge and
# the pitch box (left, right, bottom, top).
proc sinter::capgeometry {unit pitch} {
    lassign $unit width length
    lassign $pitch across along
    set halfw [expr {$width / 2.0}]
    set halfl [expr {$length / 2.0}]
    # via2 keeps 0.1 um from the MIM (capm.8), and the plate grows down to take it
    set via [expr {-$halfl - 0.25}]
    set plate_bottom [expr {$via - 0.17}]
    set middle [expr {($plate_bottom + $halfl + 0.14) / 2.0}]
    return [dict create halfw $halfw halfl $halfl via $via plate_bottom $plate_bottom \
        left [expr {-$across / 2.0}] right [expr {$across / 2.0}] \
        bottom [expr {$middle - $along / 2.0}] top [expr {$middle + $along / 2.0}]]
}

proc sinter::um {layer x1 y1 x2 y2} {
    rect $layer [u $x1] [u $y1] [u $x2] [u $y2]
}

proc sinter::capround {value} {
    return [expr {ceil($value * 100.0 - 1e-6) / 100.0}]
}

# Draws the grid. sides holds, for each side, the top-plate net, the prefix of its lines and where its
# trunks run (left or right).
proc sinter::capdraw {cell unit grid sides shield bits} {
    lassign $unit width length
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set lines [caplines $bits]

    # tracks of each row and side, in the order of the lines
    set most 1
    for {set row 0} {$row < $rows} {incr row} {
        foreach entry [lindex $grid $row] {
            lassign $entry kind side line
            if {$kind eq "b"} {
                dict set present $row $side $line 1
            }
        }
    }
    set track [dict create]
    if {[info exists present]} {
        dict for {row bySide} $present {
            dict for {side found} $bySide {
                set index 0
                foreach line $lines {
                    if {[dict exists $found $line]} {
                        dict set track $row $side $line $index
                        incr index
                    }
                }
                set most [expr {max($most, $index)}]
            }
        }
    }

    # pitch: capm.11 keeps 1.34 um from a MIM to the plate of another, and each row holds its tracks
    # between the shield holes of two rows
    set across [capround [expr {$width + 1.5}]]
    set along [capround [expr {max($length + 1.78, 1.45 + 0.42 * ($most - 1))}]]
    set pitch [list $across $along]
    set geometry [capgeometry $unit $pitch]
    dict with geometry {}
    set unitcell [capunit $unit $pitch]

    start $cell
    set centre_x {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend centre_x [expr {$column * $across}]
    }
    set centre_y {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend centre_y [expr {$row * $along}]
    }

    # units
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set kind [lindex $grid $row $column 0]
            place $unitcell [u [lindex $centre_x $column]] [u [lindex $centre_y $row]]
            identify [expr {$kind eq "d" ? "dummy" : "unit"}]_${row}_$column
        }
    }
    select clear

    # metal4 joins between neighbours of the same top net
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set here [capnet [lindex $grid $row $column] $sides]
            set x [lindex $centre_x $column]
            set y [lindex $centre_y $row]
            if {$column + 1 < $columns && [capnet [lindex $grid $row [expr {$column + 1}]] $sides] eq $here} {
                um m4 [expr {$x + $right - 0.15}] [expr {$y - 0.2}] [expr {$x + $right + 0.15}] [expr {$y + 0.2}]
            }
            if {$row + 1 < $rows && [capnet [lindex $grid [expr {$row + 1}] $column] $sides] eq $here} {
                um m4 [expr {$x - 0.2}] [expr {$y + $top - 0.15}] [expr {$x + 0.2}] [expr {$y + $top + 0.15}]
            }
        }
    }

    # extent of the grid's pitch boxes
    set grid_left [expr {[lindex $centre_x 0] + $left}]
    set grid_right [expr {[lindex $centre_x end] + $right}]
    set grid_bottom [expr {[lindex $centre_y 0] + $bottom}]
    set grid_top [expr {[lindex $centre_y end] + $top}]

    # trunks: one metal2 line per bottom-plate line, beside the shield on the side's own edge
    set shield_left [expr {$grid_left - 0.5}]
    set shield_right [expr {$grid_right + 0.5}]
    set trunk [dict create]
    set sideindex 0
    set content_left $shield_left
    set content_right $shield_right
    foreach side $sides {
        set index 0
        foreach line $lines {
            set offset [expr {0.46 + 0.6 * $index}]
            if {[dict get $side trunks] eq "left"} {
                set x [expr {$shield_left - $offset}]
                set content_left [expr {min($content_left, $x - 0.16 - 0.3)}]
            } else {
                set x [expr {$shield_right + $offset}]
                set content_right [expr {max($content_right, $x + 0.16 + 0.3)}]
            }
            dict set trunk $sideindex $line $x
            incr index
        }
        incr sideindex
    }

    # the ring, with room above the grid for the vss bar that must keep 1.34 um from every MIM
    set content_bottom [expr {$grid_bottom - 0.5}]
    set content_top [expr {max($grid_top, [lindex $centre_y end] + $halfl + 1.34 + 0.25 - 0.705) + 0.05}]
    set ring [ringpaint p [u $content_left] [u $content_bottom] [u $content_right] [u $content_top]]
    set ring_top [expr {[dict get $ring top] * $sinter::step}]
    set ring_bottom [expr {[dict get $ring bottom] * $sinter::step}]
    set ring_left [expr {[dict get $ring left] * $sinter::step}]
    set ring_right [expr {[dict get $ring right] * $sinter::step}]

    # shield and bar over the ring's top side, stacked to it at every column boundary
    if {$shield eq "m2"} {
        um m2 $shield_left $content_bottom $shield_right [expr {$ring_top + 0.3}]
    }
    um m3 $shield_left [expr {$ring_top - 0.25}] $shield_right [expr {$ring_top + 0.25}]
    for {set column 0} {$column <= $columns} {incr column} {
        set x [expr {[lindex $centre_x 0] + $left + $column * $across}]
        via via1 [u $x] [u $ring_top]
        via via2 [u $x] [u $ring_top]
    }

    # bit units: a hole in the shield around the via, a stack down to metal1 and local interconnect up to the track
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lassign [lindex $grid $row $column] kind side line
            set x [lindex $centre_x $column]
            set y [lindex $centre_y $row]
            set v [expr {$y + $via}]
            if {$kind eq "b"} {
                if {$shield eq "m2"} {
                    box values [u [expr {$x - 0.465}]] [u [expr {$v - 0.465}]] [u [expr {$x + 0.465}]] [u [expr {$v + 0.465}]]
                    erase m2
                }
                via via1 [u $x] [u $v]
                via mcon [u $x] [u $v]
                set t [captrack $y $via [dict get $track $row $side $line]]
                um li [expr {$x - 0.085}] [expr {$v - 0.165}] [expr {$x + 0.085}] [expr {$t + 0.165}]
                via mcon [u $x] [u $t]
            }
        }
    }

    # dummies of the top row tie their metal4 to the bar
    set topmost [expr {$rows - 1}]
    for {set column 0} {$column < $columns} {incr column} {
        if {[lindex $grid $topmost $column 0] eq "d"} {
            set x [lindex $centre_x $column]
            um m4 [expr {$x - 0.2}] [expr {[lindex $centre_y end] + $top - 0.15}] [expr {$x + 0.2}] $ring_top
            via via3 [u $x] [u $ring_top]
        }
    }

    # without a shield the plates on vss are joined in metal3 and to the bar
    if {$shield eq "none"} {
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                if {[lindex $grid $row $column 0] eq "b"} {
                    continue
                }
                set x [lindex $centre_x $column]
                set y [lindex $centre_y $row]
                set middle [expr {$y + ($plate_bottom + $halfl + 0.14) / 2.0}]
                if {$column + 1 < $columns && [lindex $grid $row [expr {$column + 1}] 0] ne "b"} {
                    um m3 [expr {$x + $halfw}] [expr {$middle - 0.25}] [expr {$x + $across - $halfw}] [expr {$middle + 0.25}]
                }
                set upper [expr {$row == $topmost ? $ring_top : $y + $along + $plate_bottom + 0.1}]
                if {$row == $topmost || [lindex $grid [expr {$row + 1}] $column 0] ne "b"} {
                    um m3 [expr {$x - 0.25}] [expr {$y + $halfl}] [expr {$x + 0.25}] $upper
                }
            }
        }
    }

    # tracks and their trunks
    set reach [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lassign [lindex $grid $row $column] kind side line
            if {$kind ne "b"} {
                continue
            }
            set x [lindex $centre_x $column]
            set key [list $row $side $line]
            if {![dict exists $reach $key]} {
                dict set reach $key [list $x $x]
            }
            lassign [dict get $reach $key] low high
            dict set reach $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        }
    }
    set pin_bottom [expr {$ring_bottom - 0.205 - 0.8}]
    set highest [dict create]
    dict for {key span} $reach {
        lassign $key row side line
        lassign $span low high
        set x [dict get $trunk $side $line]
        set t [captrack [lindex $centre_y $row] $via [dict get $track $row $side $line]]
        um m1 [expr {min($x, $low) - 0.115}] [expr {$t - 0.115}] [expr {max($x, $high) + 0.115}] [expr {$t + 0.115}]
        via via1 [u $x] [u $t]
        set name [dict get [lindex $sides $side] prefix]$line
        if {![dict exists $highest $name] || [lindex [dict get $highest $name] 1] < $t} {
            dict set highest $name [list $x $t]
        }
    }
    foreach side $sides {
        foreach line $lines {
            set name [dict get $side prefix]$line
            if {![dict exists $highest $name]} {
                error "sinter: the line $name has no unit in $cell"
            }
            lassign [dict get $highest $name] x t
            um m2 [expr {$x - 0.16}] $pin_bottom [expr {$x + 0.16}] [expr {$t + 0.16}]
            pin $cell $name m2 [u [expr {$x - 0.16}]] [u $pin_bottom] [u [expr {$x + 0.16}]] [u [expr {$pin_bottom + 0.5}]]
        }
    }

    # top plates: via4 on a metal4 pad that fills the gap between the patches of the two middle units of
    # the side's highest row of units, because it may not lie over a MIM contact; metal5 out over the ring
    set pin_top [expr {$ring_top + 0.205 + 1.0}]
    set sideindex 0
    foreach side $sides {
        set found ""
        for {set row $topmost} {$row >= 0 && $found eq ""} {incr row -1} {
            set candidates {}
            for {set column 0} {$column + 1 < $columns} {incr column} {
                lassign [lindex $grid $row $column] kind owner
                lassign [lindex $grid $row [expr {$column + 1}]] next beside
                if {$kind ne "d" && $next ne "d" && $owner == $sideindex && $beside == $sideindex} {
                    lappend candidates $column
                }
            }
            if {[llength $candidates]} {
                set found [list $row [lindex $candidates [expr {([llength $candidates] - 1) / 2}]]]
            }
        }
        if {$found eq ""} {
            error "sinter: no two neighbouring units carry the top plate [dict get $side top] in $cell"
        }
        lassign $found row column
        set x [expr {[lindex $centre_x $column] + $across / 2.0}]
        set y [lindex $centre_y $row]
        um m4 [expr {$x - $across / 2.0 + $halfw}] [expr {$y - 0.59}] [expr {$x + $across / 2.0 - $halfw}] [expr {$y + 0.59}]
        via via4 [u $x] [u $y]
        um m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$pin_top + 1.6}]
        pin $cell [dict get $side top] m5 [u [expr {$x - 0.8}]] [u $pin_top] [u [expr {$x + 0.8}]] [u [expr {$pin_top + 1.6}]]
        incr sideindex
    }

    pin $cell vss {*}[dict get $ring pin]
    return $cell
}

proc sinter::capnet {entry sides} {
    lassign $entry kind side
    if {$kind eq "d"} {
        return vss
    }
    return [dict get [lindex $sides $side] top]
}

proc sinter::captrack {y via index} {
    return [expr {$y + $via + 0.725 + 0.42 * $index}]
}

# The lines of a side in port order, as the schematics and the block's pins list them.
proc sinter::capports {bits} {
    set ports {}
    foreach half {h l} {
        for {set stage 1} {$stage < $bits} {incr stage} {
            lappend ports b$half$stage
        }
    }
    return [concat $ports bht blt]
}

# The range capacitor of the sizing as a whole number of units.
proc sinter::rangeunits {values} {
    return [expr {int(round([dict get $values c_range_pf] * 1000.0 / [dict get $values unit_nom_ff]))}]
}
