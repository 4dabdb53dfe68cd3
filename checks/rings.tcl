# Run from the project root, after make adc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/rings.tcl [-mag DIR] CELL ...
# DIR defaults to build/mag. The last line is "N passed, N failed", and the exit status is 1 on any
# failure.

namespace eval rings {
    variable folder build/mag
    variable passed 0
    variable failed 0

    # layer groups, by Magic's full type names
    variable groups {
        ptap {psubstratepdiff psubstratepcontact}
        ntap {nsubstratendiff nsubstratencontact}
        well {nwell}
        ndiff {ndiffusion ndcontact ntransistor nfetlvt scntransistor nntransistor
            mvndiffusion mvndcontact mvntransistor mvnntransistor}
        pdiff {pdiffusion pdcontact ptransistor pfetlvt pfethvt pfetmvt scptransistor scpfethvt
            mvpdiffusion mvpdcontact mvptransistor}
        mim {mimcap mimcapcontact mimcap2 mimcap2contact}
    }
    variable sections {checkpaint labels properties end error_p error_s error_ps}

    # parsed($cell), flat($cell) and judged($cell) are kept for the whole run
    variable parsed
    variable flat
    variable judged
    variable canonical
    array set parsed {}
    array set flat {}
    array set judged {}
    array set canonical {}
}

proc rings::kit {cell} {
    return [string match sky130_fd_sc_hd__* $cell]
}

proc rings::kind {cell} {
    foreach {prefix kind} {pair_ row mirror_ row caparray_ grid} {
        if {[string match $prefix* $cell]} {
            return $kind
        }
    }
    return ""
}

proc rings::layer {name} {
    variable canonical
    if {![info exists canonical($name)]} {
        set canonical($name) [lindex [tech layers $name] 0]
    }
    return $canonical($name)
}

# reading

proc rings::scale {path numerator denominator} {
    lassign [tech lambda] lambda internal
    set scale [expr {double($internal * $numerator) / ($lambda * $denominator)}]
    if {$scale != round($scale) || $scale < 1} {
        error "$path: magscale $numerator $denominator is off the internal grid"
    }
    return [expr {int($scale)}]
}

