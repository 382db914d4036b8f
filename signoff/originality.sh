#!/bin/bash
# usage: signoff/originality.sh GDS CELL OUTDIR
# Runs originality.py (KLayout XOR of diff, poly, met1 against every sky130_fd_sc_hd cell)
# and writes OUTDIR/orig.result.  The threshold lives in originality.py, with its reason.
source "$(dirname "$0")/common.sh"
[ $# -eq 3 ] || die "usage: originality.sh GDS CELL OUTDIR"
gds=$1 cell=$2 out=$(realpath -m "$3")
mkdir -p "$out"; rm -f "$out/orig.result"
t0=$(now_ms)
"$PYTHON_EXE" "$SO_DIR/originality.py" "$gds" "$cell" >"$out/orig.log" 2>&1
rc=$?
t1=$(now_ms)
case $rc in 0|1) ;; *) cat "$out/orig.log" >&2; die "originality.py exited $rc without a verdict";; esac
{
    cat "$out/orig.log"
    echo "seconds $(( (t1 - t0) / 1000 )).$(( (t1 - t0) % 1000 / 100 ))"
    if [ $rc -eq 0 ]; then echo "VERDICT clean originality: $(grep -o 'best match [0-9.]*' "$out/orig.log")"
    else echo "VERDICT errors originality: $(grep -o 'copy of .*' "$out/orig.log")"; fi
} >"$out/orig.tmp" && mv "$out/orig.tmp" "$out/orig.result"
