#!/bin/bash
# knurl/bad_input.sh CASE.spice WORKDIR
# A bad input must be refused: non-zero exit, a message containing the text of the case's
# "* expect:" line, and an earlier good output in the same folder left byte-identical.
set -u
case_=$1; work=$2
root=$(cd "$(dirname "$0")/.." && pwd)
want=$(sed -n 's/^\* expect: //p' "$case_" | head -1)
[ -n "$want" ] || { echo "case $case_ has no '* expect:' line"; exit 1; }
name=$(basename "$case_" .spice)
rm -rf "$work"; mkdir -p "$work"
# An earlier good result under the same cell name.
sed "s/^\.subckt inv /.subckt $name /" "$root/tests/cases/synth/inv.spice" >"$work/good.spice"
"$root/bin/knurl" "$work/good.spice" -o "$work/out" >/dev/null 2>&1 || { echo "could not build the earlier good output"; exit 1; }
cp "$work/out/$name.mag" "$work/before.mag"
"$root/tests/expect_error.sh" "$want" "$root/bin/knurl" "$case_" -o "$work/out" || exit 1
cmp "$work/before.mag" "$work/out/$name.mag" || { echo "earlier output was changed"; exit 1; }
echo "refused, earlier output untouched"
