# Magic opens a command-line argument that does not end in .tcl as a cell, so this file is fed on stdin,
# from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc < tests/primitives.test

# tcltest reads ::argv, which holds Magic's own options here
set ::argv {}
package require tcltest
namespace import ::tcltest::test

if {[catch {
    if {![file exists sinter.tcl]} {
        error "run from the project root, where sinter.tcl is"
    }
    source sinter.tcl
    drc off

    # the sizing cases from before the delay buffer, with one added
    file mkdir build/tests
    foreach {name case delay} {
        small sizing_small.tcl sky130_fd_sc_hd__clkdlybuf4s25_1
        dummy_not_half sizing_dummy_not_half.tcl sky130_fd_sc_hd__clkdlybuf4s50_1
        delay_inverter sizing_small.tcl sky130_fd_sc_hd__inv_2
        delay_nokit sizing_small.tcl nokit_clkdlybuf4s50_1
    } {
        set channel [open build/tests/sizing_$name.tcl w]
        puts $channel [list source [file normalize tests/cases/$case]]
        puts $channel [list set sizing(th_delay) $delay]
        close $channel
    }
    set channel [open build/tests/sizing_driver_buffer.tcl w]
    puts $channel [list source [file normalize build/tests/sizing_small.tcl]]
    puts $channel [list set sizing(th_drive_b) sky130_fd_sc_hd__buf_4]
    close $channel
    set channel [open build/tests/sizing_body_bulk.tcl w]
    puts $channel [list source [file normalize build/tests/sizing_small.tcl]]
    puts $channel [list set sizing(th_s2_n_body) bulk]
    close $channel

    # comparator cases: the project's sizing with one key removed or changed
    foreach {name key value} {
        cmp_no_tail cmp_tail_w {}
        cmp_nand_nokit cmp_nand nokit_nand2_1
        cmp_nand_absent cmp_nand sky130_fd_sc_hd__nand2_3
        cmp_buffer_nand cmp_buffer sky130_fd_sc_hd__nand2_1
        cmp_abba_odd cmp_in_fingers 3
        cmp_input_pmos cmp_in_dev pfet_01v8
        cmp_latch_short cmp_latch_l 0.1
        cmp_wide cmp_latch_n_w 3
    } {
        set channel [open build/tests/sizing_$name.tcl w]
        puts $channel [list source [file normalize sizing/values.tcl]]
        puts $channel [expr {$value eq "" ? [list unset sizing($key)] : [list set sizing($key) $value]}]
        close $channel
    }
} problem]} {
    puts "primitives.test cannot start: $problem"
    puts "0 passed, 1 failed"
    exit 1
}

proc cells {} {
    return [lsort [cellname list allcells]]
}

# The error message of script, which must fail and leave the session's cells as they were.
proc refused {script} {
    set before [cells]
    if {![catch {uplevel 1 $script} message]} {
        return "accepted: $message"
    }
    if {[cells] ne $before} {
        return "left cells behind: [lmap cell [cells] {expr {$cell in $before ? [continue] : $cell}}]"
    }
    return $message
}

# tgate: the example call, and the same cell for the same arguments

test tgate-example {the example call draws a cell} -body {
    sinter::tgate -dummy half -w 1
} -result tg_n1x0p15_p2x0p15_f1_half

test tgate-same {the same arguments, written otherwise, give the same cell and draw nothing} -body {
    set before [cells]
    set again [sinter::tgate -w 1.0 -dummy half -l 0.15 -pw 2 -dev svt -fingers 1]
    list $again [expr {[cells] eq $before}]
} -result {tg_n1x0p15_p2x0p15_f1_half 1}

test tgate-pins {the cell has its ports} -body {
    lsort [dict keys [sinter::pins [sinter::tgate -dummy half -w 1]]]
} -result {a b clk clkb vdd vss}

test tgate-other {other arguments give another cell} -body {
    sinter::tgate -dummy none -w 1
} -result tg_n1x0p15_p2x0p15_f1_none

# tgate: wrong arguments

test tgate-dummy-unknown {an unknown dummy mode} -body {
    refused {sinter::tgate -dummy full -w 1}
} -result {sinter::tgate: unknown -dummy 'full'; accepted values: half, none}

test tgate-dummy-missing {no dummy mode} -body {
    refused {sinter::tgate -w 1}
} -result {sinter::tgate: missing -dummy; accepted values: half, none}

test tgate-width-missing {no width} -body {
    refused {sinter::tgate -dummy none}
} -result {sinter::tgate: missing -w (NMOS width in um)}

test tgate-dev-unknown {an unknown device class} -body {
    refused {sinter::tgate -dummy none -w 1 -dev hvt}
} -result {sinter::tgate: unknown -dev 'hvt'; accepted values: svt, lvt}

test tgate-ndev-nokit {a device that no kit here has} -body {
    refused {sinter::tgate -dummy none -w 1 -ndev nokit_nfet}
} -result {sinter::tgate: unknown -ndev 'nokit_nfet'; accepted values: nfet_01v8, nfet_01v8_lvt}

test tgate-pdev-nokit {a PMOS name with the kit prefix but no such device} -body {
    refused {sinter::tgate -dummy none -w 1 -pdev sky130_fd_pr__nokit_pfet}
} -result {sinter::tgate: unknown -pdev 'nokit_pfet'; accepted values: pfet_01v8, pfet_01v8_lvt}

test tgate-ndev-pmos {an NMOS option naming a PMOS} -body {
    refused {sinter::tgate -dummy none -w 1 -ndev pfet_01v8}
} -result {sinter::tgate: unknown -ndev 'pfet_01v8'; accepted values: nfet_01v8, nfet_01v8_lvt}

test tgate-prefixed {the kit's full device names are taken} -body {
    sinter::tgate -dummy none -w 1 -ndev sky130_fd_pr__nfet_01v8_lvt -pdev sky130_fd_pr__pfet_01v8_lvt
} -result tg_nlvt1x0p15_plvt2x0p35_f1_none

test tgate-width-under {a width just under the kit minimum} -body {
    refused {sinter::tgate -dummy none -w 0.41}
} -result {sinter::tgate: -w 0.41 is under the kit minimum of 0.42 um}

test tgate-width-least {the kit minimum width itself} -body {
    sinter::tgate -dummy none -w 0.42
} -result tg_n0p42x0p15_p0p84x0p15_f1_none

test tgate-width-text {a width that is no number} -body {
    refused {sinter::tgate -dummy none -w wide}
} -result {sinter::tgate: -w must be a length in um, got 'wide'}

test tgate-width-grid {a width off the 0.01 um grid} -body {
    refused {sinter::tgate -dummy none -w 1.005}
} -result {sinter::tgate: -w 1.005 is not a multiple of 0.01 um}

test tgate-length-under {an NMOS length just under the kit minimum} -body {
    refused {sinter::tgate -dummy none -w 1 -l 0.14}
} -result {sinter::tgate: -l 0.14 is under the kit minimum of 0.15 um}

