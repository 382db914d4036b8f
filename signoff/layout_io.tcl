# Shared Magic helpers for the sign-off scripts (cells and the proof block): read a cell from
# .mag or .gds, find its abutment box, count full DRC errors, extract for LVS.
namespace eval knurl_so {
    # Load CELL from FILE (.mag or .gds) and make it the edit cell.
    proc load_layout {file cell} {
        # Parallel runs (make -j) read the same kit .mag files; Magic's file locks would
        # open them read-only in all but one run and the edit cell is then not the one
        # loaded.  Nothing here writes a .mag, so locks serve no purpose.
        locking disable
        if {![file exists $file]} { error "signoff: layout '$file' not found" }
        switch [file extension $file] {
            .mag {
                addpath [file dirname [file normalize $file]]
                load [file rootname [file tail $file]] -dereference
            }
            .gds {
                # readonly: `gds write` then copies this file's bytes for the cell
                # (GDS_FILE property) instead of regenerating them from Magic's reading of
                # it; regenerated implants and hvtp differ from the input and would fail the
                # kit's KLayout deck on a clean cell (measured on the kit's fa_1).
                gds readonly true
                gds read [file normalize $file]
                load $cell
            }
            default { error "signoff: layout '$file' is neither .mag nor .gds" }
        }
        if {[cellname list self] ne $cell} {
            error "signoff: '$file' does not hold cell '$cell'"
        }
        # A cell that Magic could not read comes up empty, and an empty cell is DRC-clean:
        # refuse it here rather than report a false zero.
        select top cell
        select area
        set types [lsort -unique [lmap x [lindex [what -list] 0] {lindex $x 0}]]
        select clear
        if {[lsearch $types poly] < 0 || [lsearch $types locali] < 0} {
            error "signoff: cell '$cell' from '$file' holds no poly or li1 (layers: $types)"
        }
        puts "CELL_LAYERS $types"
    }
    # Abutment box in microns {x0 y0 x1 y1}: Magic's FIXED_BBOX property (set by the
    # generator, by the kit's .mag files, and by gds read from the prBoundary layer).
    proc abutment_box {cell} {
        load $cell
        set fb [property FIXED_BBOX]
        if {[llength $fb] != 4} {
            error "signoff: $cell has no FIXED_BBOX (abutment box); the layout must carry one"
        }
        # FIXED_BBOX is in internal units; `cif scale out` is microns per internal unit.
        set s [cif scale out]
        set um {}
        foreach v $fb { lappend um [expr {round($v * $s * 1000) / 1000.0}] }
        return $um
    }

    # Full DRC of the loaded (flattened) top cell: prints "DRC_RULE <n> <why>" per rule and
    # "DRC_TOTAL <n>", the lines the verdict scripts read.
    proc drc_count {} {
        select top cell
        drc style drc(full)
        drc on
        drc check
        drc catchup
        set total 0
        foreach {why boxes} [drc listall why] {
            set n [llength $boxes]
            incr total $n
            puts "DRC_RULE $n $why"
        }
        puts "DRC_TOTAL $total"
    }
    # Devices and connectivity of the loaded top cell (hierarchical, no parasitics) into
    # SPICE file 'spice'.  .ext files go to the current directory (`extract path` has no
    # effect in Magic 8.3): cd to the output folder first.
    proc extract_lvs {spice} {
        select top cell
        extract do local
        extract no capacitance
        extract no coupling
        extract no resistance
        extract all
        ext2spice lvs
        ext2spice -o $spice
    }
    # Magic writes the capacitors of an RC extraction in hash-table order (pointer hashes:
    # same elements, other order and numbering from run to run).  ngspice adds the matrix
    # up in element order, so the last digits of every simulation on the netlist moved
    # with it: two clean clones characterised knurl__fa_dpl_1 1e-6 ns apart and the
    # committed Liberty could not equal a fresh one.  Sorted by their nodes and value and
    # numbered again, their order no longer depends on Magic's hashing; the values' last
    # digit does too, which rc_extract.sh fixes by how it runs Magic.
    proc sort_caps {spice} {
        set fh [open $spice r]; set lines [split [read $fh] \n]; close $fh
        set slots {}; set caps {}
        set i 0
        foreach l $lines {
            if {[regexp {^C[0-9]+ (.*)$} $l -> rest]} { lappend slots $i; lappend caps $rest }
            incr i
        }
        set n 0
        foreach i $slots c [lsort $caps] { lset lines $i "C$n $c"; incr n }
        set fh [open $spice w]; fconfigure $fh -translation lf; puts -nonewline $fh [join $lines \n]; close $fh
    }
}
