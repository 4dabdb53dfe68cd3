# Magic opens a command-line argument that does not end in .tcl as a cell, so this file is fed on stdin,
# from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc < tests/rings.test

# tcltest reads ::argv, which holds Magic's own options here
set ::argv {}
package require tcltest
namespace import ::tcltest::test

# Deletes every cell of the session, parents first, so that the next case can reuse the names.
proc forget {} {
    load "(UNNAMED)"
    set cells [lmap cell [cellname list allcells] {expr {$cell eq "(UNNAMED)" ? [continue] : $cell}}]
    while {[llength $cells]} {
        set left {}
        foreach cell $cells {
            if {[llength [lmap parent [cellname list parents $cell] {expr {$parent in $cells ? $parent : [continue]}}]]} {
                lappend left $cell
            } else {
                cellname delete $cell -noprompt
            }
        }
        if {[llength $left] == [llength $cells]} {
            error "could not delete the cells $left"
        }
        set cells $left
    }
}

# each case script draws its cells into a folder of its own
if {[catch {
    if {![file exists checks/rings.tcl]} {
        error "run from the project root, where checks/rings.tcl is"
    }
    source tests/cases/rings/draw.tcl
    file delete -force build/tests/rings
    foreach script [lsort [glob tests/cases/rings/*.tcl]] {
        set case [file rootname [file tail $script]]
        if {$case eq "draw"} {
            continue
        }
        set draw::folder [file join build/tests/rings $case]
        file mkdir $draw::folder
        if {[catch {source $script} problem]} {
            error "the case $case does not draw: $problem"
        }
        forget
    }
} problem]} {
    puts "rings.test cannot start: $problem"
    puts "0 passed, 1 failed"
    exit 1
}

# The query run in a Magic of its own: its exit status, then its lines from its first one.
proc query {args} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status 0
    if {[catch {exec magic -dnull -noconsole -rcfile $rc checks/rings.tcl {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return "did not run: $output"
        }
        set status [lindex $code 2]
        # exec adds its own line to the output of a child that exits with a status
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set lines [split [string trimright $output] \n]
    set first [lsearch -regexp $lines {^(rings: |FAIL rings: )}]
    if {$first < 0} {
        return "exit $status, no line of the query:\n$output"
    }
    return [join [concat [list "exit $status"] [lrange $lines $first end]] \n]
}

proc case {name args} {
    return [query -mag build/tests/rings/$name {*}$args]
}

# closed rings

test closed {an NMOS pair in a p ring and a PMOS mirror in an n ring, both closed} -body {
    case pair_closed pair_n_case_d1 mirror_p_case_d1
} -result {exit 0
rings: 2 cells from build/tests/rings/pair_closed
pair_n_case_d1: pair_n_case_d1 at (0.000, 0.000): p ring closed, dummies at both ends (1 each)
mirror_p_case_d1: mirror_p_case_d1 at (0.000, 0.000): n ring closed, dummies at both ends (1 each)
rings: 0 failures
2 passed, 0 failed}

test closed-scales {the closed case mixes files in lambda and in half lambda} -body {
    lmap file {dev_n_case pair_n_case_d1} {
        set channel [open build/tests/rings/pair_closed/$file.mag]
        set text [read $channel]
        close $channel
        regexp -line {^magscale 1 2$} $text
    }
} -result {0 1}

# cut rings

test cut-minimum {a p ring cut by one internal unit, 0.005 um} -body {
    case cut_minimum pair_n_case_d1
} -result {exit 1
rings: 1 cell from build/tests/rings/cut_minimum
FAIL pair_n_case_d1: pair_n_case_d1 at (0.000, 0.000): p ring open at (4.500, 0.595) to (4.505, 0.715), where the outside reaches dummy_left_1
rings: 1 failure
0 passed, 1 failed}

test cut-large {a p ring cut over 2 um} -body {
    case cut_large pair_n_case_d1
} -result {exit 1
rings: 1 cell from build/tests/rings/cut_large
FAIL pair_n_case_d1: pair_n_case_d1 at (0.000, 0.000): p ring open at (7.425, 1.000) to (7.835, 3.000), where the outside reaches dummy_left_1
rings: 1 failure
0 passed, 1 failed}

test well-cut {an n ring whose taps are whole but whose n-well has a gap of one internal unit} -body {
    case well_cut mirror_p_case_d1
} -result {exit 1
rings: 1 cell from build/tests/rings/well_cut
FAIL mirror_p_case_d1: mirror_p_case_d1 at (0.000, 0.000): n ring open at (3.500, 3.295) to (3.505, 3.415), where the outside reaches dummy_left_1
rings: 1 failure
0 passed, 1 failed}

test wrong-type {a p ring around a PMOS pair and an n ring around an NMOS pair} -body {
    case wrong_type pair_p_case_d1 pair_n_case_d1
} -result {exit 1
rings: 2 cells from build/tests/rings/wrong_type
FAIL pair_p_case_d1: pair_p_case_d1 at (0.000, 0.000): the devices sit in a p ring, not in an n ring
FAIL pair_n_case_d1: pair_n_case_d1 at (0.000, 0.000): the devices sit in an n ring, not in a p ring
rings: 2 failures
0 passed, 2 failed}

test device-edge {a dummy up to the ring's outer edge passes, one internal unit past it fails} -body {
    case device_outside pair_n_edge_d1 pair_n_past_d1
} -result {exit 1
rings: 2 cells from build/tests/rings/device_outside
pair_n_edge_d1: pair_n_edge_d1 at (0.000, 0.000): p ring closed, dummies at both ends (1 each)
FAIL pair_n_past_d1: pair_n_past_d1 at (0.000, 0.000): p ring does not enclose dummy_right_1
rings: 1 failure
1 passed, 1 failed}

# dummies of a row

test dummy-left {a pair without its left dummy} -body {
    case dummies pair_n_left_d1
} -result {exit 1
rings: 1 cell from build/tests/rings/dummies
FAIL pair_n_left_d1: pair_n_left_d1 at (0.000, 0.000): no dummy at the left end of the row
rings: 1 failure
0 passed, 1 failed}

test dummy-right {a pair without its right dummy} -body {
    case dummies pair_n_right_d1
} -result {exit 1
rings: 1 cell from build/tests/rings/dummies
FAIL pair_n_right_d1: pair_n_right_d1 at (0.000, 0.000): no dummy at the right end of the row
rings: 1 failure
0 passed, 1 failed}

test dummy-count {two dummies at each end as the name says, and one short at the right} -body {
    case dummies pair_n_full_d2 pair_n_short_d2
} -result {exit 1
rings: 2 cells from build/tests/rings/dummies
pair_n_full_d2: pair_n_full_d2 at (0.000, 0.000): p ring closed, dummies at both ends (2 each)
FAIL pair_n_short_d2: pair_n_short_d2 at (0.000, 0.000): 1 dummy at the right end, 2 expected from the name
rings: 1 failure
1 passed, 1 failed}

# capacitor arrays

test array-closed {arrays with one and two full dummy rings in a closed p ring} -body {
    case array_closed caparray_case_d1 caparray_case_d2
} -result {exit 0
rings: 2 cells from build/tests/rings/array_closed
caparray_case_d1: caparray_case_d1 at (0.000, 0.000): p ring closed, 4 x 5 grid at 2.500 x 2.500 um, dummy ring 1 deep (6 units, 14 dummies)
caparray_case_d2: caparray_case_d2 at (0.000, 0.000): p ring closed, 6 x 6 grid at 2.500 x 2.500 um, dummy ring 2 deep (4 units, 32 dummies)
rings: 0 failures
2 passed, 0 failed}

test array-side {an active unit in place of a dummy on a side of the ring} -body {
    case array_dummies caparray_side_d1
} -result {exit 1
rings: 1 cell from build/tests/rings/array_dummies
FAIL caparray_side_d1: caparray_side_d1 at (0.000, 0.000): the active unit unit_0_2 at row 0, column 2 lies in dummy ring 1 of 1
rings: 1 failure
0 passed, 1 failed}

test array-corner {the dummy at a corner missing} -body {
    case array_dummies caparray_corner_d1
} -result {exit 1
rings: 1 cell from build/tests/rings/array_dummies
FAIL caparray_corner_d1: caparray_corner_d1 at (0.000, 0.000): the grid position at row 3, column 4 (ring 1) is empty
rings: 1 failure
0 passed, 1 failed}

test array-inner {an active unit in the second of two dummy rings} -body {
    case array_dummies caparray_inner_d2
} -result {exit 1
rings: 1 cell from build/tests/rings/array_dummies
FAIL caparray_inner_d2: caparray_inner_d2 at (0.000, 0.000): the active unit unit_1_3 at row 1, column 3 lies in dummy ring 2 of 2
rings: 1 failure
0 passed, 1 failed}

test array-grid {a unit one internal unit right, one a unit down, an empty column, a unit left in a row of ten} -body {
    case array_grid caparray_right_d1 caparray_down_d1 caparray_column_d1 caparray_wide_d1
} -result {exit 1
rings: 4 cells from build/tests/rings/array_grid
FAIL caparray_right_d1: caparray_right_d1 at (0.000, 0.000): units off the grid: their centres along x lie at 2.505, 5.005, 7.505, 7.510, 10.005, 12.505 um, not evenly spaced
FAIL caparray_down_d1: caparray_down_d1 at (0.000, 0.000): units off the grid: their centres along y lie at 2.505, 5.000, 5.005, 7.505, 10.005 um, not evenly spaced
FAIL caparray_column_d1: caparray_column_d1 at (0.000, 0.000): units off the grid: their centres along x lie at 2.505, 5.005, 10.005, 12.505 um, not evenly spaced
FAIL caparray_wide_d1: caparray_wide_d1 at (0.000, 0.000): units off the grid: their centres along x lie at 11 positions from 2.505 to 25.005 um, not evenly spaced
rings: 4 failures
0 passed, 4 failed}

test array-ring-cut {an array whose p ring is cut by one internal unit} -body {
    case array_ring_cut caparray_case_d1
} -result {exit 1
rings: 1 cell from build/tests/rings/array_ring_cut
FAIL caparray_case_d1: caparray_case_d1 at (0.000, 0.000): p ring open at (0.595, 5.000) to (0.715, 5.005), where the outside reaches dummy_0_0
rings: 1 failure
0 passed, 1 failed}

# hierarchy

test block {pairs placed straight, turned and upside down in a block, with a kit cell} -body {
    case block block_case
} -result {exit 1
rings: 1 cell from build/tests/rings/block
FAIL block_case: pair_n_cut_d1 instance flipped at (5.000, 30.000): p ring open at (9.500, 29.285) to (9.505, 29.405), where the outside reaches dummy_left_1
block_case: pair_n_case_d1 instance straight at (5.000, 10.000): p ring closed, dummies at both ends (1 each)
block_case: pair_n_case_d1 instance turned at (25.000, 10.000): p ring closed, dummies at both ends (1 each)
rings: 1 failure
2 passed, 1 failed}

test nothing {a block with no pair, mirror or array says so and passes} -body {
    case nothing plain_case
} -result {exit 0
rings: 1 cell from build/tests/rings/nothing
plain_case: nothing to check (no pair, mirror or capacitor array)
rings: 0 failures
1 passed, 0 failed}

# inputs that must fail

test missing {a pair whose device cell has no file, and a cell with no file} -body {
    case missing pair_n_case_d1 pair_n_absent
} -result {exit 1
rings: 2 cells from build/tests/rings/missing
FAIL pair_n_case_d1: pair_n_case_d1 at (0.000, 0.000): no file build/tests/rings/missing/dev_n_case.mag
FAIL pair_n_absent: no file build/tests/rings/missing/pair_n_absent.mag
rings: 2 failures
0 passed, 2 failed}

test garbled {a rectangle that is no number, a device file cut short, an arrayed instance, a technology of another name, text after the end} -body {
    case garbled pair_n_case_d1 pair_n_short_d1 pair_n_arrayed_d1 pair_n_nokit_d1 pair_n_after_d1
} -result {exit 1
rings: 5 cells from build/tests/rings/garbled
FAIL pair_n_case_d1: build/tests/rings/garbled/pair_n_case_d1.mag line 6: cannot read 'rect 119 119 x 201'
FAIL pair_n_short_d1: pair_n_short_d1 at (0.000, 0.000): build/tests/rings/garbled/dev_n_short.mag: the file ends before << end >>
FAIL pair_n_arrayed_d1: build/tests/rings/garbled/pair_n_arrayed_d1.mag line 30: an arrayed instance, which the ring query does not read
FAIL pair_n_nokit_d1: build/tests/rings/garbled/pair_n_nokit_d1.mag line 2: drawn in the technology nokit, not sky130A
FAIL pair_n_after_d1: build/tests/rings/garbled/pair_n_after_d1.mag line 54: text after << end >>
rings: 5 failures
0 passed, 5 failed}

test odd-rows {devices of two cells, a device off the row, dummies alone, a PMOS cell of n diffusion, no ring} -body {
    case odd_rows pair_n_mixed_d1 pair_n_offrow_d1 pair_n_dummies_d1 pair_p_wrong_d1 pair_n_bare_d1
} -result {exit 1
rings: 5 cells from build/tests/rings/odd_rows
FAIL pair_n_mixed_d1: pair_n_mixed_d1 at (0.000, 0.000): devices of more than one cell: dev_n_case, dev_n_other
FAIL pair_n_offrow_d1: pair_n_offrow_d1 at (0.000, 0.000): a2 is off the row of a1
FAIL pair_n_dummies_d1: pair_n_dummies_d1 at (0.000, 0.000): no active device
FAIL pair_p_wrong_d1: pair_p_wrong_d1 at (0.000, 0.000): the PMOS device cell dev_p_wrong holds n-type diffusion
FAIL pair_p_wrong_d1: pair_p_wrong_d1 at (0.000, 0.000): the device cell dev_p_wrong holds no diffusion
FAIL pair_n_bare_d1: pair_n_bare_d1 at (0.000, 0.000): no p tap
rings: 6 failures
0 passed, 6 failed}

test odd-arrays {units of another name, two units with swapped names, a unit cell without mimcap} -body {
    case odd_arrays caparray_named_d1 caparray_swapped_d1 caparray_plate_d1
} -result {exit 1
rings: 3 cells from build/tests/rings/odd_arrays
FAIL caparray_named_d1: caparray_named_d1 at (0.000, 0.000): the unit cap_3_0 is named neither unit_R_C nor dummy_R_C
FAIL caparray_named_d1: caparray_named_d1 at (0.000, 0.000): the unit cap_3_1 is named neither unit_R_C nor dummy_R_C
FAIL caparray_named_d1: caparray_named_d1 at (0.000, 0.000): the unit cap_3_2 is named neither unit_R_C nor dummy_R_C
FAIL caparray_swapped_d1: caparray_swapped_d1 at (0.000, 0.000): the rows in the unit names do not follow the grid
FAIL caparray_swapped_d1: caparray_swapped_d1 at (0.000, 0.000): the columns in the unit names do not follow the grid
FAIL caparray_plate_d1: caparray_plate_d1 at (0.000, 0.000): the unit cell capunit_plate holds no mimcap
rings: 6 failures
0 passed, 6 failed}

test unreadable {a folder in place of the cell's file} -body {
    case unreadable pair_n_case_d1
} -result {exit 1
rings: 1 cell from build/tests/rings/unreadable
FAIL pair_n_case_d1: cannot read build/tests/rings/unreadable/pair_n_case_d1.mag
rings: 1 failure
0 passed, 1 failed}

test no-cell {no cell named} -body {
    case pair_closed
} -result {exit 1
FAIL rings: no cell given
0 passed, 1 failed}

test no-folder {a folder that does not exist} -body {
    query -mag build/tests/rings/absent pair_n_case_d1
} -result {exit 1
FAIL rings: no folder build/tests/rings/absent
0 passed, 1 failed}

test folder-missing {-mag without its folder} -body {
    query pair_n_case_d1 -mag
} -result {exit 1
FAIL rings: -mag needs a folder
0 passed, 1 failed}

test option-unknown {an unknown option} -body {
    query -cells pair_n_case_d1
} -result {exit 1
FAIL rings: unknown option '-cells'; accepted options: -mag
0 passed, 1 failed}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