test tgate-lvt-length-under {a low-threshold PMOS just under its longer minimum} -body {
    refused {sinter::tgate -dummy none -w 1 -dev lvt -pl 0.34}
} -result {sinter::tgate: -pl 0.34 is under the kit minimum of 0.35 um}

test tgate-lvt-length-least {a low-threshold PMOS at its minimum} -body {
    sinter::tgate -dummy none -w 1 -dev lvt -pl 0.35
} -result tg_nlvt1x0p15_plvt2x0p35_f1_none

test tgate-svt-length-short {a standard PMOS may be shorter than a low-threshold one} -body {
    sinter::tgate -dummy none -w 1 -dev svt -pl 0.15
} -result tg_n1x0p15_p2x0p15_f1_none

test tgate-pwidth-under {a PMOS width under the kit minimum} -body {
    refused {sinter::tgate -dummy none -w 1 -pw 0.4}
} -result {sinter::tgate: -pw 0.4 is under the kit minimum of 0.42 um}

test tgate-width-finite {a width that is no finite number} -body {
    list [refused {sinter::tgate -dummy none -w Inf}] [refused {sinter::tgate -dummy none -w NaN}]
} -result {{sinter::tgate: -w must be a length in um, got 'Inf'} {sinter::tgate: -w must be a length in um, got 'NaN'}}

test tgate-width-huge {the width that once failed inside the kit's generator} -body {
    refused {sinter::tgate -dummy half -w 1e9}
} -result {sinter::tgate: -w 1e9 is over the maximum of 832 um}

test tgate-width-total {a total width just past 64 fingers at their widest} -body {
    refused {sinter::tgate -dummy none -w 832.01 -pw 832 -fingers 64}
} -result {sinter::tgate: -w 832.01 is over the maximum of 832 um}

test tgate-pwidth-total {a PMOS total width just past 64 fingers at their widest} -body {
    refused {sinter::tgate -dummy none -w 832 -pw 832.01 -fingers 64}
} -result {sinter::tgate: -pw 832.01 is over the maximum of 832 um}

test tgate-width-over {an NMOS finger just past the widest} -body {
    refused {sinter::tgate -dummy half -w 13.01 -pw 13}
} -result {sinter::tgate: -w 13.01 in 1 -fingers gives fingers of 13.01 um, over the most of 13 um; use more -fingers or a smaller -w}

test tgate-pwidth-over {a PMOS finger just past the widest, in two fingers} -body {
    refused {sinter::tgate -dummy half -w 2 -pw 26.02 -fingers 2}
} -result {sinter::tgate: -pw 26.02 in 2 -fingers gives fingers of 13.01 um, over the most of 13 um; use more -fingers or a smaller -pw}

test tgate-width-over-grid {a finger past the widest is reported before one off the grid} -body {
    refused {sinter::tgate -dummy none -w 40 -fingers 3}
} -result {sinter::tgate: -w 40 in 3 -fingers gives fingers of 13.3333 um, over the most of 13 um; use more -fingers or a smaller -w}

test tgate-width-most {fingers at the widest in both rows, with the dummy beside the PMOS} -body {
    sinter::tgate -dummy half -w 13 -pw 13
} -result tg_n13x0p15_p13x0p15_f1_half

test tgate-length-over {an NMOS gate just past the longest} -body {
    refused {sinter::tgate -dummy none -w 1 -l 29.01}
} -result {sinter::tgate: -l 29.01 is over the maximum of 29 um}

test tgate-plength-over {a PMOS gate just past the longest} -body {
    refused {sinter::tgate -dummy none -w 1 -pl 29.01}
} -result {sinter::tgate: -pl 29.01 is over the maximum of 29 um}

test tgate-length-most {both gates at the longest} -body {
    sinter::tgate -dummy none -w 1 -l 29 -pl 29
} -result tg_n1x29_p2x29_f1_none

test tgate-dummy-narrow {a dummy finger under the kit minimum} -body {
    refused {sinter::tgate -dummy half -w 0.82}
} -result {sinter::tgate: -w 0.82 in 1 -fingers gives dummy fingers of 0.41 um, under the least of 0.42 um; use fewer -fingers or a larger -w}

test tgate-dummy-least {a dummy finger at the kit minimum} -body {
    sinter::tgate -dummy half -w 0.84
} -result tg_n0p84x0p15_p1p68x0p15_f1_half

test tgate-fingers-zero {no fingers} -body {
    refused {sinter::tgate -dummy none -w 1 -fingers 0}
} -result {sinter::tgate: -fingers must be a whole number from 1 to 64, got '0'}

test tgate-fingers-fraction {a fraction of a finger} -body {
    refused {sinter::tgate -dummy none -w 1 -fingers 1.5}
} -result {sinter::tgate: -fingers must be a whole number from 1 to 64, got '1.5'}

test tgate-fingers-many {one finger past the most} -body {
    refused {sinter::tgate -dummy none -w 64 -fingers 65}
} -result {sinter::tgate: -fingers must be a whole number from 1 to 64, got '65'}

test tgate-fingers-narrow {fingers too narrow for both buses} -body {
    refused {sinter::tgate -dummy none -w 1.42 -fingers 2}
} -result {sinter::tgate: -w 1.42 in 2 -fingers gives fingers of 0.71 um, under the least of 0.72 um; use fewer -fingers or a larger -w}

test tgate-fingers-least {fingers just wide enough for both buses} -body {
    sinter::tgate -dummy none -w 1.44 -fingers 2
} -result tg_n1p44x0p15_p2p88x0p15_f2_none

test tgate-fingers-grid {fingers off the 0.01 um grid} -body {
    refused {sinter::tgate -dummy none -w 2 -fingers 3}
} -result {sinter::tgate: -w 2 in 3 -fingers gives fingers of 0.666667 um, not a multiple of 0.01 um}

test tgate-option-unknown {an unknown option} -body {
    refused {sinter::tgate -dummy none -width 1}
} -result {sinter::tgate: unknown option '-width'; accepted options: -dummy, -w, -l, -pw, -pl, -dev, -ndev, -pdev, -fingers, -nbody}

test tgate-option-odd {an option without its value} -body {
    refused {sinter::tgate -dummy none -w}
} -result {sinter::tgate: options come in pairs (option value), got '-dummy none -w'}

# tgate: the NMOS body on a, in a deep n-well

# the rectangles of one layer painted in the cell itself, in um, from a saved copy
proc painted {cell layer} {
    set folder [file normalize build/tests/painted]
    file mkdir $folder
    set shown [cellname list window]
    load $cell
    cellname filepath $cell $folder
    save
    load $shown
    set channel [open [file join $folder $cell.mag]]
    set text [read $channel]
    close $channel

    lassign [tech lambda] lambda internal
    set scale [expr {$internal / double($lambda) * $sinter::step}]
    set found {}
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {$internal * $numerator / double($lambda * $denominator) * $sinter::step}]
        } elseif {[regexp {^<< (\S+) >>} $line -> current]} {
            continue
        } elseif {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend found [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * $scale * 1000) / 1000.0}}]
        }
    }
    return $found
}

