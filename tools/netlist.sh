#!/usr/bin/env bash
# Netlist one xschem leaf cell as a SPICE subcircuit
set -euo pipefail

sch=$1
out=$2
cell=$(basename "$sch" .sch)
rcfile=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/xschem/xschemrc

# xschem exits 1 without a netlist when HOME has no .xschem folder
mkdir -p "${HOME:-/tmp}/.xschem" "$(dirname "$out")"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

xschem --rcfile "$rcfile" -n -s -q -x \
  --tcl 'set undo_type memory; set top_is_subckt 1' \
  -o "$work" "$sch" >"$work/xschem.log" 2>&1 || { cat "$work/xschem.log" >&2; exit 1; }
[ -s "$work/$cell.spice" ] || { echo "netlist.sh: no netlist for $cell" >&2; cat "$work/xschem.log" >&2; exit 1; }

# Append the cell parameters that the K block's template declares.
# xschem leaves them off the .subckt line of a top-level schematic.
params=$(sed -n '/^K {/,/^}/p' "$sch" | sed -n 's/^template="\(.*\)"$/\1/p' | tr ' ' '\n' | grep -v '^name=' | grep '=' | tr '\n' ' ' || true)
awk -v params="$params" -v cell="$cell" '
  tolower($1) == ".subckt" && $2 == cell && params != "" { print $0 " " params; next }
  { print }
' "$work/$cell.spice" >"$out"
echo "netlist: $cell -> $out"
