# Magic on the merged GDS of a routed block (flow/merge_gds.py): full DRC, flattened, or
# extraction for LVS.
# Run:  magic -dnull -noconsole -rcfile $MAGICRC flow/block_magic.tcl
# Environment (Magic's script mode takes no arguments):
#   BLK_GDS    merged GDS          BLK_TOP   top cell
#   BLK_NINST  instances the DEF places (the loaded top cell must hold exactly these)
#   BLK_KIND   drc : prints "DRC_RULE <n> <why>" lines and "DRC_TOTAL <n>"
#              lvs : writes BLK_OUT/<top>.spice (devices and connectivity, hierarchical)
#   BLK_OUT    output folder
# Guards against a false zero (../shared/notes/toolchain.md): the top cell must hold every
# placed instance, and the flattened layout must hold poly, diffusion and li1 (a block that
# Magic read as wires only, or not at all, is DRC-clean).
source [file join [file dirname [file dirname [file normalize [info script]]]] signoff layout_io.tcl]
set gds  [file normalize $::env(BLK_GDS)]
set top  $::env(BLK_TOP)
set kind $::env(BLK_KIND)
set out  [file normalize $::env(BLK_OUT)]
file mkdir $out
cd $out
locking disable
if {![file exists $gds]} { error "block: GDS '$gds' not found" }
gds read $gds
load $top
if {[cellname list self] ne $top} { error "block: '$gds' does not hold cell '$top'" }
# instances of cells (the DEF's vias come in as VIA_* cells: not counted)
set ninst [llength [lsearch -all -inline -not [cellname list childinst $top] VIA_*]]
if {$ninst != $::env(BLK_NINST)} {
    error "block: $top holds $ninst instances, the DEF places $::env(BLK_NINST)"
}
puts "BLOCK_INSTANCES $ninst"

# the paint types of the flattened block
proc layer_check {} {
    select top cell
    select area
    set types [lsort -unique [lmap x [lindex [what -list] 0] {lindex $x 0}]]
    select clear
    foreach need {poly locali ndiff pdiff nwell metal1 metal2 metal5} {
        if {[lsearch $types $need] < 0} { error "block: flattened layout has no $need (layers: $types)" }
    }
    puts "BLOCK_LAYERS $types"
}

switch $kind {
    drc {
        # Flattened: errors between cells and wiring are counted where they are, not
        # hidden inside child cells.
        select top cell
        flatten ${top}_flat
        load ${top}_flat
        layer_check
        knurl_so::drc_count
    }
    lvs {
        # Hierarchical: each cell extracts as its own subcircuit, compared by netgen with
        # the kit's and the xschem subcircuits of the same name.
        knurl_so::extract_lvs $out/$top.spice
        puts "WROTE $out/$top.spice"
    }
    default { error "block: unknown BLK_KIND '$kind' (drc or lvs)" }
}
quit -noprompt
