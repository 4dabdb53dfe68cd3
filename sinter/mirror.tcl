namespace eval sinter {
    variable mirrorunit 2.0
}

proc sinter::mirror {args} {
    set call sinter::mirror
    set given [options $call [list -dev "" -ratio "" -w $sinter::mirrorunit -l "" -pattern interleaved -dummies 1 -ring ""] $args]
    dict with given {}

    set model [rowmodel $call ${-dev}]
    if {${-ratio} eq ""} {
        error "$call: missing -ratio (units of in and of out, as a:b)"
    }
    if {![regexp {^([1-9][0-9]*):([1-9][0-9]*)$} ${-ratio} -> units(in) units(out)]
        || $units(in) > $sinter::rowfingers || $units(out) > $sinter::rowfingers} {
        error "$call: -ratio must be a:b, two whole numbers from 1 to $sinter::rowfingers (units of in and of out), got '${-ratio}'"
    }
    set width [length $call -w ${-w} [kit $model wmin] $sinter::rowwidest]
    set length [length $call -l [expr {${-l} eq "" ? [kit $model lmin] : ${-l}}] [kit $model lmin] $sinter::longest]
    choice $call -pattern ${-pattern} {interleaved}
    set dummies [count $call -dummies ${-dummies} 1 $sinter::rowdummies]
    set ring [rowring $call $model ${-ring}]
    set rail [expr {$ring eq "p" ? "vss" : "vdd"}]

    set cell mirror_[dict get $sinter::models $model][tag $width]x[tag $length]_$units(in)to$units(out)_d$dummies
    if {[exists $cell]} {
        return $cell
    }

    # every gate and the drains of in on the track over the gate bar, sources straight down to the ring
    set row {}
    set counted {in 0 out 0}
    foreach net [interleave $units(in) $units(out)] {
        dict incr counted $net
        lappend row [dict create name $net[dict get $counted $net] \
            gate {in top} left [list $rail bottom] right [list $net top]]
    }
    drawing {
        rowcell $cell $model $width $length $row $dummies {top {in out} bottom {}} $rail $ring
    }
}

# The order of the units, in and out, spread evenly: the k-th unit of in goes to the nearest place to
# (k + 1/2) n / a - 1/2 of the n places, and a tie goes towards the middle, so the order is symmetric
# wherever a and b allow.
proc sinter::interleave {in out} {
    set places [expr {$in + $out}]
    set middle [expr {($places - 1) / 2.0}]
    set order [lrepeat $places out]
    for {set unit 0} {$unit < $in} {incr unit} {
        set spot [expr {($unit + 0.5) * $places / double($in) - 0.5}]
        set place [expr {int(floor($spot))}]
        set fraction [expr {$spot - $place}]
        if {$fraction > 0.5 + 1e-9 || (abs($fraction - 0.5) < 1e-9 && $spot < $middle)} {
            incr place
        }
        lset order $place in
    }
    return $order
}
