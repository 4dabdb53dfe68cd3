namespace eval sizer {
    variable full_scale_grid {0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7}
    variable low_supply 1.62
}

# the redesign's attempts, in the order they were made: name, remedy, design
proc sizer::attempts {} {
    set common [dict create n_dev nfet_01v8_lvt p_dev pfet_01v8_lvt fingers 8 dummy 1 \
        s1_n_l 0.15 s1_p_l 0.35 s2_n_l 0.25 s2_p_l 0.35 s2_n_body inner \
        clamp_dev nfet_01v8 clamp_w 0.42 clamp_l 0.15]
    return [list \
        attempt1 [dict merge $common [dict create s1_n_w 16.56 s1_p_w 82.56 s2_n_w 8.32 s2_p_w 20.64]] \
        attempt2 [dict merge $common [dict create s1_n_w 16.56 s1_p_w 82.56 s2_n_w 8.32 s2_p_w 16.48]] \
        attempt3 [dict merge $common [dict create s1_n_w 20.72 s1_p_w 103.2 s2_n_w 8.32 s2_p_w 12.32]] \
        attempt4 [dict merge $common [dict create s1_n_w 20.72 s1_p_w 103.2 s2_n_w 8.32 s2_p_w 24.64]] \
        attempt5 [dict merge $common [dict create s1_n_w 20.72 s1_p_w 103.2 s2_n_w 8.32 s2_p_w 12.32 s2_n_body vss]] \
        attempt6 [dict merge $common [dict create s1_n_w 31.04 s1_p_w 103.2 s2_n_w 12.48 s2_p_w 12.32 s2_n_body vss]] \
        attempt7 [dict merge $common [dict create s1_n_w 31.04 s1_p_w 103.2 s2_n_w 16.64 s2_p_w 12.32 s2_n_body vss]] \
        attempt8 [dict merge $common [dict create s1_n_w 31.04 s1_p_w 103.2 s2_n_w 12.48 s2_p_w 16.48 s2_n_body vss]]]
}

proc sizer::remedies {} {
    return {
        attempt1 "S2 NMOS in a deep n-well with its p-well on the inner node, S2 PMOS and dummy at half the width of the earlier switch (41.28 um), S1 kept"
        attempt2 "as attempt1 with the S2 PMOS and dummy at 0.4 of the earlier width, for the plate INL"
        attempt3 "as attempt1 with the S2 PMOS and dummy at 0.3 of the earlier width and S1 1.25 times as wide, for the plate INL and the tracking margin"
        attempt4 "as attempt3 with the S2 PMOS and dummy at 0.6 of the earlier width, towards the spread bound"
        attempt5 "as attempt3 with the S2 NMOS and its dummy in the substrate (body vss, no deep n-well), for the well step that the extracted attempt3 showed"
        attempt6 "as attempt5 with the S1 NMOS and the S2 NMOS 1.5 times as wide, for the tracking that the body effect costs"
        attempt7 "as attempt6 with the S2 NMOS twice as wide as in attempt5"
        attempt8 "as attempt6 with the S2 PMOS and dummy at 0.4 of the earlier width"
    }
}

