#!/bin/bash
# usage: tests/same_bytes.sh FILE REFERENCE [FILE REFERENCE ...]
# The byte-equality gate (a committed view against a fresh build, a rebuild against a build):
# passes only when every FILE equals its REFERENCE byte for byte; names the first difference.
# One script for every such check, so that its damage case (one byte changed, mk/gates.mk)
# runs the same comparison.
[ $# -gt 0 ] && [ $(($# % 2)) -eq 0 ] || { echo "usage: same_bytes.sh FILE REFERENCE [FILE REFERENCE ...]"; exit 2; }
bad=0
while [ $# -gt 0 ]; do
    # cmp calls the first difference a "char" in the C/POSIX locale and a "byte" in others (an
    # empty environment has no LANG): said one way here, whatever the caller's locale.
    if ! out=$(LC_ALL=C cmp "$1" "$2" 2>&1); then echo "same_bytes: ${out/differ: char/differ: byte}"; bad=1
    else echo "same_bytes: $1 = $2 ($(stat -c %s "$1") bytes)"; fi
    shift 2
done
exit $bad
