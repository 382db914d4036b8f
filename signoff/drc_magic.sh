#!/bin/bash
# usage: signoff/drc_magic.sh LAYOUT CELL MODE OUTDIR
# Magic full DRC of CELL in arrangement MODE (tap | array, see magic_drc.tcl), flattened.
# Writes OUTDIR/MODE.gds (the arrangement, for KLayout) and OUTDIR/MODE.magic (per-rule counts).
source "$(dirname "$0")/common.sh"
[ $# -eq 4 ] || die "usage: drc_magic.sh LAYOUT CELL MODE OUTDIR"
layout=$1 cell=$2 mode=$3 out=$4
mkdir -p "$out"; rm -f "$out/$mode.gds" "$out/$mode.magic"
t0=$(now_ms)
SO_LAYOUT=$layout SO_CELL=$cell SO_MODE=$mode SO_OUT=$out run_magic "$SO_DIR/magic_drc.tcl" "$out/$mode.magic.log"
total=$(sed -n 's/^DRC_TOTAL //p' "$out/$mode.magic.log")
# No DRC_TOTAL line or no GDS means Magic stopped early (bad layout, script error): no verdict.
[ -n "$total" ] && [ -s "$out/$mode.gds" ] || { grep -E 'Error|signoff:' "$out/$mode.magic.log" | tail -5 >&2; die "Magic DRC of $cell ($mode) did not complete; see $out/$mode.magic.log"; }
# The count means nothing unless the full rule set was the one checked.
grep -q 'DRC style is now "drc(full)"' "$out/$mode.magic.log" || die "Magic did not switch to drc(full); see $out/$mode.magic.log"
{
    echo "# Magic drc(full), $cell in arrangement '$mode', flattened; count = boxes from 'drc listall why'"
    grep '^DRC_RULE ' "$out/$mode.magic.log" | sed 's/^DRC_RULE /rule /'
    echo "seconds $(( ($(now_ms) - t0) / 1000 )).$(( ($(now_ms) - t0) % 1000 / 100 ))"
    if [ "$total" -eq 0 ]; then echo "VERDICT clean Magic DRC $mode: 0 errors"
    else echo "VERDICT errors Magic DRC $mode: $total errors"; fi
} >"$out/$mode.magic.tmp" && mv "$out/$mode.magic.tmp" "$out/$mode.magic"