# A .mag file as a dict: layers (full type name to rectangles in internal units), slanted (types
# with non-Manhattan paint) and uses ({cell instance a b c d e f} with the offset in internal units).
proc rings::parse {cell} {
    variable folder
    variable parsed
    variable sections
    if {[info exists parsed($cell)]} {
        return $parsed($cell)
    }

    set path [file join $folder $cell.mag]
    if {![file exists $path]} {
        error "no file $path"
    }
    if {![file isfile $path] || [catch {open $path} channel]} {
        error "cannot read $path"
    }
    if {[catch {read $channel} text]} {
        close $channel
        error "cannot read $path: $text"
    }
    close $channel

    set scale [scale $path 1 1]
    set layers {}
    set slanted {}
    set uses {}
    set section ""
    set use ""
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path line $number"
        if {$ended} {
            if {[string trim $line] ne ""} {
                error "$where: text after << end >>"
            }
            continue
        }
        if {$number == 1} {
            if {$line ne "magic"} {
                error "$where: not a Magic layout (no 'magic' on the first line)"
            }
            continue
        }
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^tech (\S+)$} $line -> tech] && $section eq ""} {
            if {$tech ne [tech name]} {
                error "$where: drawn in the technology $tech, not [tech name]"
            }
        } elseif {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator] && $section eq ""} {
            set scale [scale $path $numerator $denominator]
        } elseif {[regexp {^timestamp \d+$} $line]} {
        } elseif {[regexp {^<< (\S+) >>$} $line -> name]} {
            set use ""
            if {$name in $sections} {
                set section $name
                set ended [expr {$name eq "end"}]
            } else {
                set section [layer $name]
                if {$section eq ""} {
                    error "$where: unknown layer '$name'"
                }
            }
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$use ne "" || $section in {"" labels properties end}} {
                error "$where: a rectangle outside a layer"
            }
            if {$x1 >= $x2 || $y1 >= $y2} {
                error "$where: an empty rectangle"
            }
            if {$section ni $sections} {
                dict lappend layers $section [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                    [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
            }
        } elseif {[regexp {^tri -?\d+ -?\d+ -?\d+ -?\d+ [nsew]+$} $line]} {
            if {$use ne "" || $section in {"" labels properties end}} {
                error "$where: a triangle outside a layer"
            }
            dict set slanted $section 1
        } elseif {[regexp {^use (\S+) (\S+)( \S+)?$} [regsub -all { +} $line " "] -> child instance]} {
            set use [list $child $instance]
            lappend uses $use
        } elseif {[regexp {^array } $line]} {
            error "$where: an arrayed instance, which the ring query does not read"
        } elseif {[regexp {^transform (-?[01]) (-?[01]) (-?\d+) (-?[01]) (-?[01]) (-?\d+)$} $line -> a b c d e f]} {
            if {$use eq "" || [llength $use] != 2} {
                error "$where: a transform outside an instance"
            }
            if {abs($a * $e - $b * $d) != 1 || $a * $b != 0 || $d * $e != 0} {
                error "$where: a transform that is not a rotation or mirror"
            }
            set use [list {*}$use $a $b [expr {$c * $scale}] $d $e [expr {$f * $scale}]]
            lset uses end $use
        } elseif {[regexp {^box -?\d+ -?\d+ -?\d+ -?\d+$} $line]} {
            if {[llength $use] != 8} {
                error "$where: a box outside an instance"
            }
        } elseif {[regexp {^(rlabel|flabel|label|port) } $line] && $section eq "labels"} {
        } elseif {[regexp {^string } $line] && $section eq "properties"} {
        } else {
            error "$where: cannot read '$line'"
        }
    }
    if {!$ended} {
        error "$path: the file ends before << end >>"
    }
    foreach use $uses {
        if {[llength $use] != 8} {
            error "$path: the instance [lindex $use 1] has no transform"
        }
    }
    set parsed($cell) [dict create layers $layers slanted $slanted uses $uses]
    return $parsed($cell)
}

# geometry

proc rings::compose {outer inner} {
    lassign $outer a1 b1 c1 d1 e1 f1
    lassign $inner a2 b2 c2 d2 e2 f2
    return [list [expr {$a1 * $a2 + $b1 * $d2}] [expr {$a1 * $b2 + $b1 * $e2}] [expr {$a1 * $c2 + $b1 * $f2 + $c1}] \
        [expr {$d1 * $a2 + $e1 * $d2}] [expr {$d1 * $b2 + $e1 * $e2}] [expr {$d1 * $c2 + $e1 * $f2 + $f1}]]
}

