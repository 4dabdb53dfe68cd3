package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# a SPICE number in the kit's um scale, 4000000u included
proc spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*$} $text -> number suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# kit transistors of one subcircuit: name drain gate source body model w l
proc read_cell {path cell} {
    if {![file exists $path]} {
        error "$path is missing; the th netlists are written with the th cell"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && ![string match \\** $line]} {
            lappend lines $line
        }
    }
    set inside 0
    set found 0
    set devices {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $cell]}]
            set found [expr {$found || $inside}]
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp {^[xm]} [lindex $words 0]]} {
            continue
        }
        set positional {}
        set parameters [dict create m 1]
        foreach word $words {
            if {[regexp {^([a-z]+)=(.*)$} $word -> key value]} {
                dict set parameters $key $value
            } else {
                lappend positional $word
            }
        }
        set model [lindex $positional end]
        if {![regexp {^sky130_fd_pr__[np]fet_} $model]} {
            continue
        }
        if {[llength $positional] != 6} {
            error "$path: $line: expected drain, gate, source and body"
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "$path: $line: no $key="
            }
        }
        set mult [spice_number [dict get $parameters m]]
        if {[dict exists $parameters mult]} {
            set mult [expr {$mult * [spice_number [dict get $parameters mult]]}]
        }
        lassign $positional name drain gate source body
        lappend devices [dict create name $name drain $drain gate $gate source $source body $body model $model \
            w [expr {[spice_number [dict get $parameters w]] * $mult}] l [spice_number [dict get $parameters l]]]
    }
    if {!$found} {
        error "$path has no subcircuit $cell"
    }
    return $devices
}

# roles by connection: dummy (drain = source), clamp (one terminal at vss), S1 and S2; vss is the NMOS
# body that no PMOS switches, since S2's NMOS may have its body on the inner node
proc classify {devices top_nets} {
    set switched {}
    foreach device $devices {
        if {[string match *pfet* [dict get $device model]]} {
            lappend switched [dict get $device drain] [dict get $device source]
        }
    }
    set bodies {}
    foreach device $devices {
        if {[string match *nfet* [dict get $device model]] && [dict get $device body] ni $switched} {
            lappend bodies [dict get $device body]
        }
    }
    set bodies [lsort -unique $bodies]
    if {[llength $bodies] != 1} {
        error "the NMOS bodies that no PMOS switches are not on one net: $bodies"
    }
    set vss [lindex $bodies 0]
    set inner {}
    set dummy_nets {}
    foreach device $devices {
        set type [expr {[string match *nfet* [dict get $device model]] ? "n" : "p"}]
        if {[dict get $device drain] eq [dict get $device source]} {
            lappend dummy_nets [dict get $device drain]
        } elseif {$type eq "n" && $vss in [list [dict get $device drain] [dict get $device source]]} {
            lappend inner [expr {[dict get $device drain] eq $vss ? [dict get $device source] : [dict get $device drain]}]
        }
    }
    if {$top_nets eq {}} {
        set top_nets [lsort -unique $dummy_nets]
    }
    set sides [dict create]
    foreach device $devices {
        set type [expr {[string match *nfet* [dict get $device model]] ? "n" : "p"}]
        set drain [dict get $device drain]
        set source [dict get $device source]
        if {$drain eq $source} {
            # a dummy is filed under the inner node of the S2 that shares its net
            set role dummy_$type
            set side [top_side $devices $inner $drain]
        } elseif {$type eq "n" && $vss in [list $drain $source]} {
            set role clamp
            set side [expr {$drain eq $vss ? $source : $drain}]
        } else {
            set node [lsearch -inline -all $inner $drain]
            lappend node {*}[lsearch -inline -all $inner $source]
            set node [lsort -unique $node]
            if {[llength $node] != 1} {
                error "[dict get $device name] touches [llength $node] clamped inner nodes, not one"
            }
            set side $node
            set other [expr {$drain eq $node ? $source : $drain}]
            set role [expr {$other in $top_nets ? "s2_$type" : "s1_$type"}]
        }
        dict update sides $side roles {
            dict lappend roles $role $device
        }
    }
    return [dict create sides $sides top_nets $top_nets vss $vss]
}

