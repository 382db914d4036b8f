#!/bin/bash
# usage: signoff/rc_extract.sh LAYOUT CELL OUTDIR
# Magic R and C extraction (extresist) of LAYOUT: OUTDIR/rc/CELL.spice, the netlist the
# extracted simulation runs on.  Writes OUTDIR/rc.result: clean only if the netlist holds
# the cell's subcircuit with devices, resistors and capacitors (a netlist without R or C
# would silently turn the extracted simulation into a schematic one).
source "$(dirname "$0")/common.sh"
[ $# -eq 3 ] || die "usage: rc_extract.sh LAYOUT CELL OUTDIR"
layout=$(realpath "$1") cell=$2 out=$(realpath -m "$3")
mkdir -p "$out/rc"; rm -f "$out/rc.result" "$out/rc/$cell.spice"
t0=$(now_ms)
SO_LAYOUT=$layout SO_CELL=$cell SO_KIND=rc SO_OUT=$out/rc run_magic "$SO_DIR/magic_extract.tcl" "$out/rc/extract.log"
net=$out/rc/$cell.spice
[ -s "$net" ] || { grep -E 'Error|signoff:' "$out/rc/extract.log" | tail -5 >&2; die "RC extraction of $cell wrote no netlist; see $out/rc/extract.log"; }
t1=$(now_ms)
nx=$(grep -c '^X' "$net"); nr=$(grep -c '^R' "$net"); nc=$(grep -c '^C' "$net")
hdr=$(grep -c "^\.subckt $cell " "$net")
{
    echo "# Magic RC extraction of $layout: $net"
    echo "devices $nx resistors $nr capacitors $nc"
    echo "seconds $(( (t1 - t0) / 1000 )).$(( (t1 - t0) % 1000 / 100 ))"
    if [ "$hdr" -eq 1 ] && [ "$nx" -gt 0 ] && [ "$nr" -gt 0 ] && [ "$nc" -gt 0 ]; then
        echo "VERDICT clean RC extraction: $nx devices, $nr R, $nc C"
    else
        echo "VERDICT errors RC extraction incomplete: subckt $hdr, $nx devices, $nr R, $nc C"
    fi
} >"$out/rc.tmp" && mv "$out/rc.tmp" "$out/rc.result"
