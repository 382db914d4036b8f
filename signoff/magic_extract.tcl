# Magic batch script: extract one cell for LVS or with parasitics.
# Environment: SO_LAYOUT (.mag/.gds), SO_CELL, SO_OUT (folder), SO_KIND:
#   lvs : devices and connectivity only            -> SO_OUT/<cell>.spice
#   rc  : R (extresist) and C (area, perimeter, coupling) -> SO_OUT/<cell>.spice
# Extraction writes .ext files into the current directory (`extract path` has no
# effect in Magic 8.3), so we cd into the output folder first.
source [file join [file dirname [info script]] layout_io.tcl]

set cell $::env(SO_CELL)
set out  [file normalize $::env(SO_OUT)]
set kind $::env(SO_KIND)
set layout [file normalize $::env(SO_LAYOUT)]
file mkdir $out
cd $out
knurl_so::load_layout $layout $cell
select top cell
switch $kind {
    lvs { knurl_so::extract_lvs $out/$cell.spice }
    rc {
        extract do local
        extract do capacitance
        extract do coupling
        extract do resistance
        extract all
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice extresist on
        ext2spice -o $out/$cell.spice
        knurl_so::sort_caps $out/$cell.spice
    }
    default { error "signoff: unknown SO_KIND '$kind' (lvs or rc)" }
}
puts "WROTE $out/$cell.spice"
quit -noprompt
