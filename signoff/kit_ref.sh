#!/bin/bash
# usage: signoff/kit_ref.sh CELL OUT.spice
# Cuts one cell's .subckt out of the kit's SPICE netlist (read from $PDK_ROOT at run
# time, never copied into the repository): the LVS reference of a kit stand-in.
source "$(dirname "$0")/common.sh"
[ $# -eq 2 ] || die "usage: kit_ref.sh CELL OUT.spice"
src=$KIT/spice/sky130_fd_sc_hd.spice
[ -f "$src" ] || die "kit netlist $src not found"
mkdir -p "$(dirname "$2")"
awk -v c="$1" '$1==".subckt" && $2==c {p=1} p {print} p && $1==".ends" {exit}' "$src" >"$2.tmp"
grep -q '^\.ends' "$2.tmp" || { rm -f "$2.tmp"; die "cell $1 not in $src"; }
mv "$2.tmp" "$2"
