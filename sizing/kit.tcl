namespace eval sizer {}

proc sizer::read_text {path} {
    if {![file exists $path]} {
        error "kit file missing: $path"
    }
    if {[catch {open $path r} channel]} {
        error "kit file unreadable: $path ($channel)"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc sizer::number_pattern {} {
    return {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc sizer::kit_folder {pdk kit} {
    if {![regexp {^[A-Za-z0-9_.-]+$} $kit] || ![file isdirectory [file join $pdk $kit]]} {
        error "unknown kit $kit: no folder [file join $pdk $kit]"
    }
    return [file join $pdk $kit]
}

# section of combined/sky130.lib.spice
proc sizer::lib_section {path name} {
    set inside 0
    set body {}
    foreach line [split [read_text $path] \n] {
        if {$inside} {
            if {[regexp {^\.endl} $line]} {
                return [join $body \n]
            }
            lappend body $line
        } elseif {[regexp {^\.lib\s+(\S+)\s*$} $line -> found] && $found eq $name} {
            set inside 1
        }
    }
    error "no section $name in $path"
}

# lines of a magic tech file section, comments dropped
proc sizer::tech_section {text name} {
    set inside 0
    set body {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$inside} {
            if {$line eq "end"} {
                return $body
            }
            if {![string match #* $line]} {
                lappend body $line
            }
        } elseif {$line eq $name} {
            set inside 1
        }
    }
    return {}
}

proc sizer::corner_factor {section path} {
    set number [number_pattern]
    if {![regexp "(?m)^\\.param\\s+corner_factor\\s*=\\s*($number)\\s*\$" $section -> value]} {
        error "no corner_factor parameter in the section read from $path"
    }
    return $value
}

# one corner's model header, passive corner swapped in
proc sizer::corner_header {combined process passive} {
    set path [file join $combined sky130.lib.spice]
    set section [lib_section $path $process]
    if {$passive ne "nom"} {
        foreach needed {parameters_res_nom parameters_cap_nom res_typical__cap_typical} {
            if {[string first $needed $section] < 0} {
                error "section $process of $path names no $needed to replace"
            }
        }
        set section [string map [list \
            parameters_res_nom parameters_res_$passive \
            parameters_cap_nom parameters_cap_$passive \
            res_typical__cap_typical res_${passive}__cap_$passive] $section]
    }
    set lines {}
    set included 0
    foreach line [split $section \n] {
        set line [string trim $line]
        if {[regexp {^\.param\s} $line]} {
            lappend lines $line
        } elseif {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> file]} {
            # the legacy discrete models (RF, vpp, SONOS, SRAM) are left out, none is used here
            if {[string match continuous/* $file]} {
                set full [file join $combined $file]
                if {![file readable $full]} {
                    error "kit file missing: $full (named in $path)"
                }
                lappend lines ".include \"$full\""
                incr included
            }
        }
    }
    if {$included < 3} {
        error "section $process of $path includes no continuous models"
    }
    return [join $lines \n]
}

proc sizer::cap_parameter {path name corner_factor} {
    set number [number_pattern]
    set text [read_text $path]
    set pattern "(?m)^\\.param\\s+$name\\s*=\\s*\\{\\s*($number)\\s*\\+\\s*corner_factor\\s*\\*\\s*($number)\\s*\\}"
    if {![regexp $pattern $text -> base shift]} {
        error "cannot parse $name in $path"
    }
    return [expr {$base + $corner_factor * $shift}]
}

proc sizer::mim_mismatch {path} {
    set number [number_pattern]
    set text [read_text $path]
    if {![regexp "(?m)^\\+?\\s*sw_mm_cmim\\s*=\\s*($number)" $text -> value]} {
        error "cannot parse sw_mm_cmim in $path"
    }
    return $value
}

# the MIM model must be C = ca*wc*lc, wc = w + dw*k, sigma = mm/sqrt(wc*lc)
proc sizer::mim_formula {path} {
    set number [number_pattern]
    set text [read_text $path]
    set end -1
    if {[regexp -indices {\.subckt\s+sky130_fd_pr__cap_mim_m3_1\s} $text start]} {
        set end [string first .ends $text [lindex $start 0]]
    }
    if {$end < 0} {
        error "no sky130_fd_pr__cap_mim_m3_1 in $path"
    }
    set body [string range $text [lindex $start 0] $end]
    set compact [string map {" " "" "\t" "" "\n+" ""} $body]
    set found [regexp "wc=\\{w\\+sw_cap_mim_dw\\*($number)\\}" $compact -> scale]
    set found [expr {$found && [regexp "lc=\\{l\\+sw_cap_mim_dw\\*$number\\}" $compact]}]
    set found [expr {$found && [string first "carea=\{sw_cap_mim_ca*wc*lc*(1+" $compact] >= 0}]
    set found [expr {$found && [string first "sw_mm_cmim/sqrt(wc*lc*mult)" $compact] >= 0}]
    if {!$found} {
        error "cannot parse the MIM capacitance formula in $path"
    }
    return $scale
}

# threshold mismatch: sigma = mm * geometry(w, l) / sqrt(w l) for one device
proc sizer::vth_mismatch {path model} {
    set number [number_pattern]
    set text [read_text $path]
    if {![regexp "(?m)^\\+?\\s*sw_mm_vth0_sky130_fd_pr__${model}\\s*=\\s*($number)" $text -> value]} {
        error "cannot parse sw_mm_vth0_sky130_fd_pr__$model in $path"
    }
    return $value
}

# the model scales its threshold mismatch by (a/l + b)(c/w + d)(e/(w l) + f); returns {a b c d e f}
proc sizer::vth_geometry {path model} {
    set number [number_pattern]
    set text [read_text $path]
    if {![regexp -indices "\\.subckt\\s+sky130_fd_pr__${model}\\s" $text start]} {
        error "no sky130_fd_pr__$model in $path"
    }
    set end [string first .ends $text [lindex $start 0]]
    set compact [string map {" " "" "\t" "" "\n+" ""} [string range $text [lindex $start 0] $end]]
    set pattern "delvto=\\{swx_vth\\*\\(($number)\\*($number)/l\\+($number)\\)\\*\\(($number)\\*($number)/w\\+($number)\\)\\*\\(($number)\\*($number)/\\(w\\*l\\)\\+($number)\\)\\}"
    if {[regexp $pattern $compact -> a1 a2 b c1 c2 d e1 e2 f]} {
        return [list [expr {$a1 * $a2}] $b [expr {$c1 * $c2}] $d [expr {$e1 * $e2}] $f]
    }
    # the PMOS adds its mismatch after the scaled corner shift, so the geometry leaves it alone
    if {[string first "+sw_mm_vth0_sky130_fd_pr__$model*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)\}" $compact] >= 0} {
        return {0 1 0 1 0 1}
    }
    error "cannot parse the threshold shift of sky130_fd_pr__$model in $path"
}

proc sizer::tech_rules {path} {
    set text [read_text $path]
    set cif_nm {}
    foreach line [tech_section $text cifoutput] {
        if {[regexp {^scalefactor\s+([0-9]+)\s+nanometers} $line -> cif_nm]} {
            break
        }
    }
    set drc_scale {}
    set width {}
    set space {}
    foreach line [tech_section $text drc] {
        if {$drc_scale eq {}} {
            regexp {^scalefactor\s+([0-9]+)$} $line -> drc_scale
        }
        regexp {^width\s+\*mimcap\s+([0-9]+)\s+"[^"]*\(capm\.1\)"} $line -> width
        regexp {^spacing\s+\*mimcap\s+\*mimcap\s+([0-9]+)\s+\S+\s+"[^"]*\(capm\.2a\)"} $line -> space
    }
    foreach {value what} [list $cif_nm "the cifoutput scalefactor" $drc_scale "the drc scalefactor" \
            $width "rule capm.1" $space "rule capm.2a"] {
        if {$value eq {}} {
            error "cannot parse $what in $path"
        }
    }
    set per_unit [expr {double($cif_nm) / $drc_scale / 1000.0}]
    return [dict create capm_width [expr {$width * $per_unit}] capm_space [expr {$space * $per_unit}]]
}

# every figure read from the kit, before any simulation
proc sizer::read_kit {pdk kit} {
    set root [kit_folder $pdk $kit]
    set combined [file join $root libs.tech combined]
    set continuous [file join $combined continuous]
    set lib [file join $combined sky130.lib.spice]
    set factor [corner_factor [lib_section $lib tt] $lib]
    set kitinfo [dict create root $root combined $combined]

    dict set kitinfo dw_scale [mim_formula [file join $continuous models_capacitors.spice]]
    dict set kitinfo mm_cmim [mim_mismatch [file join $continuous models_global.spice]]
    foreach type {nfet pfet} {
        dict set kitinfo mm_vth_$type [vth_mismatch [file join $continuous models_global.spice] ${type}_01v8]
        dict set kitinfo vth_geometry_$type [vth_geometry [file join $continuous models_fet.spice] ${type}_01v8]
    }
    foreach passive {nom high low} {
        set path [file join $continuous parameters_cap_$passive.spice]
        dict set kitinfo ca_$passive [cap_parameter $path sw_cap_mim_ca $factor]
        dict set kitinfo dw_$passive [cap_parameter $path sw_cap_mim_dw $factor]
    }
    set kitinfo [dict merge $kitinfo [tech_rules [file join $root libs.tech magic $kit.tech]]]

    foreach {process passive} {tt nom ss high ff low} {
        dict set kitinfo header_${process}_$passive [corner_header $combined $process $passive]
    }
    set cells [file join $root libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file readable $cells]} {
        error "kit file missing: $cells"
    }
    dict set kitinfo cells $cells
    return $kitinfo
}
