#!/usr/bin/env bash
# gm/ID sweep of one kit

set -u
usage="usage: run_sweep.sh KIT OUTDIR ?CORNER TEMPERATURE ?VDS VSB??"
kit=${1:?$usage}
out=${2:?$usage}
corner=${3:-tt}
temperature=${4:-27}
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
        library=".lib sky130.lib.spice $corner"
        vds=${5:-0.9}
        ;;
    ihp)
        cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/.spiceinit"
        export PDK=ihp-sg13g2
        library=".lib cornerMOSlv.lib mos_$corner"
        vds=${5:-0.6}
        ;;
esac

# Write the corner and temperature
case "$corner" in
    tt|ss|ff|sf|fs) ;;
    *) echo "sweep: corner $corner is not one of tt, ss, ff, sf, fs"; exit 1 ;;
esac
vsb=${6:-0}
for value in "$temperature" "$vds" "$vsb"; do
    if ! [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?$ ]]; then
        echo "sweep: $value is not a number (temperature in C, VDS and VSB in V)"
        exit 1
    fi
done
printf '* corner %s at %s C, VDS %s V, VSB %s V\n%s\n.temp %s\n.param sweep_vds=%s sweep_vsb=%s\n' \
    "$corner" "$temperature" "$vds" "$vsb" "$library" "$temperature" "$vds" "$vsb" > "$out/corner.spice"

# Run the deck
echo "sweep: $kit at $corner, $temperature C, VDS $vds V, VSB $vsb V into $out"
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
        sed -i "1a # corner $corner at $temperature C, VDS $vds V, VSB $vsb V" "$out/sweep.txt" "$out/kit.txt"
echo "sweep: $kit wrote no $file, see $out/sweep.log"
        exit 1
    fi
done
if grep -qiE '^(error|.*error:)' "$out/sweep.log"; then
    echo "sweep: ngspice reported an error on $kit, see $out/sweep.log"
    grep -iE 'error' "$out/sweep.log" | head -n 5
    exit 1
fi
sed -i "1a # corner $corner at $temperature C, VDS $vds V, VSB $vsb V" "$out/sweep.txt" "$out/kit.txt"
echo "sweep: $kit wrote $(grep -cvE '^(#|fingers)' "$out/sweep.txt") rows"
