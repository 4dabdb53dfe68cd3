proc sinter::ring {args} {
    set call sinter::ring
    set given [options $call {-type "" -around ""} $args]
    dict with given {}

    if {${-type} eq ""} {
        error "$call: missing -type; accepted values: p, n"
    }
    choice $call -type ${-type} {p n}
    if {${-around} eq ""} {
        error "$call: missing -around (the cell to enclose)"
    }
    if {![exists ${-around}]} {
        error "$call: -around names no cell of this session: '${-around}'"
    }

    set cell ring_${-type}_${-around}
    if {[exists $cell]} {
        return $cell
    }
    drawing {
        start $cell
        place ${-around} 0 0
        set sides [ringpaint ${-type} {*}[bbox ${-around}]]
        dict for {name places} [pins ${-around}] {
            foreach place $places {
                pin $cell $name {*}$place
            }
        }
        pin $cell [expr {${-type} eq "p" ? "vss" : "vdd"}] {*}[dict get $sides pin]
        set cell
    }
}

# Paints a closed tap ring in the edit cell around the box x1 y1 x2 y2. A p ring is substrate tap,
# an n ring is n-well tap in an n-well ring. Returns the centre lines (left right bottom top) of the
# ring and pin, the metal1 box of its bottom side.
proc sinter::ringpaint {type x1 y1 x2 y2} {
    if {$type eq "p"} {
        set clearance [u 0.5]
        lassign {psd psc} diffusion contact
    } else {
        # the ring's n-well keeps the n-well spacing from any well inside
        set clearance [u 1.6]
        lassign {nsd nsc} diffusion contact
    }
    set half [u 0.205]
    set left [expr {$x1 - $clearance - $half}]
    set right [expr {$x2 + $clearance + $half}]
    set bottom [expr {$y1 - $clearance - $half}]
    set top [expr {$y2 + $clearance + $half}]

    tapframe $diffusion $contact $left $bottom $right $top
    if {$type eq "n"} {
        set grow [u 0.45]
        foreach y [list $bottom $top] {
            rect nwell [expr {$left - $grow}] [expr {$y - $grow}] [expr {$right + $grow}] [expr {$y + $grow}]
        }
        foreach x [list $left $right] {
            rect nwell [expr {$x - $grow}] [expr {$bottom - $grow}] [expr {$x + $grow}] [expr {$top + $grow}]
        }
    }
    set metal [u 0.145]
    return [dict create left $left right $right bottom $bottom top $top \
        pin [list m1 $left [expr {$bottom - $metal}] $right [expr {$bottom + $metal}]]]
}

# A closed tap frame of the given diffusion and contact, with contacts up to metal1 all round, on
# the centre lines left, bottom, right and top.
proc sinter::tapframe {diffusion contact left bottom right top} {
    foreach {layer width inset} [list $diffusion 0.41 -0.205 $contact 0.17 0.5 li 0.17 -0.085 mcon 0.17 0.6 m1 0.29 -0.145] {
        set across [expr {[u $width] / 2}]
        set inset [u $inset]
        foreach y [list $bottom $top] {
            rect $layer [expr {$left + $inset}] [expr {$y - $across}] [expr {$right - $inset}] [expr {$y + $across}]
        }
        foreach x [list $left $right] {
            rect $layer [expr {$x - $across}] [expr {$bottom + $inset}] [expr {$x + $across}] [expr {$top - $inset}]
        }
    }
}
