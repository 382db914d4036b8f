#!/usr/bin/env tclsh
# Assemble lef/knurl.lef: the SITE knurl_dh and the MACRO of every cell, in name order.
# usage: tclsh views/lef/assemble_lef.tcl OUT cell1.lef cell2.lef ...
source [file join [file dirname [info script]] .. .. tech knurl_tech.tcl]
set out [lindex $argv 0]
set site [knurl::tmpl site.name]
set text "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\nUNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n"
append text "SITE $site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE [format %.2f [knurl::tmpl site.w]] BY [format %.2f [knurl::tmpl cell.h]] ;\nEND $site\n\n"
foreach f [lsort [lrange $argv 1 end]] {
    set fh [open $f]; set t [read $fh]; close $fh
    # the macro runs from its "MACRO name" line to its "END name" line (Magic adds a header
    # before it and "END LIBRARY" after it)
    if {![regexp -line {^MACRO (\S+)\s*$} $t line name]} { error "$f: no MACRO" }
    set a [string first $line $t]
    if {![regexp -line -indices "^END [string map {. \\.} $name]\\s*\$" [string range $t $a end] e]} {
        error "$f: MACRO $name has no END $name"
    }
    set macro [string range $t $a [expr {$a + [lindex $e 1]}]]
    append text [string trimright $macro] "\n\n"
}
append text "END LIBRARY\n"
set fh [open $out.tmp w]; puts -nonewline $fh $text; close $fh
file rename -force $out.tmp $out