proc top_side {devices inner net} {
    foreach device $devices {
        if {[dict get $device drain] ne [dict get $device source] && $net in [list [dict get $device drain] [dict get $device source]]} {
            foreach end [list [dict get $device drain] [dict get $device source]] {
                if {$end in $inner} {
                    return $end
                }
            }
        }
    }
    error "no S2 device on the dummy net $net"
}

# differences between the netlist and the sizing values
proc compare {classified values dummies} {
    upvar 1 $values sizing
    set problems {}
    set sides [dict get $classified sides]
    if {[dict size $sides] != 2} {
        lappend problems "[dict size $sides] sides found, expected 2"
    }
    set expected [dict create \
        s1_n [list $sizing(th_n_dev) $sizing(th_s1_n_w) $sizing(th_s1_n_l)] \
        s1_p [list $sizing(th_p_dev) $sizing(th_s1_p_w) $sizing(th_s1_p_l)] \
        s2_n [list $sizing(th_n_dev) $sizing(th_s2_n_w) $sizing(th_s2_n_l)] \
        s2_p [list $sizing(th_p_dev) $sizing(th_s2_p_w) $sizing(th_s2_p_l)] \
        clamp [list $sizing(th_clamp_dev) $sizing(th_clamp_w) $sizing(th_clamp_l)]]
    if {$dummies} {
        dict set expected dummy_n [list $sizing(th_n_dev) [expr {$sizing(th_s2_n_w) / 2.0}] $sizing(th_s2_n_l)]
        dict set expected dummy_p [list $sizing(th_p_dev) [expr {$sizing(th_s2_p_w) / 2.0}] $sizing(th_s2_p_l)]
    }
    set inner [expr {[info exists sizing(th_s2_n_body)] && $sizing(th_s2_n_body) eq "inner"}]
    dict for {side roles} $sides {
        dict for {role devices} $roles {
            if {![dict exists $expected $role]} {
                lappend problems "side $side: unexpected $role devices"
            }
        }
        dict for {role wanted} $expected {
            lassign $wanted model width length
            if {![dict exists $roles $role]} {
                lappend problems "side $side: no $role device"
                continue
            }
            set total 0.0
            foreach device [dict get $roles $role] {
                set total [expr {$total + [dict get $device w]}]
                if {[dict get $device model] ne "sky130_fd_pr__$model"} {
                    lappend problems "side $side: $role [dict get $device name] is [dict get $device model], sizing says $model"
                }
                if {abs([dict get $device l] - $length) > 0.005} {
                    lappend problems "side $side: $role [dict get $device name] has l=[dict get $device l], sizing says $length"
                }
                set body [expr {$inner && $role in {s2_n dummy_n} ? $side : [dict get $classified vss]}]
                if {[string match *nfet* [dict get $device model]] && [dict get $device body] ne $body} {
                    lappend problems "side $side: $role [dict get $device name] has its body on [dict get $device body], sizing says $body"
                }
            }
            if {abs($total - $width) > 0.005} {
                lappend problems "side $side: $role has w=[format %g $total] in all, sizing says [format %g $width]"
            }
        }
    }
    return $problems
}

proc check_cell {path cell values dummies {top_nets {}}} {
    upvar 1 $values sizing
    set classified [classify [read_cell $path $cell] $top_nets]
    return [list [compare $classified sizing $dummies] [dict get $classified top_nets]]
}

proc case_values {} {
    source [file join $::cases cellsizes_values.tcl]
    return [array get sizing]
}

# the check itself, on written cases
test case-th {a th case that matches its values} -body {
    array set sizing [case_values]
    lindex [check_cell [file join $cases cellsizes_th.spice] th sizing 1] 0
} -result {}

test case-nodummy {a th_nodummy case that matches, with the top plates taken from th} -body {
    array set sizing [case_values]
    set tops [lindex [check_cell [file join $cases cellsizes_th.spice] th sizing 1] 1]
    list $tops [lindex [check_cell [file join $cases cellsizes_nodummy.spice] th_nodummy sizing 0 $tops] 0]
} -result {{xtop ytop} {}}

test case-width-x {an S2 width off on the first side is found} -body {
    array set sizing [case_values]
    set sizing(th_s2_p_w) 8.02
    lindex [check_cell [file join $cases cellsizes_th.spice] th sizing 1] 0
} -result {{side xmid: s2_p has w=8 in all, sizing says 8.02} {side xmid: dummy_p has w=4 in all, sizing says 4.01} {side ymid: s2_p has w=8 in all, sizing says 8.02} {side ymid: dummy_p has w=4 in all, sizing says 4.01}}