# How far the n-well reaches past each side of the deep n-well (left, bottom, right, top), and how far
# inside the deep n-well the nearest spot without n-well lies.
proc well_margins {cell} {
    set deep [painted $cell dnwell]
    if {[llength $deep] != 1} {
        error "$cell has [llength $deep] deep n-well rectangles"
    }
    lassign [lindex $deep 0] dx1 dy1 dx2 dy2
    set wells [painted $cell nwell]
    set outside [list [expr {$dx1 - [tcl::mathfunc::min {*}[lmap box $wells {lindex $box 0}]]}] \
        [expr {$dy1 - [tcl::mathfunc::min {*}[lmap box $wells {lindex $box 1}]]}] \
        [expr {[tcl::mathfunc::max {*}[lmap box $wells {lindex $box 2}]] - $dx2}] \
        [expr {[tcl::mathfunc::max {*}[lmap box $wells {lindex $box 3}]] - $dy2}]]

    # every grid piece of the deep n-well and the 0.4 um band around it, without n-well
    set band 0.4
    set xs [lmap value [concat [lmap box $wells {lindex $box 0}] [lmap box $wells {lindex $box 2}] \
        $dx1 $dx2 [expr {$dx1 - $band}] [expr {$dx2 + $band}]] {format %.3f $value}]
    set ys [lmap value [concat [lmap box $wells {lindex $box 1}] [lmap box $wells {lindex $box 3}] \
        $dy1 $dy2 [expr {$dy1 - $band}] [expr {$dy2 + $band}]] {format %.3f $value}]
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set inside Inf
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
            set cx [expr {($x1 + $x2) / 2}]
            set cy [expr {($y1 + $y2) / 2}]
            if {$cx < $dx1 - $band || $cx > $dx2 + $band || $cy < $dy1 - $band || $cy > $dy2 + $band} {
                continue
            }
            set covered 0
            foreach box $wells {
                lassign $box wx1 wy1 wx2 wy2
                if {$cx > $wx1 && $cx < $wx2 && $cy > $wy1 && $cy < $wy2} {
                    set covered 1
                    break
                }
            }
            if {!$covered} {
                set inside [expr {min($inside, $x1 - $dx1, $dx2 - $x2, $y1 - $dy1, $dy2 - $y2)}]
            }
        }
    }
    return [list [lmap value $outside {format %.3f $value}] [format %.3f $inside]]
}

test tgate-nbody-default {the body on vss by default, with no deep n-well} -body {
    set cell [sinter::tgate -dummy half -w 1 -nbody vss]
    list $cell [llength [painted $cell dnwell]]
} -result {tg_n1x0p15_p2x0p15_f1_half 0}

test tgate-nbody-a {the body on a: a cell of its own, in a deep n-well, with no vss} -body {
    set cell [sinter::tgate -dummy half -w 8.32 -l 0.25 -pw 12.32 -pl 0.35 -dev lvt -fingers 8 -nbody a]
    list $cell [llength [painted $cell dnwell]] [lsort [dict keys [sinter::pins $cell]]]
} -result {tg_nlvt8p32x0p25_plvt12p32x0p35_f8_half_dnw 1 {a b clk clkb vdd}}

test tgate-nbody-wells {the n-well covers the deep n-well's edge from 0.4 um outside to 1.03 um inside} -body {
    lmap cell [list tg_nlvt8p32x0p25_plvt12p32x0p35_f8_half_dnw [sinter::tgate -dummy none -w 0.42 -pw 0.42 -nbody a]] {
        well_margins $cell
    }
} -result {{{0.400 0.400 0.400 0.400} 1.030} {{0.400 0.400 0.400 0.400} 1.030}}

test tgate-nbody-unknown {a body net that the tgate does not offer} -body {
    refused {sinter::tgate -dummy none -w 1 -nbody b}
} -result {sinter::tgate: unknown -nbody 'b'; accepted values: vss, a}

test tgate-nbody-empty {an empty body net} -body {
    refused {sinter::tgate -dummy none -w 1 -nbody {}}
} -result {sinter::tgate: unknown -nbody ''; accepted values: vss, a}

# ring

test ring-example {a p ring around the example tgate} -body {
    sinter::ring -type p -around [sinter::tgate -dummy half -w 1]
} -result ring_p_tg_n1x0p15_p2x0p15_f1_half

test ring-same {the same ring again draws nothing} -body {
    set before [cells]
    set again [sinter::ring -around tg_n1x0p15_p2x0p15_f1_half -type p]
    list $again [expr {[cells] eq $before}]
} -result {ring_p_tg_n1x0p15_p2x0p15_f1_half 1}

test ring-pins {the ring adds vss on its metal1, below the enclosed cell} -body {
    lassign [lindex [dict get [sinter::pins ring_p_tg_n1x0p15_p2x0p15_f1_half] vss] end] layer x1 y1 x2 y2
    list $layer [expr {$y2 < 0}]
} -result {m1 1}

test ring-around-missing {no cell to enclose} -body {
    refused {sinter::ring -type p}
} -result {sinter::ring: missing -around (the cell to enclose)}

test ring-around-absent {a cell that does not exist} -body {
    refused {sinter::ring -type p -around nokit_cell}
} -result {sinter::ring: -around names no cell of this session: 'nokit_cell'}

test ring-type-unknown {an unknown ring type} -body {
    refused {sinter::ring -type q -around tg_n1x0p15_p2x0p15_f1_half}
} -result {sinter::ring: unknown -type 'q'; accepted values: p, n}

test ring-type-missing {no ring type} -body {
    refused {sinter::ring -around tg_n1x0p15_p2x0p15_f1_half}
} -result {sinter::ring: missing -type; accepted values: p, n}

test ring-n-around-tgate {an n ring, in a well of its own, encloses a transmission gate} -body {
    sinter::ring -type n -around tg_n1x0p15_p2x0p15_f1_half
} -result ring_n_tg_n1x0p15_p2x0p15_f1_half

test ring-n-exposed {an exposed n ring labels vdd on the ring as well as on the gate's own taps} -body {
    set cell [sinter::expose ring_n_tg_n1x0p15_p2x0p15_f1_half ex_ring_n]
    list [llength [dict get [sinter::pins $cell] vdd]] [llength [dict get [sinter::pins $cell] vss]]
} -result {3 2}

test ring-n-around-pmos {an n ring encloses a PMOS alone} -body {
    sinter::ring -type n -around [sinter::device pfet_01v8 1 0.15 1]
} -result ring_n_dev_p_w1_l0p15_f1

test ring-p-around-pmos {a p ring encloses a PMOS alone too} -body {
    sinter::ring -type p -around dev_p_w1_l0p15_f1
} -result ring_p_dev_p_w1_l0p15_f1

