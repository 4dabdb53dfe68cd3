namespace eval sinter {
    variable models {nfet_01v8 n nfet_01v8_lvt nlvt pfet_01v8 p pfet_01v8_lvt plvt}
    # shape($cell) describes a drawn device, in internal units about the cell's origin:
    # strips (centres of the source and drain columns, left to right), bottom and top (their metal1 ends),
    # pads (metal1 of each gate contact as {x1 y1 x2 y2}), box (the cell's extent)
    variable shape
    array set shape {}
}

proc sinter::model {call option value kind} {
    variable models
    set name [regsub {^sky130_fd_pr__} $value {}]
    set accepted [lmap model [dict keys $models] {expr {[string index $model 0] eq $kind ? $model : [continue]}}]
    return [choice $call $option $name $accepted]
}

proc sinter::kit {model key} {
    return [dict get [sky130::sky130_fd_pr__${model}_defaults] $key]
}

# One device of fingers gates, each of the given width, drawn by the kit's generator in a cell of its own.
proc sinter::device {model width length fingers} {
    variable models
    set cell dev_[dict get $models $model]_w[tag $width]_l[tag $length]_f$fingers
    if {[exists $cell]} {
        return $cell
    }
    drawing {
        start $cell
        set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
            [list w $width l $length nf $fingers m 1 guard 0 topc 1 botc 1]]
        sky130::sky130_fd_pr__${model}_draw $parameters
        measure $cell
        set cell
    }
}

# Magic offers no query for single rectangles, so the contacts are read back from a saved copy.
proc sinter::measure {cell} {
    variable shape
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sinter-[pid]]
    file mkdir $folder
    cellname filepath $cell $folder
    save
    set path [file join $folder $cell.mag]
    set channel [::open $path]
    set text [read $channel]
    close $channel
    file delete -force $folder

    # Magic writes the file in lambda, or in lambda/2 with "magscale 1 2" where the device needs the
    # finer grid, so every rectangle is scaled to internal units here
    lassign [tech lambda] lambda internal
    set scale [expr {$internal / $lambda}]
    set layer ""
    set diffusion {}
    set gates {}
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {$internal * $numerator / double($lambda * $denominator)}]
            if {$scale != round($scale)} {
                error "sinter: $cell was saved at magscale $numerator $denominator, off the internal grid"
            }
            set scale [expr {int($scale)}]
            continue
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set box [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
            switch -- $layer {
                ndiffc - pdiffc { lappend diffusion $box }
                polycont { lappend gates $box }
            }
        }
    }
    if {![llength $diffusion] || ![llength $gates]} {
        error "sinter: the generator drew no contacts in $cell"
    }

    # metal1 covers a diffusion contact by 0.03 um across and 0.06 um along, a gate contact the other way
    set across [u 0.03]
    set along [u 0.06]
    set strips [lsort -integer [lmap box $diffusion {expr {([lindex $box 0] + [lindex $box 2]) / 2}}]]
    set bottom [expr {[lindex [lsort -integer [lmap box $diffusion {lindex $box 1}]] 0] - $along}]
    set top [expr {[lindex [lsort -integer [lmap box $diffusion {lindex $box 3}]] end] + $along}]
    set pads [lmap box $gates {
        lassign $box x1 y1 x2 y2
        list [expr {$x1 - $along}] [expr {$y1 - $across}] [expr {$x2 + $along}] [expr {$y2 + $across}]
    }]
    set shape($cell) [dict create strips $strips bottom $bottom top $top pads $pads box [bbox $cell]]
}

proc sinter::shape {cell key} {
    variable shape
    return [dict get $shape($cell) $key]
}
