#!/bin/bash
# usage: signoff/report.sh SO_DIR RESULTS_DIR "COMMAND" [pending item...]
# Writes the sign-off summary (markdown) on stdout: one row per cell, one column per check.
exec tclsh "$(dirname "$0")/report.tcl" "$@"