test ring-option-unknown {an unknown option} -body {
    refused {sinter::ring -type p -around tg_n1x0p15_p2x0p15_f1_half -gap 1}
} -result {sinter::ring: unknown option '-gap'; accepted options: -type, -around}

# pair

# the instances of a cell from left to right, by the x of their origins, from a saved copy
proc placed {cell} {
    set folder [file normalize build/tests/placed]
    file mkdir $folder
    set shown [cellname list window]
    load $cell
    cellname filepath $cell $folder
    save
    load $shown
    set channel [open [file join $folder $cell.mag]]
    set text [read $channel]
    close $channel
    set found {}
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^use\s+\S+\s+(\S+)} $line -> name]} {
            continue
        }
        if {$name ne "" && [regexp {^transform -?\d+ -?\d+ (-?\d+) } $line -> x]} {
            lappend found [list $name $x]
            set name ""
        }
    }
    return [lmap entry [lsort -integer -index 1 $found] {lindex $entry 0}]
}

test pair-example {the example call draws a cell} -body {
    sinter::pair -dev nfet_01v8 -w 2 -l 0.5 -fingers 4 -pattern ABBA -dummies 1 -ring p
} -result pair_n2x0p5_f4_abba_d1

test pair-same {the same arguments, written otherwise, give the same cell and draw nothing} -body {
    set before [cells]
    set again [sinter::pair -ring p -fingers 4 -w 2.0 -l 0.50 -dev sky130_fd_pr__nfet_01v8]
    list $again [expr {[cells] eq $before}]
} -result {pair_n2x0p5_f4_abba_d1 1}

test pair-pins {the pair has its ports, with vss on the p ring} -body {
    lsort [dict keys [sinter::pins pair_n2x0p5_f4_abba_d1]]
} -result {da db ga gb sa sb vss}

test pair-order {the fingers in the pattern, a dummy at each end} -body {
    placed pair_n2x0p5_f4_abba_d1
} -result {dummy_left_1 a1 b1 b2 a2 a3 b3 b4 a4 dummy_right_1}

test pair-abab {ABAB with an odd count and two dummies at each end} -body {
    placed [sinter::pair -dev nfet_01v8 -w 1 -fingers 3 -pattern ABAB -dummies 2]
} -result {dummy_left_2 dummy_left_1 a1 b1 a2 b2 a3 b3 dummy_right_1 dummy_right_2}

test pair-pmos {a PMOS pair takes the n ring by default, with vdd as its body} -body {
    set cell [sinter::pair -dev pfet_01v8_lvt -w 1 -l 0.35 -fingers 2]
    list $cell [lsort [dict keys [sinter::pins $cell]]]
} -result {pair_plvt1x0p35_f2_abba_d1 {da db ga gb sa sb vdd}}

test pair-tracks {every track reaches past the ring on both sides} -body {
    set cell pair_n2x0p5_f4_abba_d1
    lassign [sinter::bbox $cell] x1 y1 x2 y2
    set ring [lindex [dict get [sinter::pins $cell] vss] 0]
    set past {}
    foreach net {da db ga gb sa sb} {
        lassign [lindex [dict get [sinter::pins $cell] $net] 0] layer left bottom right top
        lappend past [expr {$layer eq "m3" && $left < [lindex $ring 1] && $right > [lindex $ring 3] && $left > $x1 && $right < $x2}]
    }
    set past
} -result {1 1 1 1 1 1}

test pair-dev-missing {no device} -body {
    refused {sinter::pair -w 2 -fingers 4}
} -result {sinter::pair: missing -dev; accepted values: nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt}

test pair-dev-nokit {a device that no kit here has} -body {
    refused {sinter::pair -dev nokit_nfet -w 2 -fingers 4}
} -result {sinter::pair: unknown -dev 'nokit_nfet'; accepted values: nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt}

test pair-width-missing {no finger width} -body {
    refused {sinter::pair -dev nfet_01v8 -fingers 4}
} -result {sinter::pair: missing -w (width of each finger in um)}

test pair-fingers-missing {no finger count} -body {
    refused {sinter::pair -dev nfet_01v8 -w 2}
} -result {sinter::pair: missing -fingers (fingers of each half)}

test pair-abba-odd {an odd finger count for ABBA} -body {
    refused {sinter::pair -dev nfet_01v8 -w 2 -fingers 3 -pattern ABBA}
} -result {sinter::pair: -fingers 3 is odd, but -pattern ABBA needs an even count; use an even -fingers or -pattern ABAB}

test pair-pattern-unknown {an unknown pattern} -body {
    refused {sinter::pair -dev nfet_01v8 -w 2 -fingers 4 -pattern AABB}
} -result {sinter::pair: unknown -pattern 'AABB'; accepted values: ABBA, ABAB}

test pair-ring-nmos {an n ring around NMOS} -body {
    refused {sinter::pair -dev nfet_01v8 -w 2 -fingers 4 -ring n}
} -result {sinter::pair: -ring n does not suit -dev nfet_01v8, an NMOS in the substrate; accepted values: p}

test pair-ring-pmos {a p ring around PMOS} -body {
    refused {sinter::pair -dev pfet_01v8 -w 2 -fingers 4 -ring p}
} -result {sinter::pair: -ring p does not suit -dev pfet_01v8, a PMOS in an n-well; accepted values: n}

test pair-ring-unknown {an unknown ring} -body {
    refused {sinter::pair -dev nfet_01v8 -w 2 -fingers 4 -ring q}
} -result {sinter::pair: unknown -ring 'q'; accepted values: p, n}

test pair-width-under {a finger just under the kit minimum} -body {
    refused {sinter::pair -dev nfet_01v8 -w 0.41 -fingers 2}
} -result {sinter::pair: -w 0.41 is under the kit minimum of 0.42 um}

test pair-width-over {a finger just past the widest} -body {
    refused {sinter::pair -dev nfet_01v8 -w 24.01 -fingers 2}
} -result {sinter::pair: -w 24.01 is over the maximum of 24 um}

test pair-width-most {a finger at the widest} -body {
    sinter::pair -dev nfet_01v8 -w 24 -fingers 2
} -result pair_n24x0p15_f2_abba_d1

test pair-length-under {a low-threshold PMOS gate just under its minimum} -body {
    refused {sinter::pair -dev pfet_01v8_lvt -w 1 -l 0.34 -fingers 2}
} -result {sinter::pair: -l 0.34 is under the kit minimum of 0.35 um}

test pair-length-over {a gate just past the longest} -body {
    refused {sinter::pair -dev nfet_01v8 -w 1 -l 29.01 -fingers 2}
} -result {sinter::pair: -l 29.01 is over the maximum of 29 um}

test pair-fingers-over {one finger past the most} -body {
    refused {sinter::pair -dev nfet_01v8 -w 1 -fingers 34}
} -result {sinter::pair: -fingers must be a whole number from 1 to 32, got '34'}

