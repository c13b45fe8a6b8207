#!/usr/bin/env bash
# gm/ID sweep of one kit

set -u
kit=${1:?usage: run_sweep.sh KIT OUTDIR}
out=${2:?usage: run_sweep.sh KIT OUTDIR}
here=$(cd "$(dirname "$0")" && pwd)
deck=$here/sweep_$kit.sp

# Refuse an unknown kit
if [ ! -f "$deck" ]; then
    echo "sweep: kit $kit has no sweep deck (sky130, ihp)"
    exit 1
fi
mkdir -p "$out"
rm -f "$out/sweep.txt" "$out/kit.txt"

# Point ngspice at the kit's models
# The machine sets PDK=sky130A, and the SG13G2 .spiceinit loads its OSDI
# files through $PDK, so the SG13G2 run sets PDK itself.
case "$kit" in
    sky130)
        echo 'setcs sourcepath = ( $sourcepath $PDK_ROOT/sky130A/libs.tech/combined )' > "$out/.spiceinit"
        ;;
    ihp)
        cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/.spiceinit"
        export PDK=ihp-sg13g2
        ;;
esac

# Run the deck
echo "sweep: $kit into $out"
(cd "$out" && ngspice -b "$deck") > "$out/sweep.log" 2>&1
status=$?
grep -E '^sweep:' "$out/sweep.log"
if [ $status -ne 0 ]; then
    echo "sweep: ngspice failed on $kit with status $status, see $out/sweep.log"
    exit 1
fi

# Check the run's products
for file in sweep.txt kit.txt; do
    if [ ! -s "$out/$file" ]; then
        echo "sweep: $kit wrote no $file, see $out/sweep.log"
        exit 1
    fi
done
if grep -qiE '^(error|.*error:)' "$out/sweep.log"; then
    echo "sweep: ngspice reported an error on $kit, see $out/sweep.log"
    grep -iE 'error' "$out/sweep.log" | head -n 5
    exit 1
fi
echo "sweep: $kit wrote $(grep -cvE '^(#|fingers)' "$out/sweep.txt") rows"
