#!/usr/bin/env tclsh
# Damage for the Liberty re-simulation check: halve every cell_rise / cell_fall value.
# usage: tclsh views/liberty/halve_delays.tcl IN.lib > OUT.lib
set fh [open [lindex $argv 0]]; set lines [split [read $fh] \n]; close $fh
set in 0
foreach line $lines {
    if {[regexp {^\s*cell_(rise|fall) \(} $line]} { set in 1 }
    if {$in && [regexp {^(\s*)(values\(|")} $line]} {
        set line [regsub -all {[0-9]+\.[0-9]+} $line {[format %.6f [expr {&/2.0}]]}]
        set line [subst -novariables -nobackslashes $line]
    }
    if {$in && [regexp {^\s*\}} $line]} { set in 0 }
    puts $line
}