test pair-fingers-zero {no fingers} -body {
    refused {sinter::pair -dev nfet_01v8 -w 1 -fingers 0 -pattern ABAB}
} -result {sinter::pair: -fingers must be a whole number from 1 to 32, got '0'}

test pair-dummies-none {no dummies} -body {
    refused {sinter::pair -dev nfet_01v8 -w 1 -fingers 2 -dummies 0}
} -result {sinter::pair: -dummies must be a whole number from 1 to 4, got '0'}

test pair-dummies-over {one dummy past the most} -body {
    refused {sinter::pair -dev nfet_01v8 -w 1 -fingers 2 -dummies 5}
} -result {sinter::pair: -dummies must be a whole number from 1 to 4, got '5'}

test pair-option-unknown {an unknown option} -body {
    refused {sinter::pair -dev nfet_01v8 -w 1 -fingers 2 -ratio 1:1}
} -result {sinter::pair: unknown option '-ratio'; accepted options: -dev, -w, -l, -fingers, -pattern, -dummies, -ring}

# mirror

test mirror-example {the example call draws a cell} -body {
    sinter::mirror -dev pfet_01v8 -ratio 1:4 -l 1 -ring n
} -result mirror_p2x1_1to4_d1

test mirror-same {the same arguments, written otherwise, give the same cell and draw nothing} -body {
    set before [cells]
    set again [sinter::mirror -l 1.0 -w 2 -pattern interleaved -dev sky130_fd_pr__pfet_01v8 -ratio 1:4]
    list $again [expr {[cells] eq $before}]
} -result {mirror_p2x1_1to4_d1 1}

test mirror-pins {the mirror has in, out and its rail} -body {
    lsort [dict keys [sinter::pins mirror_p2x1_1to4_d1]]
} -result {in out vdd}

test mirror-order {the unit of in in the middle of those of out} -body {
    placed mirror_p2x1_1to4_d1
} -result {dummy_left_1 out1 out2 in1 out3 out4 dummy_right_1}

test mirror-interleave {in spread symmetrically wherever the counts allow} -body {
    lmap ratio {{1 1} {1 2} {2 2} {2 4} {3 4} {4 1} {2 5} {3 1}} {
        string map {in I out O} [join [sinter::interleave {*}$ratio] {}]
    }
} -result {IO OIO OIIO OIOOIO OIOIOIO IIOII OIOOOIO IIOI}

test mirror-nmos {an NMOS mirror takes the p ring and vss by default} -body {
    set cell [sinter::mirror -dev nfet_01v8 -ratio 2:3 -w 1]
    list $cell [lsort [dict keys [sinter::pins $cell]]] [placed $cell]
} -result {mirror_n1x0p15_2to3_d1 {in out vss} {dummy_left_1 out1 in1 out2 in2 out3 dummy_right_1}}

test mirror-dev-missing {no device} -body {
    refused {sinter::mirror -ratio 1:4}
} -result {sinter::mirror: missing -dev; accepted values: nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt}

test mirror-dev-nokit {a device with the kit prefix but no such device} -body {
    refused {sinter::mirror -dev sky130_fd_pr__nokit_pfet -ratio 1:4}
} -result {sinter::mirror: unknown -dev 'nokit_pfet'; accepted values: nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt}

test mirror-ratio-missing {no ratio} -body {
    refused {sinter::mirror -dev pfet_01v8}
} -result {sinter::mirror: missing -ratio (units of in and of out, as a:b)}

test mirror-ratio-garbled {ratios that do not parse} -body {
    lmap ratio {1-4 0:4 4:0 1:x 1:4:2 :4 1.5:4 -1:4} {
        refused [list sinter::mirror -dev pfet_01v8 -ratio $ratio]
    }
} -result [lmap ratio {1-4 0:4 4:0 1:x 1:4:2 :4 1.5:4 -1:4} {
    expr {"sinter::mirror: -ratio must be a:b, two whole numbers from 1 to 32 (units of in and of out), got '$ratio'"}
}]

test mirror-ratio-over {a ratio one unit past the most, on either side} -body {
    list [refused {sinter::mirror -dev pfet_01v8 -ratio 1:33}] [refused {sinter::mirror -dev pfet_01v8 -ratio 33:1}]
} -result {{sinter::mirror: -ratio must be a:b, two whole numbers from 1 to 32 (units of in and of out), got '1:33'} {sinter::mirror: -ratio must be a:b, two whole numbers from 1 to 32 (units of in and of out), got '33:1'}}

test mirror-ring-pmos {a p ring around a PMOS mirror} -body {
    refused {sinter::mirror -dev pfet_01v8 -ratio 1:4 -ring p}
} -result {sinter::mirror: -ring p does not suit -dev pfet_01v8, a PMOS in an n-well; accepted values: n}

test mirror-ring-nmos {an n ring around an NMOS mirror} -body {
    refused {sinter::mirror -dev nfet_01v8_lvt -ratio 1:4 -ring n}
} -result {sinter::mirror: -ring n does not suit -dev nfet_01v8_lvt, an NMOS in the substrate; accepted values: p}

test mirror-pattern-unknown {a pattern that the mirror does not draw} -body {
    refused {sinter::mirror -dev pfet_01v8 -ratio 1:4 -pattern ABBA}
} -result {sinter::mirror: unknown -pattern 'ABBA'; accepted values: interleaved}

test mirror-width-over {a unit just past the widest} -body {
    refused {sinter::mirror -dev pfet_01v8 -ratio 1:4 -w 24.01}
} -result {sinter::mirror: -w 24.01 is over the maximum of 24 um}

test mirror-length-over {a gate just past the longest} -body {
    refused {sinter::mirror -dev pfet_01v8 -ratio 1:4 -l 29.01}
} -result {sinter::mirror: -l 29.01 is over the maximum of 29 um}

test mirror-dummies-none {no dummies} -body {
    refused {sinter::mirror -dev pfet_01v8 -ratio 1:4 -dummies 0}
} -result {sinter::mirror: -dummies must be a whole number from 1 to 4, got '0'}

# cleanup after a failure part way through drawing

test cleanup-tgate {a failure while drawing leaves no cell behind} -setup {
    rename ::sinter::tapstrip ::sinter::tapstrip_kept
    proc ::sinter::tapstrip {args} {
        error "tap strip refused"
    }
} -body {
    list [refused {sinter::tgate -dummy half -w 3 -fingers 2}] [sinter::exists tg_n3x0p15_p6x0p15_f2_half] \
        [sinter::exists dev_n_w1p5_l0p15_f2]
} -cleanup {
    rename ::sinter::tapstrip {}
    rename ::sinter::tapstrip_kept ::sinter::tapstrip
} -result {{tap strip refused} 0 0}

test cleanup-retry {the same call succeeds once the failure is gone} -body {
    sinter::tgate -dummy half -w 3 -fingers 2
} -result tg_n3x0p15_p6x0p15_f2_half

