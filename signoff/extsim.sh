#!/bin/bash
# usage: signoff/extsim.sh BENCHCELL NETLIST SUBCKT CORNER OUTDIR
# Extracted simulation: the bench runner (bench/sim.sh) drives cells/BENCHCELL/BENCHCELL.vec
# on the RC-extracted SUBCKT at CORNER and compares every sample with the Verilog model.
# Writes OUTDIR/sim_CORNER.result.  bench/sim.sh exits 1 on a mismatch (a verdict) and 2 on
# bad input (no verdict: this script then exits 2 and writes no report).
source "$(dirname "$0")/common.sh"
[ $# -eq 5 ] || die "usage: extsim.sh BENCHCELL NETLIST SUBCKT CORNER OUTDIR"
bcell=$1 net=$2 sub=$3 corner=$4 out=$(realpath -m "$5")
top=$(dirname "$SO_DIR")
mkdir -p "$out/sim_$corner"; rm -f "$out/sim_$corner.result"
# One thread per ngspice: make -j already runs one simulation per core.
export OMP_NUM_THREADS=1
t0=$(now_ms)
"$top/bench/sim.sh" --cell "$bcell" --netlist "$net" --subckt "$sub" --corner "$corner" \
    --out "$out/sim_$corner" >"$out/sim_$corner.log" 2>&1
rc=$?
t1=$(now_ms)
line=$(grep -m1 -E '^(PASS|FAIL) ' "$out/sim_$corner.log")
case "$rc:$line" in
    0:PASS*) v="VERDICT clean extracted simulation $corner: ${line#PASS }";;
    1:FAIL*) v="VERDICT errors extracted simulation $corner: ${line}";;
    *) tail -20 "$out/sim_$corner.log" >&2; die "bench/sim.sh exited $rc without a verdict; see $out/sim_$corner.log";;
esac
{
    echo "# bench/sim.sh --cell $bcell --netlist $net --subckt $sub --corner $corner"
    grep -E '^  step ' "$out/sim_$corner.log" | head -5
    echo "seconds $(( (t1 - t0) / 1000 )).$(( (t1 - t0) % 1000 / 100 ))"
    echo "$v"
} >"$out/sim_$corner.tmp" && mv "$out/sim_$corner.tmp" "$out/sim_$corner.result"
