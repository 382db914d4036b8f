#!/bin/bash
# usage: views/liberty/check_sta.sh LIB...
# OpenSTA reads the hd Liberty and the given files; any warning or error fails.
set -u
hd=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
script=$(mktemp); trap 'rm -f $script' EXIT
{ echo "read_liberty $hd"; for l in "$@"; do echo "read_liberty $(realpath "$l")"; done; echo 'puts "STA_READ_OK"'; } >"$script"
out=$(sta -no_init -exit "$script" 2>&1)
echo "$out" | grep -iE "warning|error" && { echo "check_sta: OpenSTA reported the lines above"; exit 1; }
echo "$out" | grep -q STA_READ_OK || { echo "$out" | tail -5; echo "check_sta: OpenSTA did not finish reading"; exit 1; }
echo "OpenSTA read $# knurl Liberty file(s) with the hd Liberty, no warnings"
