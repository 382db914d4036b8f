#!/bin/bash
# usage: flow/check_sim.sh SIM_LOG  -- passes only when the testbench's verdict is pass and
# every section (reset state and sums, hold, scan shift, scan capture) reported PASS.
cat "$1"
grep -q '^VERDICT pass' "$1" && [ "$(grep -c '^PASS ' "$1")" -eq 4 ]