# every rule of the sizing on one design, with its own full scale and range capacitor
proc sizer::measure_attempt {folder corners results conductance loads name design early hold edge frequency} {
    variable corner_order
    variable full_scale
    variable full_scale_grid
    variable low_supply

    # clamp: inner node within 0.1 V of vss with the input at the upper rail
    set clamp_conductance [at [dict get $conductance ff_hot] g_nstd15 0.0]
    for {set pass 0} {$pass < 8} {incr pass} {
        set table [run_hold $folder $corners ff_hot $design ${name}_clamp]
        set inner [lindex [dict get $table midrail] 0]
        if {$inner <= 0.1} {
            break
        }
        set leak_in [lindex [dict get $table iprobe] 0]
        set wider [snap_up [expr {$leak_in / ((0.1 - $inner / 10.0) * $clamp_conductance)}] 0.01]
        dict set design clamp_w [snap_up [expr {max($wider, [dict get $design clamp_w] * 1.25)}] 0.01]
    }

    # device capacitance on the plate while tracking at mid-rail
    set ops [dict create]
    set device_caps [dict create]
    foreach corner $corner_order {
        set op [run_op $folder $corners $corner $design 0.9 $name 1]
        dict set ops $corner $op
        dict set device_caps $corner [device_capacitance $op $design]
    }

    # full scale from the plate leakage at ff and 125 C, at both supplies
    set sweeps [dict create]
    foreach supply [list 1.8 $low_supply] {
        set table [run_hold $folder $corners ff_hot $design ${name}_[string map {. p} $supply] $supply 0.0 $supply]
        dict set sweeps $supply [list [lindex [dict values $table] 0] [dict get $table iearly]]
    }
    set array [dict get $results cap nom array]
    set others [expr {$array * [dict get $results wiring] + [dict get $results comparator] + [dict get $device_caps tt]}]
    set base [expr {[dict get $loads ff_hot] + [dict get $device_caps ff_hot]}]
    set plate [list apply [list {base array others scale} {
        expr {$base + [range_capacitance $scale 1.8 $array $others]}
    } ::sizer] $base $array $others]
    set grid {}
    foreach scale $full_scale_grid {
        if {$array * 1.8 / $scale - $array - $others >= 0} {
            lappend grid $scale
        }
    }
    set full_scale [pick_full_scale $sweeps $grid 1.8 $plate $early]
    set drift [full_scale_drift $sweeps $full_scale 1.8 $plate $early]
    set scales {}
    foreach scale $grid {
        set row [list $scale [range_capacitance $scale 1.8 $array $others]]
        dict for {supply sweep} $sweeps {
            lappend row [full_scale_drift [dict create $supply $sweep] $scale 1.8 $plate $early]
        }
        lappend scales $row
    }
    set range [range_capacitance $full_scale 1.8 $array $others]
    set lsb [lsb]
    set amplitude [amplitude -1.0]
    set tau_max [spread_tau_max $lsb $frequency $amplitude]
    set low [expr {0.9 - $full_scale / 2.0}]
    set high [expr {0.9 + $full_scale / 2.0}]
    set plate_loads [dict create]
    foreach corner $corner_order {
        dict set plate_loads $corner [expr {[dict get $loads $corner] + $range}]
    }

    # on-resistance spread over the input range
    set ron [run_ron $folder $corners $design $name]
    set capacitance [dict create]
    set tau [dict create]
    set well [dict create]
    foreach corner $corner_order {
        lassign [range_extremes [dict get $ron $corner inputs] [dict get $ron $corner ron] $low $high] greatest least
        dict set ron $corner max $greatest
        dict set ron $corner min $least
        set parts [capacitance_parts [dict get $ops $corner] $design]
        set total [expr {[dict get $plate_loads $corner] + [dict get $device_caps $corner]}]
        dict set capacitance $corner [dict merge $parts [dict create total $total devices [dict get $device_caps $corner]]]
        dict set tau $corner [expr {$total * ([lindex $greatest 1] - [lindex $least 1])}]
        dict set well $corner [well_step [well_junction [dict get $ops $corner] $design] $high $total]
    }

    # tracking and held samples
    set transient [run_track $folder $corners $design $plate_loads $name $corner_order $edge $amplitude $frequency $early]

    # droop with the input at both ends of the range, on the smallest plate
    set table [run_hold $folder $corners ff_hot $design $name 1.8 $low $high]
    set smallest [expr {[dict get $results cap low array] + $range}]
    set droop_low [droop [lindex [dict get $table ilow] 0] $hold $smallest]
    set droop_high [droop [lindex [dict get $table ihigh] 0] $hold $smallest]

    # plate linearity from the hold-state capacitance
    set sweeps_ac [run_plate $folder $corners $design $name]
    set inl [dict create]
    foreach corner $corner_order {
        set curve [dict get $sweeps_ac $corner]
        set caps {}
        foreach cap [dict get $curve cap] {
            lappend caps [expr {$cap + [dict get $plate_loads $corner]}]
        }
        dict set inl $corner [plate_inl [dict get $curve level] $caps 0.9 $full_scale]
    }

    # verdicts
    set checks [list [list "full scale" [expr {[lindex $drift 2] < 1.0}]]]
    foreach corner $corner_order {
        lappend checks [list "spread $corner" [expr {[dict get $tau $corner] < $tau_max}] bound]
        lappend checks [list "tracking SNDR $corner" [sndr_ok [dict get $transient $corner a_sndr]]]
        lappend checks [list "held SNDR $corner" [sndr_ok [dict get $transient $corner c_sndr] 53.0]]
        lappend checks [list "plate INL $corner" [expr {[dict get $inl $corner] <= 0.25}]]
        lappend checks [list "well step $corner" [well_ok [dict get $well $corner] $lsb]]
    }
    lappend checks [list "droop input low" [droop_ok $droop_low $lsb]]
    lappend checks [list "droop input high" [droop_ok $droop_high $lsb]]
    lappend checks [list "clamp" [expr {$inner <= 0.1}]]
    set met 1
    foreach check $checks {
        if {[lindex $check 2] ne "bound"} {
            set met [expr {$met && [lindex $check 1]}]
        }
    }
    return [dict create design $design full_scale $full_scale range $range loads $plate_loads ron $ron \
        capacitance $capacitance tau $tau well $well tau_max $tau_max transient $transient hold $table ops $ops \
        fullscale_sweeps $sweeps fullscale_drift $drift fullscale_table $scales droop_low $droop_low \
        droop_high $droop_high inl $inl inner $inner checks $checks met $met lsb $lsb plate $sweeps_ac]
}

# the attempt that meets every rule with the least plate INL at its worst corner
proc sizer::choose_attempt {outcomes} {
    set best {}
    set misses {}
    dict for {name outcome} $outcomes {
        if {![dict get $outcome met]} {
            set failed {}
            foreach check [dict get $outcome checks] {
                if {![lindex $check 1] && [lindex $check 2] ne "bound"} {
                    lappend failed [lindex $check 0]
                }
            }
            lappend misses "$name ([join $failed {, }])"
            continue
        }
        set worst [tcl::mathfunc::max {*}[dict values [dict get $outcome inl]]]
        if {$best eq {} || $worst < [lindex $best 1]} {
            set best [list $name $worst]
        }
    }
    if {$best eq {}} {
        error "no attempt meets every sizing rule: [join $misses {; }]"
    }
    return [lindex $best 0]
}
