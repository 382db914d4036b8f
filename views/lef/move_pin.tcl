#!/usr/bin/env tclsh
# Damage for the LEF check: move the first RECT of one pin by DX microns, print the LEF.
# usage: tclsh views/lef/move_pin.tcl IN.lef PIN DX
lassign $argv in pin dx
set fh [open $in]; set lines [split [read $fh] \n]; close $fh
set inpin 0; set done 0
foreach line $lines {
    if {[regexp "^\\s*PIN $pin\\s*$" $line]} { set inpin 1 }
    if {$inpin && !$done && [regexp {^(\s*RECT)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> k x1 y1 x2 y2 rest]} {
        set line [format "%s %.3f %s %.3f %s%s" $k [expr {$x1+$dx}] $y1 [expr {$x2+$dx}] $y2 $rest]
        set done 1
    }
    puts $line
}
if {!$done} { puts stderr "move_pin: no RECT for pin $pin"; exit 1 }
