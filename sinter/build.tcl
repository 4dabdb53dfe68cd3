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

    lappend tops [sinter::expose [sinter::pair -dev nfet_01v8 -w 2 -l 0.5 -fingers 4 -pattern ABBA -dummies 1 -ring p] \
        ex_pair {da db ga gb sa sb vss}]
    lappend tops [sinter::expose [sinter::mirror -dev pfet_01v8 -ratio 1:4 -l 1 -ring n] ex_mirror {in out vdd}]
    foreach {name body call} {
        pair_fewest vdd {sinter::pair -dev pfet_01v8 -w 1 -fingers 1 -pattern ABAB}
        pair_most_fingers vss {sinter::pair -dev nfet_01v8_lvt -w 1 -fingers 32}
        pair_smallest vss {sinter::pair -dev nfet_01v8 -w 0.42 -l 0.15 -fingers 2}
        pair_p_smallest vdd {sinter::pair -dev pfet_01v8 -w 0.42 -l 0.15 -fingers 4 -ring n}
        pair_widest_n vss {sinter::pair -dev nfet_01v8 -w 24 -fingers 16 -ring p}
        pair_widest_p vdd {sinter::pair -dev pfet_01v8_lvt -w 24 -l 0.35 -fingers 16}
        pair_long vdd {sinter::pair -dev pfet_01v8 -w 1 -l 29 -fingers 2 -pattern ABAB}
        pair_abab_dummies vss {sinter::pair -dev nfet_01v8 -w 2 -l 0.5 -fingers 3 -pattern ABAB -dummies 4}
    } {
        lappend tops [sinter::expose [{*}$call] $name [list da db ga gb sa sb $body]]
    }
    foreach {name rail call} {
        mirror_n_smallest vss {sinter::mirror -dev nfet_01v8 -ratio 1:1 -w 0.42 -l 0.15 -ring p}
        mirror_p_smallest vdd {sinter::mirror -dev pfet_01v8 -ratio 1:1 -w 0.42 -l 0.15}
        mirror_large_ratio vss {sinter::mirror -dev nfet_01v8_lvt -ratio 1:32 -w 1}
        mirror_three_to_four vdd {sinter::mirror -dev pfet_01v8_lvt -ratio 3:4 -l 0.35}
        mirror_most_fingers vss {sinter::mirror -dev nfet_01v8 -ratio 32:32 -w 0.5}
        mirror_widest vdd {sinter::mirror -dev pfet_01v8 -ratio 1:2 -w 24 -ring n}
        mirror_long vss {sinter::mirror -dev nfet_01v8 -ratio 2:1 -w 1 -l 29 -dummies 4}
    } {
        lappend tops [sinter::expose [{*}$call] $name [list in out $rail]]
    }

    lappend tops [sinter::expose [sinter::caparray -dev cap_mim_m3_1 -bits 8 -pattern centroid -dummies 1 -shield m2] \
        ex_caparray [concat top [sinter::capports 8] vss]]
    foreach {name bits call} {
        caparray_small 4 {sinter::caparray -dev cap_mim_m3_1 -bits 4}
        caparray_fewest 3 {sinter::caparray -dev cap_mim_m3_1 -bits 3 -dummies 2}
        caparray_most 10 {sinter::caparray -dev cap_mim_m3_1 -bits 10}
        caparray_linear 4 {sinter::caparray -dev sky130_fd_pr__cap_mim_m3_1 -bits 4 -pattern linear}
        caparray_bare 4 {sinter::caparray -dev cap_mim_m3_1 -bits 4 -dummies 0 -shield none}
        caparray_range 4 {sinter::caparray -dev cap_mim_m3_1 -bits 4 -range 20}
        caparray_noshield 5 {sinter::caparray -dev cap_mim_m3_1 -bits 5 -dummies 2 -shield none -range 24}
    } {
        lappend tops [sinter::expose [{*}$call] $name [concat top [sinter::capports $bits] vss]]
    }

    lappend tops [sinter::block th] [sinter::block th_nodummy] [sinter::block comparator] [sinter::block cdac]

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
