#!/usr/bin/env bash
# Resistor characterisation of one kit

set -u
kit=${1:?usage: run_resistors.sh KIT OUTDIR}
out=${2:?usage: run_resistors.sh KIT OUTDIR}
here=$(cd "$(dirname "$0")" && pwd)
deck=$here/resistors_$kit.sp

# Refuse an unknown kit
if [ ! -f "$deck" ]; then
    echo "resistors: kit $kit has no resistor deck (sky130, ihp)"
    exit 1
fi
mkdir -p "$out"
rm -f "$out/resistors.txt"

# Point ngspice at the SG13G2 models
# The SG13G2 .spiceinit loads its OSDI files through $PDK, which this
# machine sets to sky130A.
if [ "$kit" = ihp ]; then
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/.spiceinit"
    export PDK=ihp-sg13g2
fi

# Run the deck
echo "resistors: $kit into $out"
(cd "$out" && ngspice -b "$deck") > "$out/resistors.log" 2>&1
status=$?
if [ $status -ne 0 ]; then
    echo "resistors: ngspice failed on $kit with status $status, see $out/resistors.log"
    exit 1
fi
if [ ! -s "$out/resistors.txt" ]; then
    echo "resistors: $kit wrote no resistors.txt, see $out/resistors.log"
    exit 1
fi
echo "resistors: $kit wrote $(grep -cvE '^(#|kind)' "$out/resistors.txt") rows"
