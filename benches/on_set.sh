#!/bin/sh
# Runs a bench deck of a cell on one of its parameter sets: usage on_set.sh DECK CELL SET_CELL
set -eu
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
deck=$1
cell=$2
target=$3
run="$SIGNOFF_DIR/$(basename "$deck" .sp)_$target.sp"

{
    head -n 1 "$deck"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    tail -n +2 "$deck" | sed "s/ $cell\$/ $target/"
} > "$run"

cd "$SIGNOFF_DIR"
ngspice -b "$run" > "$run.log" 2>&1 || { cat "$run.log"; exit 1; }
# a singular matrix means a node that nothing drives, as an open output gives
grep -qi "^Error\|error:\|singular matrix" "$run.log" && { cat "$run.log"; exit 1; }
sed -n 's/^\([a-z_0-9]*\) *= *\([-+0-9.eE]*\).*/\1 = \2/p' "$run.log"
