#!/bin/bash
# usage: tests/summarise.sh RESULTS_DIR result-files...
# Prints every failed check and the closing line "N passed, N failed".
# A result file that is missing counts as failed (its check crashed before writing).
dir=$1; shift
pass=0; fail=0
for f in "$@"; do
    v=""; rest=""
    [ -f "$f" ] && read -r v rest <"$f"
    if [ "$v" = PASS ]; then pass=$((pass+1))
    else fail=$((fail+1)); echo "FAILED: ${rest:-$f (no result written)}"; fi
done
echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
