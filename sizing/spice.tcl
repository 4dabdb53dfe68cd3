namespace eval sizer {
    variable here [file dirname [file normalize [info script]]]
    variable parallel 3
}

proc sizer::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc sizer::template {name substitutions} {
    variable here
    set text [read_text [file join $here $name]]
    set text [string map $substitutions $text]
    if {[regexp {@[A-Z_]+@} $text left]} {
        error "template $name: $left was not filled"
    }
    return $text
}

proc sizer::prepare_folder {folder kitinfo corners} {
    file mkdir $folder
    foreach pattern {*.sp *.log *.txt *.spice results.dict} {
        foreach path [glob -nocomplain -directory $folder $pattern] {
            file delete $path
        }
    }
    write_file [file join $folder .spiceinit] \
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    dict for {name corner} $corners {
        lassign $corner process passive
        write_file [file join $folder corner_$name.spice] \
            "[dict get $kitinfo header_${process}_$passive]\n"
    }
}

proc sizer::corner_substitutions {folder name corners} {
    lassign [dict get $corners $name] process passive celsius
    return [list @HEADER@ [file join $folder corner_$name.spice] @TEMP@ $celsius]
}

# lines that make a log worthless
proc sizer::log_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b(?!\s*=)|^\s*error:} $line]
                || [regexp {simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|Unable to open|Undefined parameter|Too (few|many) parameters|measure .* failed|could not find|unknown subckt|unknown model} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# runs decks in folder, at most `parallel` at once, and returns their logs
proc sizer::run_decks {folder decks} {
    variable parallel
    set logs [dict create]
    set here [pwd]
    set pending $decks
    while {[llength $pending] > 0} {
        set batch [lrange $pending 0 [expr {$parallel - 1}]]
        set pending [lrange $pending $parallel end]
        cd $folder
        set channels {}
        foreach deck $batch {
            if {[catch {open "|ngspice -b $deck 2>@1" r} channel]} {
                cd $here
                error "ngspice could not start on $deck: $channel"
            }
            lappend channels $deck $channel
        }
        cd $here
        foreach {deck channel} $channels {
            set text [read $channel]
            set failed [catch {close $channel} message]
            write_file [file join $folder [file rootname $deck].log] $text
            set errors [log_errors $text]
            if {$failed || [llength $errors] > 0} {
                set shown [lrange [concat $errors [list $message]] 0 2]
                error "ngspice failed on [file join $folder $deck]: [join $shown {; }]"
            }
            dict set logs $deck $text
        }
    }
    return $logs
}

# wrdata table written with wr_singlescale and wr_vecnames
proc sizer::read_table {path} {
    if {![file exists $path]} {
        error "simulation output missing: $path"
    }
    set lines [split [string trim [read_text $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $lines] < 2 || [llength $names] < 2} {
        error "simulation output empty: $path"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "simulation output garbled in $path: a column name repeats"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "simulation output garbled in $path: $line"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "simulation output garbled in $path: $value"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

# "name = number" lines of a log
proc sizer::read_values {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {[string is double -strict $value]} {
                dict set values [string tolower $name] $value
            }
        }
    }
    return $values
}

proc sizer::value {values name where} {
    if {![dict exists $values $name]} {
        error "no value $name in $where"
    }
    return [dict get $values $name]
}

# showmod blocks, each after a line "model_begin NAME"
proc sizer::read_models {text} {
    set models [dict create]
    set current {}
    foreach line [split $text \n] {
        if {[regexp {^model_begin\s+(\S+)} $line -> current]} {
            dict set models $current [dict create]
        } elseif {$current ne {} && [regexp {^\s+([a-z][a-z0-9]*)\s+(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set models $current $name $value
        }
    }
    return $models
}

# source and drain areas as the device generator draws them, 0.29 um contacted diffusion
proc sizer::geometry {width fingers} {
    set finger [expr {double($width) / $fingers}]
    set drains [expr {($fingers + 1) / 2}]
    set sources [expr {($fingers + 2) / 2}]
    set diffusion 0.29
    return [format "nf=%d ad=%.4f as=%.4f pd=%.4f ps=%.4f" $fingers \
        [expr {$drains * $finger * $diffusion}] [expr {$sources * $finger * $diffusion}] \
        [expr {2 * $drains * ($finger + $diffusion)}] [expr {2 * $sources * ($finger + $diffusion)}]]
}

proc sizer::device {name drain gate source body model width length fingers} {
    return [format "%s %s %s %s %s sky130_fd_pr__%s w=%.4f l=%.4f %s" $name $drain $gate $source $body \
        $model $width $length [geometry $width $fingers]]
}

# one side of th: S1 and S2 gates, inner node clamp, dummy on the top plate
proc sizer::side_subcircuit {design} {
    set fingers [dict get $design fingers]
    set n [dict get $design n_dev]
    set p [dict get $design p_dev]
    set lines [list ".subckt side in top s1 s1b s2 s2b clamp vdd vss"]
    # a deep n-well S2 NMOS has its p-well, which the dummy NMOS shares, on the inner node
    set body [expr {[dict exists $design s2_n_body] && [dict get $design s2_n_body] eq "inner" ? "mid" : "vss"}]
    lappend lines [device xs1n mid s1 in vss $n [dict get $design s1_n_w] [dict get $design s1_n_l] $fingers]
    lappend lines [device xs1p mid s1b in vdd $p [dict get $design s1_p_w] [dict get $design s1_p_l] $fingers]
    lappend lines [device xs2n top s2 mid $body $n [dict get $design s2_n_w] [dict get $design s2_n_l] $fingers]
    lappend lines [device xs2p top s2b mid vdd $p [dict get $design s2_p_w] [dict get $design s2_p_l] $fingers]
    if {[dict get $design dummy]} {
        lappend lines [device xdn top s2b top $body $n [expr {[dict get $design s2_n_w] / 2.0}] [dict get $design s2_n_l] $fingers]
        lappend lines [device xdp top s2 top vdd $p [expr {[dict get $design s2_p_w] / 2.0}] [dict get $design s2_p_l] $fingers]
    }
    lappend lines [device xcl mid clamp vss vss [dict get $design clamp_dev] [dict get $design clamp_w] [dict get $design clamp_l] 1]
    lappend lines ".ends side"
    return [join $lines \n]
}

# internal device path of an instance inside a side
proc sizer::device_path {side instance model} {
    return "@m.$side.$instance.msky130_fd_pr__$model"
}