proc rings::move {transform rect} {
    lassign $transform a b c d e f
    lassign $rect x1 y1 x2 y2
    set xa [expr {$a * $x1 + $b * $y1 + $c}]
    set ya [expr {$d * $x1 + $e * $y1 + $f}]
    set xb [expr {$a * $x2 + $b * $y2 + $c}]
    set yb [expr {$d * $x2 + $e * $y2 + $f}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

proc rings::bbox {rects} {
    set box {}
    foreach rect $rects {
        if {$box eq ""} {
            set box $rect
            continue
        }
        lassign $box x1 y1 x2 y2
        lassign $rect u1 v1 u2 v2
        set box [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
    }
    return $box
}

# Every rectangle of the layer groups that the query reads, in the cell and all cells below it but
# the kit's, as a dict of group to rectangles in the cell's coordinates.
proc rings::flatten {cell {above {}}} {
    variable flat
    variable groups
    if {[info exists flat($cell)]} {
        return $flat($cell)
    }
    if {$cell in $above} {
        error "the cell $cell contains itself"
    }
    set data [parse $cell]
    set found [dict create]
    dict for {group names} $groups {
        dict set found $group {}
        foreach name $names {
            if {[dict exists $data slanted $name]} {
                error "the cell $cell has non-Manhattan $name"
            }
            if {[dict exists $data layers $name]} {
                dict set found $group [concat [dict get $found $group] [dict get $data layers $name]]
            }
        }
    }
    foreach use [dict get $data uses] {
        set child [lindex $use 0]
        if {[kit $child]} {
            continue
        }
        set transform [lrange $use 2 end]
        dict for {group rects} [flatten $child [concat $above [list $cell]]] {
            foreach rect $rects {
                dict lappend found $group [move $transform $rect]
            }
        }
    }
    set flat($cell) $found
    return $found
}

# Whether every shape lies in a hole of the tap region (and of the well, if wells is not "none").
# The plane is cut into a grid at every edge, and the grid cells outside the taps are flooded from
# outside, four ways. shapes is a list of name and rectangles. Returns a dict: enclosed, and for an
# open region the name of a shape that the flood reaches and the opening where the flood first
# crossed into the taps' bounding box, along that side of the box.
proc rings::hole {taps wells shapes} {
    if {![llength $taps]} {
        return [dict create enclosed 0 reached "" through ""]
    }
    set all [concat $taps [expr {$wells eq "none" ? {} : $wells}]]
    foreach {name rects} $shapes {
        lappend all {*}$rects
    }
    lassign [bbox $all] left bottom right top
    set xs [list [expr {$left - 1}] [expr {$right + 1}]]
    set ys [list [expr {$bottom - 1}] [expr {$top + 1}]]
    foreach rect $all {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set index 0
    foreach x $xs {
        set column($x) $index
        incr index
    }
    set index 0
    foreach y $ys {
        set row($y) $index
        incr index
    }

    # blocked cells: 1 for a tap, 2 for a well, 3 for both
    set mask [lrepeat [expr {$nx * $ny}] 0]
    foreach rects [list $taps [expr {$wells eq "none" ? {} : $wells}]] bit {1 2} {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            for {set j $row($y1)} {$j < $row($y2)} {incr j} {
                for {set i $column($x1)} {$i < $column($x2)} {incr i} {
                    set cell [expr {$j * $nx + $i}]
                    lset mask $cell [expr {[lindex $mask $cell] | $bit}]
                }
            }
        }
    }
    set blocked [expr {$wells eq "none" ? 1 : 3}]

    # flood from the corner cell, which lies outside everything
    set parent [lrepeat [expr {$nx * $ny}] -2]
    lset parent 0 -1
    set queue [list 0]
    set head 0
    while {$head < [llength $queue]} {
        set cell [lindex $queue $head]
        incr head
        set i [expr {$cell % $nx}]
        set j [expr {$cell / $nx}]
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set u [expr {$i + $di}]
            set v [expr {$j + $dj}]
            if {$u < 0 || $v < 0 || $u >= $nx || $v >= $ny} {
                continue
            }
            set next [expr {$v * $nx + $u}]
            if {[lindex $parent $next] != -2 || ([lindex $mask $next] & $blocked) == $blocked} {
                continue
            }
            lset parent $next $cell
            lappend queue $next
        }
    }

    # the first shape reached, and where its path entered the taps' bounding box
    lassign [bbox $taps] tx1 ty1 tx2 ty2
    foreach {name rects} $shapes {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            for {set j $row($y1)} {$j < $row($y2)} {incr j} {
                for {set i $column($x1)} {$i < $column($x2)} {incr i} {
                    set cell [expr {$j * $nx + $i}]
                    if {[lindex $parent $cell] == -2} {
                        continue
                    }
                    set path {}
                    while {$cell >= 0} {
                        lappend path $cell
                        set cell [lindex $parent $cell]
                    }
                    # the first cell inside the box, grown along the side it was entered through
                    set through ""
                    set before ""
                    foreach step [lreverse $path] {
                        set u [expr {$step % $nx}]
                        set v [expr {$step / $nx}]
                        if {[lindex $xs $u] >= $tx1 && [lindex $xs [expr {$u + 1}]] <= $tx2
                            && [lindex $ys $v] >= $ty1 && [lindex $ys [expr {$v + 1}]] <= $ty2} {
                            set along [expr {$before % $nx == $u ? "x" : "y"}]
                            lassign [list $u $u $v $v] u1 u2 v1 v2
                            if {$along eq "x"} {
                                while {$u1 > $column($tx1) && [free $mask [expr {$v * $nx + $u1 - 1}] $blocked]} { incr u1 -1 }
                                while {$u2 < $column($tx2) - 1 && [free $mask [expr {$v * $nx + $u2 + 1}] $blocked]} { incr u2 }
                            } else {
                                while {$v1 > $row($ty1) && [free $mask [expr {($v1 - 1) * $nx + $u}] $blocked]} { incr v1 -1 }
                                while {$v2 < $row($ty2) - 1 && [free $mask [expr {($v2 + 1) * $nx + $u}] $blocked]} { incr v2 }
                            }
                            set through [list [lindex $xs $u1] [lindex $ys $v1] [lindex $xs [expr {$u2 + 1}]] [lindex $ys [expr {$v2 + 1}]]]
                            break
                        }
                        set before $step
                    }
                    return [dict create enclosed 0 reached $name through $through]
                }
            }
        }
    }
    return [dict create enclosed 1 reached "" through ""]
}

proc rings::free {mask cell blocked} {
    return [expr {([lindex $mask $cell] & $blocked) != $blocked}]
}

# The ring of the given type (p or n) around the shapes, as a dict: closed, and the reason when it
# is not, a format with a box in the cell's coordinates.
proc rings::ring {data type shapes} {
    set wells [dict get $data well]
    set found [hole [dict get $data ${type}tap] [expr {$type eq "n" ? $wells : "none"}] $shapes]
    if {[dict get $found enclosed]} {
        return [dict create closed 1]
    }
    set other [expr {$type eq "p" ? "n" : "p"}]
    if {[dict get [hole [dict get $data ${other}tap] [expr {$other eq "n" ? $wells : "none"}] $shapes] enclosed]} {
        return [dict create closed 0 reason [list "the devices sit in [article $other] ring, not in [article $type] ring" {}]]
    }
    if {![llength [dict get $data ${type}tap]]} {
        return [dict create closed 0 reason [list "no $type tap" {}]]
    }
    set reached [dict get $found reached]
    set through [dict get $found through]
    if {$through eq ""} {
        return [dict create closed 0 reason [list "$type ring does not enclose $reached" {}]]
    }
    return [dict create closed 0 reason [list "$type ring open at %s, where the outside reaches [string map {% %%} $reached]" [list $through]]]
}

proc rings::article {type} {
    return [expr {$type eq "n" ? "an n" : "a p"}]
}

# judging

proc rings::orientation {use} {
    return [lmap index {2 3 5 6} {lindex $use $index}]
}

# A pair or mirror: its devices, their row and dummies, and its ring. Returns a dict of summary
# (text of a pass) and problems (a list of format and boxes).
proc rings::row {cell} {
    set problems {}
    set uses [parse $cell]
    set devices [lmap use [dict get $uses uses] {expr {[string match dev_* [lindex $use 0]] ? $use : [continue]}}]
    if {![llength $devices]} {
        return [dict create problems [list [list "no device instance (dev_*)" {}]]]
    }
    set models [lsort -unique [lmap use $devices {lindex $use 0}]]
    if {[llength $models] > 1} {
        lappend problems [list "devices of more than one cell: [join $models {, }]" {}]
    }
    set model [lindex $models 0]
    if {[string match dev_n* $model]} {
        lassign {n NMOS p} type class ringtype
    } elseif {[string match dev_p* $model]} {
        lassign {p PMOS n} type class ringtype
    } else {
        return [dict create problems [list [list "the device cell $model is neither dev_n* nor dev_p*" {}]]]
    }

    # device diffusion, of the device's own type only
    set inside [flatten $model]
    set wrong [expr {$type eq "n" ? "pdiff" : "ndiff"}]
    if {[llength [dict get $inside $wrong]]} {
        lappend problems [list "the $class device cell $model holds [string index $wrong 0]-type diffusion" {}]
    }
    set diffusion [dict get $inside ${type}diff]
    if {![llength $diffusion]} {
        return [dict create problems [concat $problems [list [list "the device cell $model holds no diffusion" {}]]]]
    }

    # one row, read left to right in the cell's own coordinates
    set first [lindex $devices 0]
    foreach use $devices {
        if {[orientation $use] ne [orientation $first] || [lindex $use 7] != [lindex $first 7]} {
            lappend problems [list "[lindex $use 1] is off the row of [lindex $first 1]" {}]
        }
    }
    set devices [lsort -integer -index 4 $devices]
    set names [lmap use $devices {lindex $use 1}]
    set count [llength $names]
    set left 0
    while {$left < $count && [regexp {^dummy_left_\d+$} [lindex $names $left]]} {
        incr left
    }
    set right 0
    while {$right < $count - $left && [regexp {^dummy_right_\d+$} [lindex $names end-$right]]} {
        incr right
    }
    foreach name [lrange $names $left end-$right] {
        if {[regexp {^dummy_} $name]} {
            lappend problems [list "$name is not at an end of the row" {}]
        }
    }
    if {$left + $right == $count} {
        lappend problems [list "no active device" {}]
    }
    # the library's names end in _dN for N dummies at each end
    set expected [expr {[regexp {_d([0-9]+)$} $cell -> tag] ? $tag : ""}]
    foreach side {left right} number [list $left $right] {
        if {!$number} {
            lappend problems [list "no dummy at the $side end of the row" {}]
        } elseif {$expected ne "" && $number != $expected} {
            lappend problems [list "$number [expr {$number == 1 ? "dummy" : "dummies"}] at the $side end, $expected expected from the name" {}]
        }
    }

    set shapes {}
    foreach use $devices {
        set transform [lrange $use 2 end]
        lappend shapes [lindex $use 1] [lmap rect $diffusion {move $transform $rect}]
    }
    set ring [ring [flatten $cell] $ringtype $shapes]
    if {![dict get $ring closed]} {
        lappend problems [dict get $ring reason]
    }
    set each [expr {$left == $right ? "$left each" : "$left left, $right right"}]
    return [dict create summary "$ringtype ring closed, dummies at both ends ($each)" problems $problems]
}

# A capacitor array: its units on a full grid, the dummy ring and the ring.
proc rings::grid {cell} {
    set problems {}
    set uses [dict get [parse $cell] uses]
    set units [lmap use $uses {expr {[string match capunit_* [lindex $use 0]] ? $use : [continue]}}]
    if {![llength $units]} {
        return [dict create problems [list [list "no unit instance (capunit_*)" {}]]]
    }
    set models [lsort -unique [lmap use $units {lindex $use 0}]]
    if {[llength $models] > 1} {
        return [dict create problems [list [list "units of more than one cell: [join $models {, }]" {}]]]
    }
    set model [lindex $models 0]
    set mim [dict get [flatten $model] mim]
    if {![llength $mim]} {
        return [dict create problems [list [list "the unit cell $model holds no mimcap" {}]]]
    }

    # each unit by the centre of its MIM shape, doubled to stay on whole units
    set shapes {}
    set centres {}
    foreach use $units {
        set name [lindex $use 1]
        if {![regexp {^(unit|dummy)_(-?\d+)_(-?\d+)$} $name -> role r c]} {
            lappend problems [list "the unit $name is named neither unit_R_C nor dummy_R_C" {}]
            continue
        }
        set rects [lmap rect $mim {move [lrange $use 2 end] $rect}]
        lappend shapes $name $rects
        lassign [bbox $rects] x1 y1 x2 y2
        lappend centres [list $name $role $r $c [expr {$x1 + $x2}] [expr {$y1 + $y2}]]
    }
    if {[llength $problems]} {
        return [dict create problems $problems]
    }

    # the grid: along each axis the distinct centres must be evenly spaced
    foreach axis {x y} index {4 5} {
        set values [lsort -integer -unique [lmap centre $centres {lindex $centre $index}]]
        set origin($axis) [lindex $values 0]
        set size($axis) [llength $values]
        set pitch($axis) [expr {$size($axis) > 1 ? ([lindex $values end] - $origin($axis)) / ($size($axis) - 1) : 0}]
        set step 0
        foreach value $values {
            if {$value != $origin($axis) + $step * $pitch($axis)} {
                set shown [lmap value $values {micron [expr {$value / 2.0}]}]
                if {[llength $shown] > 8} {
                    set places "[llength $shown] positions from [lindex $shown 0] to [lindex $shown end] um"
                } else {
                    set places "[join $shown {, }] um"
                }
                lappend problems [list "units off the grid: their centres along $axis lie at $places, not evenly spaced" {}]
                return [dict create problems $problems]
            }
            incr step
        }
    }
    set rows $size(y)
    set columns $size(x)
    array set at {}
    foreach centre $centres {
        lassign $centre name role r c x y
        set column [expr {$pitch(x) ? ($x - $origin(x)) / $pitch(x) : 0}]
        set row [expr {$pitch(y) ? ($y - $origin(y)) / $pitch(y) : 0}]
        if {[info exists at($row,$column)]} {
            lappend problems [list "$name and [lindex $at($row,$column) 0] share the grid position at row $row, column $column" {}]
        }
        set at($row,$column) [list $name $role]
        lappend named(r) [list $r $row]
        lappend named(c) [list $c $column]
    }
    # names must count rows and columns either way along each axis
    foreach axis {r c} word {row column} {
        set ways [lsort -unique [lmap pair $named($axis) {expr {[lindex $pair 0] - [lindex $pair 1]}}]]
        set back [lsort -unique [lmap pair $named($axis) {expr {[lindex $pair 0] + [lindex $pair 1]}}]]
        if {[llength $ways] > 1 && [llength $back] > 1} {
            lappend problems [list "the ${word}s in the unit names do not follow the grid" {}]
        }
    }

    # every position filled, and the outer rings all dummies
    set depth ""
    set empty {}
    set counted {unit 0 dummy 0}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set ring [expr {min($row, $column, $rows - 1 - $row, $columns - 1 - $column)}]
            if {![info exists at($row,$column)]} {
                lappend empty "row $row, column $column (ring [expr {$ring + 1}])"
                continue
            }
            lassign $at($row,$column) name role
            dict incr counted $role
            if {$role eq "unit" && ($depth eq "" || $ring < $depth)} {
                set depth $ring
            }
        }
    }
    foreach position [lrange $empty 0 3] {
        lappend problems [list "the grid position at $position is empty" {}]
    }
    if {[llength $empty] > 4} {
        lappend problems [list "[expr {[llength $empty] - 4}] more grid positions are empty" {}]
    }
    set expected [expr {[regexp {_d([0-9]+)(_|$)} $cell -> tag] ? $tag : 1}]
    if {$depth eq ""} {
        lappend problems [list "no active unit" {}]
    } elseif {$depth < $expected} {
        foreach position [lsort [array names at]] {
            lassign [split $position ,] row column
            lassign $at($position) name role
            set ring [expr {min($row, $column, $rows - 1 - $row, $columns - 1 - $column)}]
            if {$role eq "unit" && $ring < $expected} {
                lappend problems [list "the active unit $name at row $row, column $column lies in dummy ring [expr {$ring + 1}] of $expected" {}]
            }
        }
    }

    set ring [ring [flatten $cell] p $shapes]
    if {![dict get $ring closed]} {
        lappend problems [dict get $ring reason]
    }
    set grid "$rows x $columns grid at [micron [expr {$pitch(x) / 2.0}]] x [micron [expr {$pitch(y) / 2.0}]] um"
    return [dict create summary "p ring closed, $grid, dummy ring $depth deep ([dict get $counted unit] units, [dict get $counted dummy] dummies)" \
        problems $problems]
}

