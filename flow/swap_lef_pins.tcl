#!/usr/bin/env tclsh
# The LEF of a cell whose layout has two pins' labels exchanged (signoff/damage.py swap):
# within MACRO, pins A and B exchange names, shapes staying where they are.  This is the LEF
# that views/lef would write from such a layout, so a block routed with it wires net A to
# the shape that drives B's transistors: the planted fault of the block LVS.
# usage: tclsh flow/swap_lef_pins.tcl IN.lef OUT.lef MACRO A B
lassign $argv in out macro a b
set fh [open $in]; set lines [split [read $fh] \n]; close $fh
set inmacro 0; set n 0; set res {}
foreach l $lines {
    if {[regexp "^MACRO $macro\$" $l]} { set inmacro 1 }
    if {$inmacro && [regexp "^END $macro\$" $l]} { set inmacro 0 }
    if {$inmacro && [regexp {^(\s*)(PIN|END) (\S+)\s*$} $l -> sp kw name] && $name in [list $a $b]} {
        set l "$sp$kw [expr {$name eq $a ? $b : $a}]"
        incr n
    }
    lappend res $l
}
if {$n != 4} { puts stderr "swap_lef_pins: expected PIN/END lines of $a and $b in MACRO $macro, changed $n"; exit 1 }
set fh [open $out w]; puts -nonewline $fh [join $res \n]; close $fh
