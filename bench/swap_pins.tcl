# Write a copy of a SPICE netlist in which two nets of one subckt are exchanged inside its
# body (the .subckt line is kept), i.e. the cell's pins P1 and P2 are wired the wrong way
# round.  Used to prove that the bench fails on a mis-wired cell.
# usage: tclsh bench/swap_pins.tcl FILE SUBCKT P1 P2 > swapped.spice
lassign $argv file subckt p1 p2
set fh [open $file]; set text [read $fh]; close $fh
set in 0; set found 0
foreach line [split [string trimright $text \n] \n] {
    if {[regexp -nocase "^\\.subckt\\s+$subckt\\s" $line]} { set in 1; set found 1; puts $line; continue }
    if {$in && [regexp -nocase {^\.ends} $line]} { set in 0 }
    if {$in && ![regexp {^\*} $line]} {
        set w {}
        foreach t [split $line " "] {
            if {$t eq $p1} { set t $p2 } elseif {$t eq $p2} { set t $p1 }
            lappend w $t
        }
        set line [join $w " "]
    }
    puts $line
}
if {!$found} { puts stderr "swap_pins: no .subckt $subckt in $file"; exit 1 }
