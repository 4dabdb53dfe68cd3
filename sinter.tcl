namespace eval sinter {
    variable home [file dirname [file normalize [info script]]]
}

foreach file [lsort [glob -directory [file join $sinter::home sinter] *.tcl]] {
    # the build script sources this file, so it must not be sourced back
    if {[file tail $file] ne "build.tcl"} {
        source $file
    }
}
