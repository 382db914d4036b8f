#!/usr/bin/env tclsh
# Assemble one corner's Liberty file from the per-cell groups written by characterise.tcl.
# usage: tclsh views/liberty/assemble.tcl CORNER OUT cell1.cell cell2.cell ...
# Cells go in name order; the header comes from write.tcl: the output depends only on the
# measured numbers, so a rebuild from the same layouts is byte-identical.
set here [file dirname [file normalize [info script]]]
foreach f {spice.tcl comb.tcl write.tcl} { source $here/$f }
lassign $argv corner out
set text [char::library_header $corner]
foreach f [lsort [lrange $argv 2 end]] {
    set fh [open $f]; append text [read $fh]; close $fh
}
append text "\}\n"
set fh [open $out.tmp w]; puts -nonewline $fh $text; close $fh
file rename -force $out.tmp $out