test case-width-y {a netlist width off on the second side alone is found} -body {
    array set sizing [case_values]
    set path [file join $root build tests cellsizes_y.spice]
    file mkdir [file dirname $path]
    set channel [open [file join $cases cellsizes_th.spice]]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {"XM13 ytop s2 ymid vss sky130_fd_pr__nfet_01v8_lvt w=2 " "XM13 ytop s2 ymid vss sky130_fd_pr__nfet_01v8_lvt w=2.5 "} $text]
    close $channel
    lindex [check_cell $path th sizing 1] 0
} -result {{side ymid: s2_n has w=2.5 in all, sizing says 2}}

test case-length {a length off is found} -body {
    array set sizing [case_values]
    set sizing(th_s1_n_l) 0.18
    llength [lindex [check_cell [file join $cases cellsizes_th.spice] th sizing 1] 0]
} -result 2

test case-model {a device type off is found} -body {
    array set sizing [case_values]
    set sizing(th_clamp_dev) nfet_01v8_lvt
    lindex [check_cell [file join $cases cellsizes_th.spice] th sizing 1] 0 0
} -result {side xmid: clamp xm8 is sky130_fd_pr__nfet_01v8, sizing says nfet_01v8_lvt}

test case-body {an S2 body on vss where the sizing puts it on the inner node is found} -body {
    array set sizing [case_values]
    set sizing(th_s2_n_body) inner
    lindex [check_cell [file join $cases cellsizes_th.spice] th sizing 1] 0
} -cleanup {
    unset sizing(th_s2_n_body)
} -result {{side xmid: s2_n xm3 has its body on vss, sizing says xmid} {side xmid: dummy_n xm6 has its body on vss, sizing says xmid} {side ymid: s2_n xm13 has its body on vss, sizing says ymid} {side ymid: dummy_n xm16 has its body on vss, sizing says ymid}}

test case-dummy-missing {th_nodummy checked as th misses its dummies} -body {
    array set sizing [case_values]
    llength [lindex [check_cell [file join $cases cellsizes_nodummy.spice] th_nodummy sizing 1 {xtop ytop}] 0]
} -result 4

test case-missing {a missing netlist fails clearly} -body {
    array set sizing [case_values]
    check_cell [file join $cases none.spice] th sizing 1
} -returnCodes error -match glob -result {*none.spice is missing*}

test case-no-cell {a netlist without the cell fails} -body {
    array set sizing [case_values]
    check_cell [file join $cases cellsizes_th.spice] th_other sizing 1
} -returnCodes error -match glob -result {*has no subcircuit th_other}

test number-scale {widths in the kit's scale} -body {
    list [spice_number 4000000u] [spice_number 0.42] [expr {abs([spice_number 350n] - 3.5e-7) < 1e-15}] [spice_number 1.5MEG]
} -result {4.0 0.42 1 1500000.0}

# comparator: each device by its instance name, each kit cell by its instance name
proc comparator_expected {values} {
    upvar 1 $values sizing
    set in [list $sizing(cmp_in_dev) [expr {$sizing(cmp_in_w) * $sizing(cmp_in_fingers)}] $sizing(cmp_in_l)]
    set latch_n [list nfet_01v8 $sizing(cmp_latch_n_w) $sizing(cmp_latch_l)]
    set latch_p [list pfet_01v8 $sizing(cmp_latch_p_w) $sizing(cmp_latch_l)]
    return [dict create \
        xtail [list nfet_01v8 [expr {2 * $sizing(cmp_tail_w)}] $sizing(cmp_tail_l)] xinp $in xinn $in \
        xrstn [list pfet_01v8 $sizing(cmp_reset_w) $sizing(cmp_reset_l)] xrstp [list pfet_01v8 $sizing(cmp_reset_w) $sizing(cmp_reset_l)] \
        xltail [list pfet_01v8 [expr {2 * $sizing(cmp_ltail_w)}] $sizing(cmp_ltail_l)] \
        xlpp $latch_p xlpn $latch_p xlnp $latch_n xlnn $latch_n \
        xinjp [list nfet_01v8 $sizing(cmp_inject_w) $sizing(cmp_latch_l)] xinjn [list nfet_01v8 $sizing(cmp_inject_w) $sizing(cmp_latch_l)]]
}

