#!/bin/sh
# Netlist one xschem cell as a lone subcircuit
set -eu
cell=$1
rc=$2
out=$3
root=$(pwd)
full=build/xschem/full

# make the xschem home that an empty HOME lacks
mkdir -p "${HOME:-/tmp}/.xschem" "$full"

echo "netlisting $cell"
xschem -n -s -q -x --rcfile "$rc" \
  --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$root/cells" \
  -o "$full" -N "$cell.spice" "cells/$cell.sch" > "$full/$cell.log" 2>&1 || {
  cat "$full/$cell.log"; echo "xschem failed on $cell" >&2; exit 1; }

# refuse missing symbols and unlabelled nets
if grep -q "IS MISSING" "$full/$cell.spice"; then
  grep "IS MISSING" "$full/$cell.spice" >&2; exit 1
fi
if grep -Eq '(^| )net[0-9]+( |$)' "$full/$cell.spice"; then
  echo "$cell: unlabelled net, a pin is not on its label" >&2
  grep -En '(^| )net[0-9]+( |$)' "$full/$cell.spice" >&2; exit 1
fi

# keep the cell's own subcircuit, since each child is netlisted on its own
awk '/^\.subckt /{on=1} on{print} /^\.ends/{if(on) exit}' "$full/$cell.spice" > "$out.tmp"
grep -q '^\.subckt' "$out.tmp" || { echo "$cell: no subcircuit written" >&2; exit 1; }
mv "$out.tmp" "$out"
