#!/bin/bash
# Sign-off of a routed block on its merged GDS (issue 7): kit cells from the kit's GDS, knurl
# cells from their generated GDS, wiring and power grid from the routed DEF.
#   flow/block_signoff.sh merge ROUTED OUT KNURL_LEF GDS...  -> OUT/adder4.gds
#   flow/block_signoff.sh drc   ROUTED OUT                   -> OUT/block.magic
#   flow/block_signoff.sh lvs   ROUTED OUT SPICE...          -> OUT/lvs.result
# ROUTED is a flow/pnr.tcl output folder (adder4.def, adder4_pwr.v).  KNURL_LEF may be "-"
# (kit cells only).  The KLayout deck runs through signoff/drc_klayout.sh on OUT/adder4.gds.
# Each report ends in a VERDICT line (signoff/verdict.sh).
source "$(dirname "$0")/../signoff/common.sh"
FLOW=$(cd "$(dirname "$0")" && pwd)
TOP=adder4
kind=$1 routed=$(realpath "$2") out=$(realpath -m "$3"); shift 3
mkdir -p "$out"
def=$routed/$TOP.def
[ -s "$def" ] || die "no routed DEF $def"
# instances the DEF places: the merged layout must hold every one of them
ninst=$(awk '$1 == "COMPONENTS" {print $2; exit}' "$def")

case $kind in
merge)
    lef=$1; shift
    lefs=("$KIT/techlef/sky130_fd_sc_hd__nom.tlef" "$KIT/lef/sky130_fd_sc_hd.lef")
    [ "$lef" = - ] || lefs+=("$(realpath "$lef")")
    rm -f "$out/$TOP.gds"
    "$PYTHON_EXE" "$FLOW/merge_gds.py" "$def" $TOP "$out/$TOP.gds" "${lefs[@]}" -- \
        "$KIT/gds/sky130_fd_sc_hd.gds" "$@" >"$out/merge.log" 2>&1 \
        || { cat "$out/merge.log" >&2; die "merge of $def failed"; }
    ;;
drc)
    # Magic drc(full) on the flattened block: about 4 s for the lib block (measured), so the
    # whole block is checked, not a sample of it.
    rm -f "$out/block.magic"
    t0=$(now_ms)
    BLK_GDS=$out/$TOP.gds BLK_TOP=$TOP BLK_NINST=$ninst BLK_KIND=drc BLK_OUT=$out \
        run_magic "$FLOW/block_magic.tcl" "$out/block.magic.log"
    total=$(sed -n 's/^DRC_TOTAL //p' "$out/block.magic.log")
    [ -n "$total" ] || { grep -E 'rror|block:' "$out/block.magic.log" | tail -5 >&2; die "Magic DRC of the block did not complete; see $out/block.magic.log"; }
    grep -q 'DRC style is now "drc(full)"' "$out/block.magic.log" || die "Magic did not switch to drc(full)"
    {
        echo "# Magic drc(full), $TOP flattened ($(sed -n 's/^BLOCK_INSTANCES //p' "$out/block.magic.log") instances) from $out/$TOP.gds"
        grep '^DRC_RULE ' "$out/block.magic.log" | sed 's/^DRC_RULE /rule /'
        echo "seconds $(( ($(now_ms) - t0) / 1000 ))"
        if [ "$total" -eq 0 ]; then echo "VERDICT clean Magic DRC block: 0 errors"
        else echo "VERDICT errors Magic DRC block: $total errors"; fi
    } >"$out/block.magic.tmp" && mv "$out/block.magic.tmp" "$out/block.magic"
    ;;
lvs)
    # Magic extraction of the merged GDS (hierarchical) against the routed netlist with
    # power pins; subcircuits: the kit's SPICE for hd cells, the given SPICE (xschem
    # netlists) for knurl cells.
    # Clean only on "Circuits match uniquely", no property errors, and no subcircuit pin
    # marked **Mismatch**: netgen otherwise permutes a cell's pins to match ("pin lists
    # altered to match") and passes a block whose cell has two inputs' labels exchanged
    # (measured on knurl__sdff_1 with D and SCD swapped).
    rm -rf "$out/lvs.result" "$out/lvs"; mkdir -p "$out/lvs"
    t0=$(now_ms)
    BLK_GDS=$out/$TOP.gds BLK_TOP=$TOP BLK_NINST=$ninst BLK_KIND=lvs BLK_OUT=$out/lvs \
        run_magic "$FLOW/block_magic.tcl" "$out/lvs/extract.log"
    [ -s "$out/lvs/$TOP.spice" ] || { grep -E 'rror|block:' "$out/lvs/extract.log" | tail -5 >&2; die "extraction wrote no netlist; see $out/lvs/extract.log"; }
    [ -s "$routed/${TOP}_pwr.v" ] || die "no powered netlist $routed/${TOP}_pwr.v"
    {
        echo "set c1 [readnet spice $out/lvs/$TOP.spice]"
        echo "set c2 [readnet spice $KIT/spice/sky130_fd_sc_hd.spice]"
        for s in "$@"; do echo "readnet spice $(realpath "$s") \$c2"; done
        echo "readnet verilog $routed/${TOP}_pwr.v \$c2"
        echo "lvs \"\$c1 $TOP\" \"\$c2 $TOP\" $PDK_ROOT/$PDK/libs.tech/netgen/${PDK}_setup.tcl $out/lvs/netgen.out -json"
    } >"$out/lvs/netgen.tcl"
    rm -f "$out/lvs/netgen.out"
    ( cd "$out/lvs" && netgen -batch source netgen.tcl ) >"$out/lvs/netgen.log" 2>&1
    [ -s "$out/lvs/netgen.out" ] || die "netgen wrote no report; see $out/lvs/netgen.log"
    final=$(grep -m1 '^Final result' "$out/lvs/netgen.out")
    [ -n "$final" ] || die "netgen report has no final result; see $out/lvs/netgen.out"
    nprop=$(grep -c 'Property errors were found' "$out/lvs/netgen.out")
    npin=$(grep -c '\*\*Mismatch\*\*' "$out/lvs/netgen.out")
    ncell=$(awk -v t="$TOP" '$1 == ".subckt" {in_top = ($2 == t)} in_top && /^X/ {n++} END {print n + 0}' "$out/lvs/$TOP.spice")
    {
        echo "# netgen LVS: Magic extraction of $out/$TOP.gds ($ncell cells with devices) vs $routed/${TOP}_pwr.v"
        echo "$final"
        [ "$nprop" -eq 0 ] || echo "Property errors were found ($nprop)"
        [ "$npin" -eq 0 ] || grep -B12 'altered to match' "$out/lvs/netgen.out" | grep -E '^Circuit 1|Mismatch'
        grep -E '^(Netlists do not match|Top level cell failed)' "$out/lvs/netgen.out" | head -5
        echo "seconds $(( ($(now_ms) - t0) / 1000 ))"
        if [ "$final" = "Final result: Circuits match uniquely." ] && [ "$nprop" -eq 0 ] && [ "$npin" -eq 0 ]; then
            echo "VERDICT clean LVS block: circuits match uniquely"
        elif [ "$npin" -ne 0 ]; then
            echo "VERDICT errors LVS pin mismatch: $npin subcircuit pins matched only by permuting them ($final)"
        else
            echo "VERDICT errors LVS mismatch: $final (property error lines: $nprop)"
        fi
    } >"$out/lvs.tmp" && mv "$out/lvs.tmp" "$out/lvs.result"
    ;;
*) die "usage: block_signoff.sh merge|drc|lvs ROUTED OUT ..." ;;
esac
