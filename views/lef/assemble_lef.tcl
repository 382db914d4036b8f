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
    if {![regexp {(?n)^MACRO .*^END \S+\s*$} $t macro]} { error "$f: no MACRO" }
    # Magic ends the file with "END LIBRARY" after the macro; keep only the macro
    regsub {(?n)^END LIBRARY.*$} $macro "" macro
    append text [string trimright $macro] "\n\n"
}
append text "END LIBRARY\n"
set fh [open $out.tmp w]; puts -nonewline $fh $text; close $fh
file rename -force $out.tmp $out
