# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc sinter/build.tcl
# Magic in batch carries on after an error, so every step is caught and the script exits 1.

proc build_cells {} {
    source [file join [file dirname [file normalize [info script]]] .. sinter.tcl]
    drc off

    set gate [sinter::tgate -dummy half -w 1]
    set tops [list [sinter::expose $gate ex_tgate {a b clk clkb vdd vss}]]
    lappend tops [sinter::expose [sinter::ring -type p -around $gate] ex_ring {a b clk clkb vdd vss}]
    lappend tops [sinter::block th] [sinter::block th_nodummy]

    file mkdir build/mag build/gds
    foreach cell [cellname list allcells] {
        # the kit's cells stay where they are read from
        if {$cell eq "(UNNAMED)" || [string match sky130_* $cell]} {
            continue
        }
        cellname filepath $cell build/mag
        load $cell
        save
    }
    foreach cell $tops {
        load $cell
        select top cell
        expand
        gds write build/gds/$cell.gds
    }
    puts "sinter build: [join $tops {, }]"
}

if {[catch {set spent [time build_cells]} problem]} {
    puts stderr "sinter build failed: $problem\n$::errorInfo"
    exit 1
}
puts "sinter build: [format %.1f [expr {[lindex $spent 0] / 1e6}]] s"
exit 0
