#!/usr/bin/env bash
# Schematic netlist

set -euo pipefail

# Report an error and stop
fail() {
    echo "netlist: $*" >&2
    exit 1
}

# Check the arguments and tools
if [ $# -lt 2 ] || [ $# -gt 3 ]; then
    fail "usage: xschem/netlist.sh SCH OUT ?SUBCKT?"
fi
schematic=$1
output=$2
subckt=${3:-}
[ -r "$schematic" ] || fail "cannot read the schematic $schematic"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
# Pick the kit's xschemrc
# The SG13G2 xschemrc finds its symbols through $PDK, which this machine sets
# to sky130A, so the SG13G2 run sets it itself.
kit=${KIT:-sky130}
case "$kit" in
    sky130) rcfile=$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc ;;
    ihp) rcfile=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc; export PDK=ihp-sg13g2 ;;
    *) fail "KIT=$kit is not a kit of this project (sky130, ihp)" ;;
esac
[ -r "$rcfile" ] || fail "cannot read the kit's xschemrc at $rcfile"
command -v xschem >/dev/null || fail "xschem is not on PATH"
cell=$(basename "$schematic" .sch)

# Work in a scratch folder
work=$(mktemp -d -t netlist.XXXXXX)
trap 'rm -rf "$work"' EXIT

# Give xschem a home of its own with a .xschem folder. Without that folder
# some runs exit 1 and write no netlist, and runs that share a home can
# collide, so every run gets a fresh one and keeps its undo buffer in memory.
mkdir -p "$work/home/.xschem"

# Netlist the schematic as a top-level subcircuit
echo "netlist: $schematic -> $output"
if ! HOME=$work/home xschem -n -s -q -x --rcfile "$rcfile" \
        --tcl 'set undo_type memory; set top_is_subckt 1' \
        -o "$work" -N "$cell.spice" "$schematic" >"$work/xschem.log" 2>&1; then
    cat "$work/xschem.log" >&2
    fail "xschem failed on $schematic"
fi

# Check that a whole subcircuit was written
# xschem exits 0 on a garbled schematic or a missing symbol, so the netlist
# itself must show the ports, at least one device and no missing symbol.
netlist=$work/$cell.spice
if [ ! -s "$netlist" ]; then
    cat "$work/xschem.log" >&2
    fail "xschem wrote no netlist for $schematic"
fi
if grep -q 'IS MISSING' "$netlist"; then
    grep 'IS MISSING' "$netlist" >&2
    fail "a symbol of $schematic is missing"
fi
ports=$(awk -v cell="$cell" '$1 == ".subckt" && $2 == cell { print NF - 2; exit }' "$netlist")
if [ -z "$ports" ]; then
    fail "the netlist of $schematic holds no .subckt $cell"
fi
if [ "$ports" -eq 0 ]; then
    fail "the .subckt $cell of $schematic has no ports"
fi
devices=$(awk '$1 == ".subckt" { inside = 1; next }
               $1 == ".ends" { ends++; inside = 0 }
               inside && /^[A-Za-z]/ { count++ }
               END { print (ends ? count + 0 : -1) }' "$netlist")
if [ "$devices" -lt 0 ]; then
    fail "the .subckt $cell of $schematic has no .ends"
fi
if [ "$devices" -eq 0 ]; then
    fail "the .subckt $cell of $schematic holds no device"
fi

# Rename the subcircuit where the cell's name differs from the file's
if [ -n "$subckt" ]; then
    sed -i "s/^\.subckt $cell /.subckt $subckt /" "$netlist"
fi

# Move the netlist into place
mkdir -p "$(dirname "$output")"
mv "$netlist" "$output.part"
mv "$output.part" "$output"
grep -i "^\.subckt" "$output"
