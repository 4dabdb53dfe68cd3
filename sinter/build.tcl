# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc sinter/build.tcl
# Magic in batch carries on after an error, so every step is caught and the script exits 1.

proc build_cells {} {
    source [file join [file dirname [file normalize [info script]]] .. sinter.tcl]
    drc off

    set ports {a b clk clkb vdd vss}
    set gate [sinter::tgate -dummy half -w 1]
    set tops [list [sinter::expose $gate ex_tgate $ports]]
    lappend tops [sinter::expose [sinter::ring -type p -around $gate] ex_ring $ports]
    lappend tops [sinter::expose [sinter::tgate -dummy none -w 1] ex_tgate_nodummy $ports]

    # parameter corners, each judged by signoff as a cell of its own
    foreach {name call} {
        tgate_narrow_long_svt {sinter::tgate -dummy none -w 0.52 -dev svt -fingers 1 -l 0.5}
        tgate_narrow_long_lvt {sinter::tgate -dummy none -w 0.52 -dev lvt -fingers 1 -l 1}
        tgate_lvt_three_fingers {sinter::tgate -dummy half -w 10.32 -dev lvt -fingers 3 -l 0.5}
        tgate_smallest {sinter::tgate -dummy none -w 0.42 -pw 0.42}
        tgate_widest {sinter::tgate -dummy half -w 104 -pw 104 -fingers 8}
        tgate_long {sinter::tgate -dummy half -w 1.68 -pw 1.68 -l 29 -pl 29 -dev lvt -fingers 2}
    } {
        set corner($name) [{*}$call]
        lappend tops [sinter::expose $corner($name) $name $ports]
    }
    # the NMOS row in a deep n-well, its p-well on a, so the cell has no vss
    foreach {name call} {
        tgate_deep_nwell {sinter::tgate -dummy half -w 8.32 -l 0.25 -pw 12.32 -pl 0.35 -dev lvt -fingers 8 -nbody a}
        tgate_deep_nwell_single {sinter::tgate -dummy none -w 0.42 -pw 0.42 -fingers 1 -nbody a}
    } {
        lappend tops [sinter::expose [{*}$call] $name {a b clk clkb vdd}]
    }
    foreach {name type around} {
        ring_p_smallest p tgate_smallest
        ring_p_long p tgate_long
        ring_n_smallest n tgate_smallest
        ring_n_widest n tgate_widest
    } {
        lappend tops [sinter::expose [sinter::ring -type $type -around $corner($around)] $name $ports]
    }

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
