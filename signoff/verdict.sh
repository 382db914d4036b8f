#!/bin/bash
# usage: signoff/verdict.sh REPORT
# Prints a sign-off report and exits 0 only if its last line is "VERDICT clean ...".
# A missing report (its run crashed) or one without a verdict is a failure.
[ -s "$1" ] || { echo "signoff: no report $1 (its run did not complete)"; exit 1; }
cat "$1"
v=$(tail -1 "$1")
case "$v" in
    "VERDICT clean "*)  exit 0;;
    "VERDICT errors "*) exit 1;;
    *) echo "signoff: $1 has no verdict line"; exit 1;;
esac
