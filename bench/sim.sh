#!/bin/sh
# knurl bench entry point (see bench/README.md):
#   bench/sim.sh --cell CELL --netlist FILE --subckt NAME --corner tt|ss --out DIR
exec tclsh "$(dirname "$0")/sim.tcl" "$@"