proc rings::judge {cell} {
    variable judged
    if {![info exists judged($cell)]} {
        if {[catch {[kind $cell] $cell} result]} {
            set result [dict create problems [list [list $result {}]]]
        }
        set judged($cell) $result
    }
    return $judged($cell)
}

# report

proc rings::micron {value} {
    return [format %.3f [expr {$value * [cif scale out]}]]
}

proc rings::point {x y} {
    return "([micron $x], [micron $y])"
}

proc rings::say {line} {
    puts $line
    flush stdout
}

proc rings::pass {line} {
    variable passed
    incr passed
    say $line
}

proc rings::fail {line} {
    variable failed
    incr failed
    say "FAIL $line"
}

# A cell named as a pair, mirror or array that holds none of their devices or units but does hold
# such a cell, as the library's corner cells (pair_fewest) do, is walked like any other.
proc rings::wrapper {cell data} {
    set member [expr {[kind $cell] eq "row" ? "dev_*" : "capunit_*"}]
    set inner 0
    foreach use [dict get $data uses] {
        set child [lindex $use 0]
        if {[string match $member $child]} {
            return 0
        }
        if {[kind $child] ne ""} {
            set inner 1
        }
    }
    return $inner
}

# Walks the hierarchy below cell, whose instance path and transform into the top cell are given. A
# pair, mirror or array is judged as a whole and not walked further.
proc rings::walk {top cell path transform counts} {
    upvar 1 $counts found
    if {[catch {parse $cell} data]} {
        fail "$top: [expr {$path eq "" ? "" : "$path ($cell): "}]$data"
        return
    }
    if {[kind $cell] ne "" && ![wrapper $cell $data]} {
        incr found
        set result [judge $cell]
        lassign $transform a b c d e f
        set place "$top: $cell[expr {$path eq "" ? "" : " instance $path"}] at [point $c $f]"
        set problems [dict get $result problems]
        foreach problem $problems {
            lassign $problem text boxes
            set shown [lmap box $boxes {
                lassign [move $transform $box] x1 y1 x2 y2
                expr {"[point $x1 $y1] to [point $x2 $y2]"}
            }]
            fail "$place: [expr {[llength $boxes] ? [format $text {*}$shown] : $text}]"
        }
        if {![llength $problems]} {
            pass "$place: [dict get $result summary]"
        }
        return
    }
    foreach use [dict get $data uses] {
        lassign $use child instance
        if {[kit $child]} {
            continue
        }
        set below [expr {$path eq "" ? $instance : "$path/$instance"}]
        if {[llength [split $below /]] > 64} {
            fail "$top: $below: the hierarchy is deeper than 64 levels"
            return
        }
        walk $top $child $below [compose $transform [lrange $use 2 end]] found
    }
}

