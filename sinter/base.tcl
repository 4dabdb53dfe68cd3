namespace eval sinter {
    # pins($cell) is a dict of port name to a list of {layer x1 y1 x2 y2}, in internal units
    variable pins
    array set pins {}
    variable step [cif scale out]
}

# units

proc sinter::u {microns} {
    variable step
    return [expr {round($microns / $step)}]
}

proc sinter::tag {value} {
    return [string map {. p - m} [format %g $value]]
}

# options

proc sinter::options {call defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$call: options come in pairs (option value), got '$arguments'"
    }
    set found $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "$call: unknown option '$key'; accepted options: [join [dict keys $defaults] {, }]"
        }
        dict set found $key $value
    }
    return $found
}

proc sinter::choice {call option value accepted} {
    if {$value ni $accepted} {
        error "$call: unknown $option '$value'; accepted values: [join $accepted {, }]"
    }
    return $value
}

proc sinter::length {call option value least {most ""}} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "$call: $option must be a length in um, got '$value'"
    }
    if {$value < $least - 1e-9} {
        error "$call: $option $value is under the kit minimum of $least um"
    }
    if {$most ne "" && $value > $most + 1e-9} {
        error "$call: $option $value is over the maximum of [format %g $most] um"
    }
    # half of every drawn length lands on the 0.005 um grid
    if {abs(round($value * 100.0) - $value * 100.0) > 1e-6} {
        error "$call: $option $value is not a multiple of 0.01 um"
    }
    return [expr {round($value * 100.0) / 100.0}]
}

proc sinter::count {call option value least most} {
    if {![string is integer -strict $value] || $value < $least || $value > $most} {
        error "$call: $option must be a whole number from $least to $most, got '$value'"
    }
    return [expr {int($value)}]
}

# cells

proc sinter::exists {cell} {
    return [expr {$cell ne "" && [cellname list exists $cell] ne "0"}]
}

# Runs script in the caller. On an error every cell that the script created is deleted, parents first,
# and the error is passed on.
proc sinter::drawing {script} {
    set before [cellname list allcells]
    set shown [cellname list window]
    set grid [grid_internal]
    set failed [catch {uplevel 1 $script} result options]
    if {$failed} {
        discard [lmap cell [cellname list allcells] {expr {$cell in $before ? [continue] : $cell}}] $shown
    } elseif {[exists $shown]} {
        load $shown
    }
    grid_restore $grid
    return -options $options $result
}

# Coordinates in internal units for the primitives; the units change first, so that Magic does not warn.
proc sinter::grid_internal {} {
    set saved [list [units] [snap]]
    units internal
    snap internal
    return $saved
}

proc sinter::grid_restore {saved} {
    snap [lindex $saved 1]
    units {*}[lindex $saved 0]
}

proc sinter::discard {cells shown} {
    variable pins
    variable shape
    if {[exists $shown] && $shown ni $cells} {
        load $shown
    } else {
        load "(UNNAMED)"
    }
    while {[llength $cells]} {
        set left {}
        foreach cell $cells {
            set above [lmap parent [cellname list parents $cell] {expr {$parent in $cells ? $parent : [continue]}}]
            if {[llength $above]} {
                lappend left $cell
            } else {
                cellname delete $cell -noprompt
                array unset pins $cell
                array unset shape $cell
            }
        }
        if {[llength $left] == [llength $cells]} {
            error "sinter: could not delete the cells $left"
        }
        set cells $left
    }
}

proc sinter::start {cell} {
    cellname create $cell
    load $cell
    box values 0 0 0 0
}

# The cell's origin goes to (x, y); orientation v turns it upside down about that point.
proc sinter::place {cell x y {orientation ""}} {
    box values $x $y $x $y
    return [getcell $cell {*}$orientation child 0 0]
}

proc sinter::bbox {cell} {
    set shown [cellname list window]
    load $cell
    select top cell
    set found [box values]
    select clear
    load $shown
    return $found
}

# paint

proc sinter::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# A wire of the given width from (x1, y1) to (x2, y2), horizontal or vertical, with square ends
# extended by half its width.
proc sinter::wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $width - $half}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $width - $half}] [expr {max($y1, $y2) + $half}]
    } else {
        error "sinter: wire from ($x1, $y1) to ($x2, $y2) is not straight"
    }
}

# vias

namespace eval sinter {
    # cut region as Magic draws it, and the pads below and above that meet every enclosure rule
    variable vias {
        mcon {size 0.17 below {} above {m1 0.06}}
        via1 {size 0.26 below {m1 0.03} above {m2 0.03}}
        via2 {size 0.28 below {m2 0.045} above {m3 0.025}}
        via3 {size 0.32 below {m3 0.03} above {m4 0.005}}
        via4 {size 1.18 below {} above {m5 0.12}}
    }
}

proc sinter::via {kind x y {pads 1}} {
    variable vias
    set half [expr {[u [dict get $vias $kind size]] / 2}]
    if {$pads} {
        foreach side {below above} {
            foreach {layer margin} [dict get $vias $kind $side] {
                set grow [expr {$half + [u $margin]}]
                rect $layer [expr {$x - $grow}] [expr {$y - $grow}] [expr {$x + $grow}] [expr {$y + $grow}]
            }
        }
    }
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc sinter::stack {from to x y} {
    set order {m1 m2 m3 m4}
    set cuts {via1 via2 via3}
    for {set level [lsearch $order $from]} {$level < [lsearch $order $to]} {incr level} {
        via [lindex $cuts $level] $x $y
    }
}

# pins

proc sinter::pin {cell name layer x1 y1 x2 y2} {
    variable pins
    if {![info exists pins($cell)]} {
        set pins($cell) {}
    }
    dict lappend pins($cell) $name [list $layer $x1 $y1 $x2 $y2]
}

proc sinter::pins {cell} {
    variable pins
    if {[info exists pins($cell)]} {
        return $pins($cell)
    }
    return {}
}

# Labels in the edit cell, each on a patch of its own layer so that the label sits on drawn metal
# of this cell. Ports are numbered in the order given.
proc sinter::mark {order places} {
    set number 0
    foreach name $order {
        if {![dict exists $places $name]} {
            error "sinter: no place for the port $name"
        }
        lassign [lindex [dict get $places $name] 0] layer x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make [incr number]
    }
}

# A cell that holds one instance of inner at the origin and labels its ports, every piece of each.
proc sinter::expose {inner cell {order ""}} {
    if {![exists $inner]} {
        error "sinter::expose: no cell '$inner'"
    }
    drawing {
        if {[exists $cell]} {
            error "sinter::expose: the cell $cell exists already"
        }
        set places [pins $inner]
        if {$order eq ""} {
            set order [dict keys $places]
        }
        start $cell
        place $inner 0 0
        mark $order $places
        # a port can lie in pieces that only the level above joins, such as an n ring beside the
        # cell's own vdd, so each piece gets its label
        set number 0
        foreach name $order {
            incr number
            foreach place [lrange [dict get $places $name] 1 end] {
                rect {*}$place
                label $name c [lindex $place 0]
                port make $number
            }
            foreach place [dict get $places $name] {
                pin $cell $name {*}$place
            }
        }
        set cell
    }
}
