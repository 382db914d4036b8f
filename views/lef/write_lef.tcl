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
file rename -force $out.tmp $out
quit -noprompt