test cleanup-ring {a ring that fails while drawing leaves the enclosed cell alone} -setup {
    rename ::sinter::ringpaint ::sinter::ringpaint_kept
    proc ::sinter::ringpaint {args} {
        error "ring refused"
    }
} -body {
    list [refused {sinter::ring -type p -around tg_n3x0p15_p6x0p15_f2_half}] [sinter::exists tg_n3x0p15_p6x0p15_f2_half]
} -cleanup {
    rename ::sinter::ringpaint {}
    rename ::sinter::ringpaint_kept ::sinter::ringpaint
} -result {{ring refused} 1}

test cleanup-pair {a pair that fails while drawing leaves neither its cell nor its new device behind} -setup {
    rename ::sinter::rowstub ::sinter::rowstub_kept
    proc ::sinter::rowstub {args} {
        error "stub refused"
    }
} -body {
    list [refused {sinter::pair -dev nfet_01v8 -w 3 -fingers 2}] [sinter::exists pair_n3x0p15_f2_abba_d1] \
        [sinter::exists dev_n_w3_l0p15_f1]
} -cleanup {
    rename ::sinter::rowstub {}
    rename ::sinter::rowstub_kept ::sinter::rowstub
} -result {{stub refused} 0 0}

test cleanup-pair-retry {the same pair is drawn once the failure is gone} -body {
    sinter::pair -dev nfet_01v8 -w 3 -fingers 2
} -result pair_n3x0p15_f2_abba_d1

# blocks

test block-unknown {an unknown block} -body {
    refused {sinter::block nokit_block}
} -result {sinter::block: unknown block 'nokit_block'; accepted values: th, th_nodummy, comparator}

test block-sizing-absent {a sizing file that is not there} -body {
    refused {sinter::block th -sizing tests/cases/absent.tcl}
} -result {sinter::block: -sizing: cannot read 'tests/cases/absent.tcl'}

test block-sizing-garbled {a sizing file that does not run} -body {
    string match {sinter::block: -sizing: tests/cases/sizing_garbled.tcl does not run: *} \
        [refused {sinter::block th -sizing tests/cases/sizing_garbled.tcl}]
} -result 1

test block-sizing-lacking {a sizing file without the inverter} -body {
    refused {sinter::block th -sizing tests/cases/sizing_lacks_inverter.tcl}
} -result {sinter::block: tests/cases/sizing_lacks_inverter.tcl lacks sizing(th_inv)}

test block-sizing-no-delay {a sizing file without the delay buffer} -body {
    refused {sinter::block th -sizing tests/cases/sizing_small.tcl}
} -result {sinter::block: tests/cases/sizing_small.tcl lacks sizing(th_delay)}

test block-delay-inverter {an inverter named as the delay buffer} -body {
    refused {sinter::block th -sizing build/tests/sizing_delay_inverter.tcl}
} -result {sinter::block: sizing(th_delay) 'sky130_fd_sc_hd__inv_2' is no sky130_fd_sc_hd delay buffer}

test block-delay-nokit {a delay buffer from no kit here} -body {
    refused {sinter::block th -sizing build/tests/sizing_delay_nokit.tcl}
} -result {sinter::block: sizing(th_delay) 'nokit_clkdlybuf4s50_1' is no sky130_fd_sc_hd delay buffer}

test block-driver-buffer {a buffer named as the final inverter of trkb} -body {
    refused {sinter::block th -sizing build/tests/sizing_driver_buffer.tcl}
} -result {sinter::block: sizing(th_drive_b) 'sky130_fd_sc_hd__buf_4' is no sky130_fd_sc_hd inverter}

test block-dummy-not-half {a dummy that the tgate cannot draw} -body {
    refused {sinter::block th -sizing build/tests/sizing_dummy_not_half.tcl}
} -result {sinter::block: sizing(th_dummy_n_w) is 1.2, but the dummy is drawn at 1.0}

test block-body-unknown {an S2 body that the block does not offer} -body {
    refused {sinter::block th -sizing build/tests/sizing_body_bulk.tcl}
} -result {sinter::block: unknown sizing(th_s2_n_body) 'bulk'; accepted values: vss, inner}

test block-small {another sizing, with a narrow clamp, another inverter and another delay buffer} -body {
    set cell [sinter::block th -sizing build/tests/sizing_small.tcl]
    list $cell [lsort [dict keys [sinter::pins $cell]]]
} -result {th {topx topy trk vdd vinn vinp vss}}

test block-other-sizes {the block cannot be drawn again from other sizes} -body {
    refused {sinter::block th}
} -result {sinter::block: the cell th exists already, drawn from other sizes}

test block-same {the same sizes give the same cell} -body {
    set before [cells]
    list [sinter::block th -sizing build/tests/sizing_small.tcl] [expr {[cells] eq $before}]
} -result {th 1}

test block-nodummy {the block without dummies, from the project's sizing} -body {
    sinter::block th_nodummy
} -result th_nodummy

test block-body {S2 sits in a deep n-well exactly when the project's sizing puts its body on the inner node} -body {
    source sizing/values.tcl
    set inner [expr {[info exists sizing(th_s2_n_body)] && $sizing(th_s2_n_body) eq "inner"}]
    set deep [lsearch -all -inline [cellname list children th_nodummy] *_dnw]
    expr {[llength $deep] == $inner}
} -result 1

# comparator

