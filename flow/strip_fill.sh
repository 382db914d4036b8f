#!/bin/bash
# usage: flow/strip_fill.sh IN.def OUT.def -- the routed DEF without its fill cells
# (sky130_fd_sc_hd__fill_*), COMPONENTS count adjusted: the input of the no-fill damage test.
# Fails if the DEF had no fill cells (the damage would then not be there).
set -e
n=$(grep -c '^ *- [^ ]* sky130_fd_sc_hd__fill_[0-9]' "$1") || { echo "strip_fill: no fill cells in $1" >&2; exit 1; }
awk -v n="$n" '
    $1 == "COMPONENTS" { print "COMPONENTS " ($2 - n) " ;"; next }
    $1 == "-" && $3 ~ /^sky130_fd_sc_hd__fill_[0-9]/ { next }
    { print }' "$1" >"$2"
