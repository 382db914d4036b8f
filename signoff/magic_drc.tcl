# Magic batch script: build a sign-off arrangement around one cell, write it as GDS,
# flatten it and count Magic full DRC errors per rule.
#
# Run:  magic -dnull -noconsole -rcfile $MAGICRC signoff/magic_drc.tcl
# Environment (Magic's script mode takes no arguments, so the wrapper passes these):
#   SO_LAYOUT  the cell layout, .mag or .gds
#   SO_CELL    its top cell name
#   SO_MODE    tap   : cell between sky130_fd_sc_hd__tapvpwrvgnd_1, one tap per hd row on each side
#              array : cell abutted to itself (R0, R0, MY) in a row, a second row stacked on it
#                      flipped (MX), taps at every hd row end
#   SO_OUT     output folder: <mode>.gds (the arrangement) and the per-rule counts on stdout
# Prints lines "DRC_RULE <count> <why>" and finally "DRC_TOTAL <n>".
# Why these arrangements: a cell is only good if it is clean where it will sit, next to the
# kit's taps (latch-up rules need them) and next to copies of itself in every orientation
# OpenROAD may use (SYMMETRY X Y).

source [file join [file dirname [info script]] layout_io.tcl]

set layout $::env(SO_LAYOUT)
set cell   $::env(SO_CELL)
set mode   $::env(SO_MODE)
set out    [file normalize $::env(SO_OUT)]
set tap    sky130_fd_sc_hd__tapvpwrvgnd_1
set hdrow  2.72

knurl_so::load_layout $layout $cell
lassign [knurl_so::abutment_box $cell] x0 y0 x1 y1
set w [expr {$x1 - $x0}]
set h [expr {$y1 - $y0}]
set nrows [expr {round($h / $hdrow)}]
if {abs($nrows * $hdrow - $h) > 0.001} {
    error "signoff: $cell is [format %.3f $h] um tall; expected a multiple of $hdrow (hd row)"
}

addpath $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/mag
load $tap -dereference
set tapw [lindex [knurl_so::abutment_box $tap] 2]

# Place CHILD so that its abutment box's lower-left corner lands on (x, y) um, in
# orientation ORIENT (Magic getcell names: "" = R0, v = MX, h = MY, 180 = R180).
# Magic's getcell puts the abutment box (FIXED_BBOX) at the box's lower-left corner.
proc place {child x y orient} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$orient eq ""} { getcell $child } else { getcell $child $orient }
}
# Taps: one per hd row at the given x; even hd rows R0 (VGND below), odd rows MX.
proc taps {x nhd} {
    global tap hdrow
    for {set r 0} {$r < $nhd} {incr r} {
        place $tap $x [expr {$r * $hdrow}] [expr {$r % 2 ? "v" : ""}]
    }
}

set arr ${cell}__$mode
load $arr -silent
switch $mode {
    tap {
        taps 0 $nrows
        place $cell $tapw 0 ""
        taps [expr {$tapw + $w}] $nrows
    }
    array {
        # Two abutting pairs per row, a tap column before, between and after them:
        #   row 0: tap | R0 R0 | tap | R0 MY | tap
        #   row 1 (flipped, stacked rail-to-rail): MX MX and MX R180.
        # Both left/right abutments (same orientation, mirrored) are in every row.  The
        # pairs have taps beside them because a block has them within the latch-up distance
        # (LU.2/LU.3, 15 um): three 10 um cells between two end taps fail LU on a cell
        # that is clean in any real placement.
        set x 0
        taps $x [expr {2 * $nrows}]
        set x $tapw
        foreach pair {{{"" ""} {v v}} {{"" h} {v 180}}} {
            foreach j {0 1} {
                set xx $x
                foreach o [lindex $pair $j] {
                    place $cell $xx [expr {$j * $h}] $o
                    set xx [expr {$xx + $w}]
                }
            }
            set x [expr {$x + 2 * $w}]
            taps $x [expr {2 * $nrows}]
            set x [expr {$x + $tapw}]
        }
    }
    default { error "signoff: unknown SO_MODE '$mode' (tap or array)" }
}
select top cell
gds write $out/$mode.gds
puts "WROTE $out/$mode.gds"

# Flatten so that the count is the in-context number (errors inside children are
# otherwise counted in the child, not where they matter).
flatten ${arr}_flat
load ${arr}_flat
knurl_so::drc_count
quit -noprompt
