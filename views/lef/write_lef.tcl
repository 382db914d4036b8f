# Magic batch script: LEF abstract of one synthesised cell, written from its layout.
# env: KNURL_MAG (the cell's .mag) or KNURL_GDS + KNURL_CELL (a cell read from GDS, as the
# kit stand-ins are), KNURL_OUT (the .lef to write).
# Magic's own `lef write` gives pin ports from the layout's `port` definitions, OBS for all
# other li1/met1 (what the block router must avoid), and ANTENNAGATEAREA /
# ANTENNADIFFAREA per pin after an extraction.  CLASS, SITE and SYMMETRY come from the
# cell properties set here, so the abstract is never hand-edited.
set out [file normalize $::env(KNURL_OUT)]
if {[info exists ::env(KNURL_GDS)]} {
    set cell $::env(KNURL_CELL)
    gds read $::env(KNURL_GDS)
    load $cell
} else {
    set mag $::env(KNURL_MAG)
    set cell [file rootname [file tail $mag]]
    addpath [file dirname [file normalize $mag]]
    load $cell -dereference
}
select top cell
property LEFclass CORE
property LEFsite knurl_dh
property LEFsymmetry "X Y"
# antenna areas need the extraction's device and diffusion data
set tmp [file dirname $out]/.ext_$cell
file mkdir $tmp
cd $tmp
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract all
lef write $out.tmp

# The li1-met1 contact cuts (Magic's viali, the mask's mcon) as OBS on LAYER mcon.  This Magic
# (8.3.629) writes no via layer at all, so the block router did not know of a cell's own cuts
# and dropped an mcon 0.06 um from one (measured: knurl__edff_1's Q pin in the knurl block,
# mcon.2 in the merged-GDS Magic DRC, ct.2 in the KLayout deck).  The cuts are read from the
# generated (flat) .mag; a kit stand-in read from GDS keeps Magic's abstract as it is.
if {![info exists ::env(KNURL_GDS)]} {
    set fh [open $mag]; set m [read $fh]; close $fh
    if {[regexp -line {^use } $m]} { error "$mag: not flat, cannot read its cuts" }
    regexp -line {^magscale (\d+) (\d+)} $m -> ma mb
    set unit [expr {0.01 * $ma / $mb}]   ;# sky130A: lambda 0.01 um
    set cuts ""
    set in 0
    foreach line [split $m \n] {
        if {[string match "<< *" $line]} { set in [expr {$line eq "<< viali >>"}]; continue }
        if {$in && [lindex $line 0] eq "rect"} {
            append cuts "        RECT" 
            foreach v [lrange $line 1 4] { append cuts [format " %.3f" [expr {$v * $unit}]] }
            append cuts " ;\n"
        }
    }
    if {$cuts ne ""} {
        set fh [open $out.tmp]; set l [read $fh]; close $fh
        set end [string first "\nEND $cell\n" $l]
        if {$end < 0} { error "$out.tmp: no END $cell" }
        set obs [string last "\n  OBS\n" $l $end]
        if {$obs >= 0} {
            # the OBS block ends with the last "  END" line before the macro's END
            set at [string last "\n  END\n" $l $end]
            set l "[string range $l 0 $at]      LAYER mcon ;\n$cuts[string range $l $at+1 end]"
        } else {
            set l "[string range $l 0 $end]  OBS\n      LAYER mcon ;\n$cuts  END\n[string range $l $end+1 end]"
        }
        set fh [open $out.tmp w]; puts -nonewline $fh $l; close $fh
    }
}
file rename -force $out.tmp $out
quit -noprompt
