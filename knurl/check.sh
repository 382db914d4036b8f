#!/bin/bash
# knurl/check.sh CELL LAYOUT_DIR REF_SPICE WORKDIR
# Inner-loop and test check of one synthesised cell: Magic full DRC between kit taps and in
# an abutment array (the sign-off harness's own script), netgen LVS against the reference
# netlist.  Passes only when both DRC totals are 0 and netgen reports a unique match with
# no property errors.
set -u
cell=$1; dir=$(realpath "$2"); ref=$(realpath "$3"); work=$4
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$work"; work=$(realpath "$work")
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
[ -f "$dir/$cell.mag" ] || { echo "no layout $dir/$cell.mag"; exit 1; }
fail=0
for mode in tap array; do
    mkdir -p "$work/drc_$mode"
    SO_LAYOUT=$dir/$cell.mag SO_CELL=$cell SO_MODE=$mode SO_OUT=$work/drc_$mode \
        magic -dnull -noconsole -rcfile "$rc" "$root/signoff/magic_drc.tcl" </dev/null >"$work/drc_$mode.log" 2>&1
    tot=$(sed -n 's/^DRC_TOTAL //p' "$work/drc_$mode.log")
    echo "DRC $mode: ${tot:-missing}"; grep '^DRC_RULE' "$work/drc_$mode.log"
    [ "$tot" = 0 ] || fail=1
done
SO_LAYOUT=$dir/$cell.mag SO_CELL=$cell SO_KIND=lvs SO_OUT=$work/ext \
    magic -dnull -noconsole -rcfile "$rc" "$root/signoff/magic_extract.tcl" </dev/null >"$work/ext.log" 2>&1
( cd "$work" && netgen -batch lvs "$work/ext/$cell.spice $cell" "$ref $cell" \
    "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" "$work/lvs.txt" >"$work/lvs.log" 2>&1 )
if grep -q '^Final result: Circuits match uniquely' "$work/lvs.txt" && ! grep -q 'Property errors were found' "$work/lvs.txt"; then
    echo "LVS: match"
else
    echo "LVS: MISMATCH"; grep -E '^Final result|Property errors|Net|Mismatch' "$work/lvs.txt" | head; fail=1
fi
exit $fail