# the labels of a cell's own paint, by name, each as its layer and box, from a saved copy
proc labelled {cell} {
    set folder [file normalize build/tests/labelled]
    file mkdir $folder
    set shown [cellname list window]
    load $cell
    cellname filepath $cell $folder
    save
    load $shown
    set channel [open [file join $folder $cell.mag]]
    set text [read $channel]
    close $channel
    set found {}
    foreach {-> layer x1 y1 x2 y2 name} [regexp -all -inline -line {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $text] {
        dict set found $name [list $layer $x1 $y1 $x2 $y2]
    }
    return $found
}

test comparator-lacking {a sizing file without the tail's width} -body {
    refused {sinter::block comparator -sizing build/tests/sizing_cmp_no_tail.tcl}
} -result {sinter::block: build/tests/sizing_cmp_no_tail.tcl lacks sizing(cmp_tail_w)}

test comparator-nand-nokit {a NAND from no kit here} -body {
    refused {sinter::block comparator -sizing build/tests/sizing_cmp_nand_nokit.tcl}
} -result {sinter::block: sizing(cmp_nand) 'nokit_nand2_1' is no sky130_fd_sc_hd two-input NAND}

test comparator-nand-absent {a NAND of the kit's form that the kit does not hold} -body {
    string match {sinter::block: sizing(cmp_nand): sinter: the kit has no cell sky130_fd_sc_hd__nand2_3 (no *)} \
        [refused {sinter::block comparator -sizing build/tests/sizing_cmp_nand_absent.tcl}]
} -result 1

test comparator-buffer-nand {a NAND named as the buffer} -body {
    refused {sinter::block comparator -sizing build/tests/sizing_cmp_buffer_nand.tcl}
} -result {sinter::block: sizing(cmp_buffer) 'sky130_fd_sc_hd__nand2_1' is no sky130_fd_sc_hd inverter}

test comparator-abba-odd {an odd finger count for an ABBA input pair, named by its keys} -body {
    refused {sinter::block comparator -sizing build/tests/sizing_cmp_abba_odd.tcl}
} -result {sinter::block: sizing(cmp_in_fingers) 3 is odd, but sizing(cmp_in_pattern) ABBA needs an even count; use an even sizing(cmp_in_fingers) or sizing(cmp_in_pattern) ABAB}

test comparator-input-pmos {a PMOS input pair} -body {
    refused {sinter::block comparator -sizing build/tests/sizing_cmp_input_pmos.tcl}
} -result {sinter::block: unknown sizing(cmp_in_dev) 'pfet_01v8'; accepted values: nfet_01v8, nfet_01v8_lvt}

test comparator-latch-short {a latch length under the kit minimum, refused after two pairs are drawn} -body {
    refused {sinter::block comparator -sizing build/tests/sizing_cmp_latch_short.tcl}
} -result {sinter::block: sizing(cmp_latch_l) 0.1 is under the kit minimum of 0.15 um}

test comparator-build {the project's sizing draws the block with its ports} -body {
    set cell [sinter::block comparator]
    list $cell [lsort [dict keys [sinter::pins $cell]]]
} -result {comparator {clk outn outp vdd vinn vinp vss}}

test comparator-same {the same sizing gives the same cell and draws nothing} -body {
    set before [cells]
    list [sinter::block comparator -sizing sizing/values.tcl] [expr {[cells] eq $before}]
} -result {comparator 1}

test comparator-other-sizes {the block cannot be drawn again from other sizes} -body {
    refused {sinter::block comparator -sizing build/tests/sizing_cmp_wide.tcl}
} -result {sinter::block: the cell comparator exists already, drawn from other sizes}

test comparator-row {the pairs from left to right on one row} -body {
    lmap name [placed comparator] {expr {$name in {tail input reset inject latchn latchp ltail} ? $name : [continue]}}
} -result {tail input reset inject latchn latchp ltail}

test comparator-labels {the ports and the inner nets that the benches probe are labelled in the top cell} -body {
    lsort [dict keys [labelled comparator]]
} -result {clk dn dp ln lp outn outp vdd vinn vinp vss}

test comparator-mirror {dn and dp, and lp and ln, lie on mirror images across the row's axis} -body {
    set found [labelled comparator]
    lmap {one other} {dn dp lp ln} {
        lassign [dict get $found $one] layer x1 y1 x2 y2
        expr {[dict get $found $other] eq [list $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]]}
    }
} -result {1 1}

test comparator-levels {overlapping lines stack, lines apart share a level, none goes under its floor} -body {
    sinter::levels {a 0 100 0 b 50 150 0 c 300 400 0 d 0 10 -2 e 130 200 0} 40
} -result {a 0 b 1 c 0 d -2 e 2}

test comparator-spaced {wires of two nets too close are refused, those of one net or apart are not} -body {
    list [catch {sinter::spaced {a 0 0 100 b 80 50 150} 92 "metal2 risers"} message] $message \
        [sinter::spaced {a 0 0 100 a 50 0 100 b 200 0 100 c 80 200 300} 92 "metal2 risers"]
} -result {1 {sinter::block: the metal2 risers of a and b lie 0.4 um apart} {}}

# clock rows

proc rows_for {inverter delay pre_b drive_b pre_d drive_d {layouts ""}} {
    set kinds [sinter::clockkinds {*}[lmap cell [list $inverter $delay $pre_b $drive_b $pre_d $drive_d] {expr {"sky130_fd_sc_hd__$cell"}}]]
    sinter::clockrows $kinds [expr {$layouts eq "" ? $sinter::clocklayouts : $layouts}] [sinter::kitcell $sinter::tapcell]
}

test clockrows-project {the project's cells: trkd's chain first on top, the clamp inverter after S1} -body {
    set rows [rows_for inv_6 clkdlybuf4s50_1 inv_2 inv_16 inv_1 inv_6]
    lmap key {width top bottom links fed rising vdd vss} {dict get $rows $key}
} -result {3220 {tap 0 PD 92 D 368 tap 1012 PB1 1104 PB2 1380 B 1656 tap 3128} {tap 0 Dly 92 S1B 828 S1 1472 tap 2116 C 2208 tap 2852} {PD D PB1 PB2 PB2 B Dly S1B S1B S1 S1 C} {PD Dly} {D out trkd PB1 in trk B out trkb S1B out s1b S1 out s1 C out clampg} 46 3174}

test clockrows-trk {a chain that starts inside a row takes trk on a column of its own} -body {
    set rows [rows_for inv_6 clkdlybuf4s50_1 inv_2 inv_16 inv_1 inv_6 {{{PB1 PB2 B C} {Dly S1B S1 PD D}}}]
    list [dict get $rows fed] [lmap {kind side net} [dict get $rows rising] {expr {$net eq "trk" ? [list $kind $side] : [continue]}}]
} -result {{PB1 Dly} {{PD in}}}

test clockrows-broken {a chain split across the rows fits nowhere} -body {
    rows_for inv_6 clkdlybuf4s50_1 inv_2 inv_16 inv_1 inv_6 {{{PB1 PB2 PD} {B D Dly S1B S1 C}}}
} -returnCodes error -result {sinter::block: the clock cells fit in no arrangement that keeps their metal3 columns apart}

test clockrows-narrowest {the narrower rows win over fewer taps} -body {
    set rows [rows_for clkinv_1 clkdlybuf4s50_1 clkinv_1 clkinv_1 clkinv_1 clkinv_1]
    list [dict get $rows width] [dict get $rows added]
} -result {1932 4}

test clockrows-tapspan {a run of cells just longer than the tap span is split by a tap} -body {
    set widths {}
    foreach span {10.12 10.11} {
        set sinter::tapspan $span
        lappend widths [dict get [rows_for inv_6 clkdlybuf4s50_1 inv_2 inv_16 inv_1 inv_6] width]
    }
    set widths
} -cleanup {
    set sinter::tapspan 13.0
} -result {3220 3312}

test clockrows-none {a tap span shorter than the widest cell leaves no arrangement} -body {
    set sinter::tapspan 7.35
    rows_for inv_6 clkdlybuf4s50_1 inv_2 inv_16 inv_1 inv_6
} -cleanup {
    set sinter::tapspan 13.0
} -returnCodes error -result {sinter::block: the clock cells fit in no arrangement that keeps their metal3 columns apart}

# clock order in the netlists

