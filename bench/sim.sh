#!/bin/sh
# knurl bench entry point (see bench/README.md):
#   bench/sim.sh --cell CELL --netlist FILE --subckt NAME --corner tt|ss --out DIR
# One thread per ngspice: make -j runs many benches side by side, and ngspice's OpenMP
# threads would otherwise oversubscribe the cores (measured by the sign-off stage: 225 s
# per bench instead of 5.5 s under load).
OMP_NUM_THREADS=${OMP_NUM_THREADS:-1}; export OMP_NUM_THREADS
exec tclsh "$(dirname "$0")/sim.tcl" "$@"
