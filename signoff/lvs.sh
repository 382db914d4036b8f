#!/bin/bash
# usage: signoff/lvs.sh LAYOUT CELL REF.spice REFCELL OUTDIR
# Magic extraction (devices and connectivity) of LAYOUT, then netgen LVS against the
# reference netlist with the kit's setup file.  Writes OUTDIR/lvs.result.
# Trap guarded: netgen exits 0 on a mismatch, and a width change still "matches uniquely"
# with property errors: clean only on "Final result: Circuits match uniquely." AND no
# "Property errors were found".
source "$(dirname "$0")/common.sh"
[ $# -eq 5 ] || die "usage: lvs.sh LAYOUT CELL REF.spice REFCELL OUTDIR"
layout=$(realpath "$1") cell=$2 ref=$(realpath "$3") refcell=$4 out=$(realpath -m "$5")
[ -f "$ref" ] || die "reference netlist $ref not found"
setup=$PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl
mkdir -p "$out/lvs"; rm -f "$out/lvs.result" "$out/lvs/$cell.spice" "$out/lvs/netgen.out"
t0=$(now_ms)
SO_LAYOUT=$layout SO_CELL=$cell SO_KIND=lvs SO_OUT=$out/lvs run_magic "$SO_DIR/magic_extract.tcl" "$out/lvs/extract.log"
[ -s "$out/lvs/$cell.spice" ] || { grep -E 'Error|signoff:' "$out/lvs/extract.log" | tail -5 >&2; die "extraction of $cell wrote no netlist; see $out/lvs/extract.log"; }
( cd "$out/lvs" && netgen -batch lvs "$cell.spice $cell" "$ref $refcell" "$setup" netgen.out -json ) \
    >"$out/lvs/netgen.log" 2>&1
[ -s "$out/lvs/netgen.out" ] || die "netgen wrote no report; see $out/lvs/netgen.log"
t1=$(now_ms)
final=$(grep -m1 '^Final result' "$out/lvs/netgen.out")
[ -n "$final" ] || die "netgen report has no final result; see $out/lvs/netgen.out"
nprop=$(grep -c 'Property errors were found' "$out/lvs/netgen.out")
ndev=$(grep -c '^X' "$out/lvs/$cell.spice")
{
    echo "# netgen LVS: Magic extraction of $layout ($cell, $ndev devices) vs $ref ($refcell)"
    echo "$final"
    [ "$nprop" -eq 0 ] || echo "Property errors were found ($nprop)"
    grep -E '^(Netlists do not match|Top level cell failed)' "$out/lvs/netgen.out" | head -5
    echo "seconds $(( (t1 - t0) / 1000 )).$(( (t1 - t0) % 1000 / 100 ))"
    if [ "$final" = "Final result: Circuits match uniquely." ] && [ "$nprop" -eq 0 ]; then
        echo "VERDICT clean LVS: circuits match uniquely"
    else
        echo "VERDICT errors LVS mismatch: $final (property error lines: $nprop)"
    fi
} >"$out/lvs.tmp" && mv "$out/lvs.tmp" "$out/lvs.result"