# instances of one subcircuit, each as name, nets and model
proc instances {path cell} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && ![string match {\**} $line]} {
            lappend lines $line
        }
    }
    set inside 0
    set found 0
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] in {.subckt .ends}} {
            set inside [expr {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell}]
            set found [expr {$found || $inside}]
            continue
        }
        if {$inside} {
            set positional [lmap word $words {expr {[string match *=* $word] ? [continue] : $word}}]
            if {![string match x* [lindex $positional 0]] || [llength $positional] < 3} {
                error "$path: not an instance: $line"
            }
            lappend result [list [lindex $positional 0] [lrange $positional 1 end-1] [lindex $positional end]]
        }
    }
    if {!$found} {
        error "$path has no subcircuit $cell"
    }
    return $result
}

# the standard cells that drive net, back to a net that none drives
proc drive {instances net} {
    set path {}
    for {set hops 0} {$hops < [llength $instances]} {incr hops} {
        set drivers {}
        foreach instance $instances {
            lassign $instance name nets model
            if {[string match sky130_fd_sc_hd__* $model] && [lindex $nets end] eq $net} {
                lappend drivers $instance
            }
        }
        if {[llength $drivers] == 0} {
            return [concat $path $net]
        }
        if {[llength $drivers] > 1} {
            error "$net has [llength $drivers] drivers"
        }
        lassign [lindex $drivers 0] name nets model
        lappend path [string map {sky130_fd_sc_hd__ {}} $model]
        set net [lindex $nets 0]
    }
    error "the standard cells form a loop through $net"
}

# each switch's role and type, with what drives its gate
proc gates {instances} {
    set found {}
    foreach instance $instances {
        lassign $instance name nets model
        if {![regexp {__([np])fet_} $model -> type]} {
            continue
        }
        lassign $nets drain gate source
        if {$drain eq $source} {
            set role dummy
        } elseif {"vss" in [list $drain $source]} {
            set role clamp
        } elseif {[regexp {^vin[pn]$} $drain] || [regexp {^vin[pn]$} $source]} {
            set role s1
        } else {
            set role s2
        }
        lappend found [list $role$type [drive $instances $gate]]
    }
    return [lsort -unique $found]
}

# the project's standard cells along each gate's clock path, without the kit's prefix
proc named {gates} {
    lsort [lmap entry $gates {
        list [lindex $entry 0] [string map {sky130_fd_sc_hd__ {}} [lindex $entry 1]]
    }]
}

# the expected paths, from sizing/values.tcl
proc paths {dummy} {
    source sizing/values.tcl
    foreach key {inv delay pre_b drive_b pre_d drive_d} {
        set $key [string map {sky130_fd_sc_hd__ {}} $sizing(th_$key)]
    }
    set paths [list clampn [list $inv $inv $inv $delay trk] s1n [list $inv $inv $delay trk] s1p [list $inv $delay trk] \
        s2n [list $drive_d $pre_d trk] s2p [list $drive_b $pre_b $pre_b trk]]
    if {$dummy} {
        lappend paths dummyn [list $drive_b $pre_b $pre_b trk] dummyp [list $drive_d $pre_d trk]
    }
    lsort [lmap {gate path} $paths {list $gate $path}]
}

test clock-th {th: S1 and the clamp behind the delay buffer, S2 and the dummies from trk through the matched chains} -body {
    expr {[named [gates [instances cells/th.spice th]]] eq [paths 1]}
} -result 1

test clock-nodummy {th_nodummy: the same clock tree without dummies} -body {
    expr {[named [gates [instances cells/th_nodummy.spice th_nodummy]]] eq [paths 0]}
} -result 1

test clock-matched {trkb passes three inverters and trkd two, so each line has its own chain} -body {
    set found [named [gates [instances cells/th.spice th]]]
    list [llength [lindex [lsearch -inline -index 0 $found s2p] 1]] [llength [lindex [lsearch -inline -index 0 $found s2n] 1]]
} -result {4 3}

test clock-together {an S1 on the clocks of S2 is found} -body {
    set together [lmap instance [instances cells/th.spice th] {
        lassign $instance name nets model
        expr {$name eq "xs1nx" ? [list $name [lreplace $nets 1 1 trkd] $model] : $instance}
    }]
    llength [lsearch -all -inline -index 0 [named [gates $together]] s1n]
} -result 2

test clock-two-drivers {a clock line with two drivers fails} -body {
    drive {{xa {trk vss vss vdd vdd s1} sky130_fd_sc_hd__inv_6} {xb {trkb vss vss vdd vdd s1} sky130_fd_sc_hd__inv_6}} s1
} -returnCodes error -result {s1 has 2 drivers}

test clock-loop {standard cells in a loop fail} -body {
    drive {{xa {s1b vss vss vdd vdd s1} sky130_fd_sc_hd__inv_6} {xb {s1 vss vss vdd vdd s1b} sky130_fd_sc_hd__inv_6}} s1
} -returnCodes error -result {the standard cells form a loop through s1}

test clock-missing {a netlist that is not there fails} -body {
    instances tests/cases/absent.spice th
} -returnCodes error -result {cannot read tests/cases/absent.spice}

test clock-garbled {a line that is no instance fails} -body {
    set channel [open build/tests/clock_garbled.spice w]
    puts $channel ".subckt th trk s1 vss vdd\nR1 trk s1 1k\n.ends th"
    close $channel
    instances build/tests/clock_garbled.spice th
} -returnCodes error -result {build/tests/clock_garbled.spice: not an instance: R1 trk s1 1k}

test clock-no-cell {a netlist without the cell fails} -body {
    instances cells/th.spice th_other
} -returnCodes error -result {cells/th.spice has no subcircuit th_other}

# helpers that pick the least or nearest

test pick-first {the first label by x, whatever the order given} -body {
    list [sinter::pick {A {{50 10} {20 30}}} A] [sinter::pick {A {{20 30} {50 10}}} A]
} -result {{20 30} {20 30}}

test pick-nearest {the label nearest a height, whatever the order given} -body {
    list [sinter::pick {Y {{90 10} {90 40}}} Y 35] [sinter::pick {Y {{90 40} {90 10}}} Y 35]
} -result {{90 40} {90 40}}

test pick-missing {a pin without labels} -body {
    refused {sinter::pick {A {{20 30}}} Y}
} -result {sinter: the standard cell has no label for its pin Y}

# device shapes

test shape-grid {a device saved on the coarse grid is read in internal units, as one on the fine grid} -body {
    set spacing {}
    foreach length {0.15 0.5} {
        lassign [sinter::shape [sinter::device nfet_01v8 0.52 $length 1] strips] left right
        lappend spacing [expr {$right - $left}]
    }
    expr {[lindex $spacing 1] - [lindex $spacing 0] == [sinter::u 0.35]}
} -result 1

test fingerroom {the larger of the kit minimum and the bus room, in both cases} -body {
    list [sinter::fingerroom nfet_01v8 1] [sinter::fingerroom nfet_01v8 2]
} -result {0.42 0.72}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