proc comparator_cells {path} {
    set cells [dict create]
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string match x* [lindex $words 0]] && [string match sky130_fd_sc_hd__* [lindex $words end]]} {
            dict set cells [lindex $words 0] [lindex $words end]
        }
    }
    close $channel
    return $cells
}

proc check_comparator {path values} {
    upvar 1 $values sizing
    set expected [comparator_expected sizing]
    set problems {}
    set found [dict create]
    foreach device [read_cell $path comparator] {
        set name [dict get $device name]
        if {![dict exists $expected $name]} {
            lappend problems "$name is not a device of the sizing"
            continue
        }
        dict set found $name 1
        lassign [dict get $expected $name] model width length
        if {[dict get $device model] ne "sky130_fd_pr__$model"} {
            lappend problems "$name is [dict get $device model], sizing says $model"
        }
        if {abs([dict get $device w] - $width) > 0.005} {
            lappend problems "$name has w=[format %g [dict get $device w]], sizing says [format %g $width]"
        }
        if {abs([dict get $device l] - $length) > 0.005} {
            lappend problems "$name has l=[format %g [dict get $device l]], sizing says [format %g $length]"
        }
    }
    foreach name [dict keys $expected] {
        if {![dict exists $found $name]} {
            lappend problems "no device $name"
        }
    }
    set cells [comparator_cells $path]
    foreach {name role} {xclkb clkinv xbufp buffer xbufn buffer xsrp nand xsrn nand} {
        set wanted [string tolower $sizing(cmp_$role)]
        if {![dict exists $cells $name]} {
            lappend problems "no cell $name"
        } elseif {[dict get $cells $name] ne $wanted} {
            lappend problems "$name is [dict get $cells $name], sizing says $wanted"
        }
    }
    return $problems
}

test case-comparator {a comparator case that matches its values} -body {
    array set sizing [case_values]
    check_comparator [file join $cases cellsizes_comparator.spice] sizing
} -result {}

test case-comparator-width {a tail width off and a latch length off are found} -body {
    array set sizing [case_values]
    set sizing(cmp_tail_w) 2
    set sizing(cmp_latch_l) 0.2
    check_comparator [file join $cases cellsizes_comparator.spice] sizing
} -result {{xtail has w=2, sizing says 4} {xlpp has l=0.15, sizing says 0.2} {xlpn has l=0.15, sizing says 0.2} {xlnp has l=0.15, sizing says 0.2} {xlnn has l=0.15, sizing says 0.2} {xinjp has l=0.15, sizing says 0.2} {xinjn has l=0.15, sizing says 0.2}}

test case-comparator-missing {a missing device, an extra device and a wrong cell are found} -body {
    array set sizing [case_values]
    set path [file join $root build tests cellsizes_comparator_edit.spice]
    file mkdir [file dirname $path]
    set channel [open [file join $cases cellsizes_comparator.spice]]
    set text [read $channel]
    close $channel
    set text [string map {"xrstp dp" "xrstq dp" "sky130_fd_sc_hd__nand2_1\n.ends" "sky130_fd_sc_hd__nand2_2\n.ends"} $text]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    check_comparator $path sizing
} -result {{xrstq is not a device of the sizing} {no device xrstp} {xsrn is sky130_fd_sc_hd__nand2_2, sizing says sky130_fd_sc_hd__nand2_1}}

test case-comparator-none {a netlist without the comparator fails} -body {
    array set sizing [case_values]
    check_comparator [file join $cases cellsizes_th.spice] sizing
} -returnCodes error -match glob -result {*has no subcircuit comparator}

# the cells against sizing/values.tcl
set values_path [file join $root sizing values.tcl]
set th_path [file join $root cells th.spice]
set nodummy_path [file join $root cells th_nodummy.spice]

test cells-th {cells/th.spice matches sizing/values.tcl} -body {
    source $values_path
    lindex [check_cell $th_path th sizing 1] 0
} -result {}

test cells-nodummy {cells/th_nodummy.spice matches sizing/values.tcl, with no dummies} -body {
    source $values_path
    set tops [lindex [check_cell $th_path th sizing 1] 1]
    lindex [check_cell $nodummy_path th_nodummy sizing 0 $tops] 0
} -result {}

test cells-comparator {cells/comparator.spice matches sizing/values.tcl} -body {
    source $values_path
    check_comparator [file join $root cells comparator.spice] sizing
} -result {}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
