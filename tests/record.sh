#!/bin/bash
# usage: tests/record.sh RESULT_FILE "description" command args...
# Runs the command, writes "PASS description" or "FAIL description" to RESULT_FILE and
# keeps the command's output beside it (.log).  Always exits 0 so that make runs every
# check; tests/summarise.sh turns the results into the verdict.
res=$1; desc=$2; shift 2
mkdir -p "$(dirname "$res")"
if "$@" >"$res.log" 2>&1; then v=PASS; else v=FAIL; fi
echo "$v $desc" >"$res"
echo "$v $desc"
[ $v = PASS ] || sed 's/^/    | /' "$res.log" | tail -15
exit 0
