# Made-up cells for the ring query, drawn in internal units (0.005 um). Every case script sources
# this file and ends with draw::write, which writes every cell into draw::folder.

namespace eval draw {
    variable folder ""
    # ring($cell) is the outer box of the cell's tap ring
    variable ring
    array set ring {}
    variable band 82
}

units internal
snap internal
drc off

proc draw::start {cell} {
    cellname create $cell
    load $cell
    box values 0 0 0 0
}

proc draw::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc draw::cut {layers x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    foreach layer $layers {
        erase $layer
    }
}

proc draw::place {cell name x y {orientation ""}} {
    box values $x $y $x $y
    getcell $cell {*}$orientation child 0 0
    identify $name
    select clear
}

# one finger: 0.42 um by 1 um of diffusion under a 0.15 um gate, in its own n-well for a PMOS
proc draw::device {cell type} {
    start $cell
    rect ${type}diff 0 0 84 200
    rect ${type}diffc 24 20 60 54
    rect ${type}diffc 24 146 60 180
    rect [expr {$type eq "n" ? "nmos" : "pmos"}] 0 90 84 120
    if {$type eq "p"} {
        rect nwell -36 -36 120 236
    }
}

# a closed tap ring with its outer edge on x1 y1 x2 y2, contacts along each side; an n ring lies in
# an n-well that covers the whole box
proc draw::ring {cell type x1 y1 x2 y2} {
    variable ring
    variable band
    set diffusion [expr {$type eq "p" ? "psd" : "nsd"}]
    set contact [expr {$type eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 $y1 $x2 [expr {$y1 + $band}]
    rect $diffusion $x1 [expr {$y2 - $band}] $x2 $y2
    rect $diffusion $x1 $y1 [expr {$x1 + $band}] $y2
    rect $diffusion [expr {$x2 - $band}] $y1 $x2 $y2
    set inset 24
    rect $contact [expr {$x1 + 100}] [expr {$y1 + $inset}] [expr {$x2 - 100}] [expr {$y1 + $band - $inset}]
    rect $contact [expr {$x1 + 100}] [expr {$y2 - $band + $inset}] [expr {$x2 - 100}] [expr {$y2 - $inset}]
    rect $contact [expr {$x1 + $inset}] [expr {$y1 + 100}] [expr {$x1 + $band - $inset}] [expr {$y2 - 100}]
    rect $contact [expr {$x2 - $band + $inset}] [expr {$y1 + 100}] [expr {$x2 - $inset}] [expr {$y2 - 100}]
    if {$type eq "n"} {
        rect nwell [expr {$x1 - 40}] [expr {$y1 - 40}] [expr {$x2 + 40}] [expr {$y2 + 40}]
    }
    set ring($cell) [list $x1 $y1 $x2 $y2]
}

# A row of instances of device at a pitch of 1 um, named in order ("-" leaves the place empty),
# inside a ring of the given type. The ring keeps 0.5 um from the row, less reach on the right.
proc draw::row {cell device names type {reach 0}} {
    variable band
    start $cell
    set x 301
    foreach name $names {
        if {$name ne "-"} {
            place $device $name $x 301
        }
        incr x 200
    }
    set right [expr {$x - 200 + 84 + 100 + $band - $reach}]
    ring $cell $type [expr {301 - 100 - $band}] [expr {301 - 100 - $band}] $right [expr {501 + 100 + $band}]
}

# a MIM unit: a 1.6 um square of mimcap with a contact at its centre, on a 2 um metal3 plate
proc draw::unit {cell} {
    start $cell
    rect m3 0 0 400 400
    rect mimcap 40 40 360 360
    rect mimcapcontact 160 160 240 240
}

# A grid of rows by columns units at a pitch of 2.5 um whose outer depth rings are dummies, inside a
# p ring. changes maps "row,column" to unit, dummy, - (empty) or a shift {dx dy}.
proc draw::grid {cell unit rows columns depth {changes {}}} {
    variable band
    start $cell
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set ring [expr {min($row, $column, $rows - 1 - $row, $columns - 1 - $column)}]
            set role [expr {$ring < $depth ? "dummy" : "unit"}]
            set shift {0 0}
            if {[dict exists $changes $row,$column]} {
                set change [dict get $changes $row,$column]
                if {[llength $change] == 2} {
                    set shift $change
                } else {
                    set role $change
                }
            }
            if {$role eq "-"} {
                continue
            }
            lassign $shift dx dy
            place $unit ${role}_${row}_$column [expr {301 + $column * 500 + $dx}] [expr {301 + $row * 500 + $dy}]
        }
    }
    set x2 [expr {301 + ($columns - 1) * 500 + 400 + 100 + $band}]
    set y2 [expr {301 + ($rows - 1) * 500 + 400 + 100 + $band}]
    ring $cell p [expr {301 - 100 - $band}] [expr {301 - 100 - $band}] $x2 $y2
}

proc draw::write {} {
    variable folder
    foreach cell [cellname list allcells] {
        if {$cell eq "(UNNAMED)" || [string match sky130_* $cell]} {
            continue
        }
        cellname filepath $cell $folder
        load $cell
        save
    }
}

# rewrites one line of a saved file, or cuts the file before it when text is empty
proc draw::garble {file pattern text} {
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set index [lsearch -regexp $lines $pattern]
    if {$index < 0} {
        error "draw::garble: no line of $file matches $pattern"
    }
    set lines [expr {$text eq "" ? [lrange $lines 0 [expr {$index - 1}]] : [lreplace $lines $index $index $text]}]
    set channel [open $file w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}