proc rings::main {arguments} {
    variable folder
    variable passed
    variable failed
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        if {$argument eq "-mag"} {
            if {![llength $arguments]} {
                error "-mag needs a folder"
            }
            set arguments [lassign $arguments folder]
        } elseif {[string match -* $argument]} {
            error "unknown option '$argument'; accepted options: -mag"
        } else {
            lappend cells $argument
        }
    }
    if {![llength $cells]} {
        error "no cell given"
    }
    if {![file isdirectory $folder]} {
        error "no folder $folder"
    }

    say "rings: [llength $cells] [expr {[llength $cells] == 1 ? "cell" : "cells"}] from $folder"
    foreach cell $cells {
        set found 0
        set before $failed
        walk $cell $cell "" {1 0 0 0 1 0} found
        if {!$found && $failed == $before} {
            pass "$cell: nothing to check (no pair, mirror or capacitor array)"
        }
    }
    say "rings: $failed [expr {$failed == 1 ? "failure" : "failures"}]"
    say "$passed passed, $failed failed"
    return [expr {$failed == 0 && $passed > 0}]
}

# run as a script when Magic is given this file on its command line
set rings::called [lsearch -exact [lmap argument $::argv {file tail $argument}] rings.tcl]
if {$rings::called >= 0} {
    if {[catch {rings::main [lrange $::argv [expr {$rings::called + 1}] end]} result]} {
        puts "FAIL rings: $result"
        puts "$rings::passed passed, [expr {$rings::failed + 1}] failed"
        exit 1
    }
    exit [expr {$result ? 0 : 1}]
}
