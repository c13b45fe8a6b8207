#!/usr/bin/env bash
# Stage Touchstone files of one kit

set -u
root="$(cd "$(dirname "$0")/.." && pwd)"

# Check the arguments
if [ $# -ne 2 ]; then
    echo "run_stages: usage: run_stages.sh KIT OUTDIR (KIT sky130 or ihp)" >&2
    exit 2
fi
kit=$1
outdir=$2
case "$kit" in
    sky130|ihp) ;;
    *) echo "run_stages: kit $kit is not a kit of this project (sky130, ihp)" >&2; exit 2;;
esac
deck="$root/sizing/stages_$kit.sp"
if [ ! -f "$deck" ]; then
    echo "run_stages: deck $deck is missing" >&2
    exit 1
fi
if [ -z "${PDK_ROOT:-}" ]; then
    echo "run_stages: PDK_ROOT is not set" >&2
    exit 1
fi
command -v ngspice >/dev/null || { echo "run_stages: ngspice is not on the path" >&2; exit 1; }

# Clear the run folder of old results
mkdir -p "$outdir" || exit 1
rm -f "$outdir/cs.s2p" "$outdir/cg.s2p" "$outdir/stages.log"

# Set up the kit
environment=()
if [ "$kit" = ihp ]; then
    spiceinit="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if [ ! -f "$spiceinit" ]; then
        echo "run_stages: $spiceinit is missing" >&2
        exit 1
    fi
    cp "$spiceinit" "$outdir/.spiceinit" || exit 1
    environment=(PDK=ihp-sg13g2)
fi

# Run the deck
echo "run_stages: $kit: ngspice on $deck in $outdir"
(cd "$outdir" && env "${environment[@]}" ngspice -b "$deck" >stages.log 2>&1)
status=$?
if [ $status -ne 0 ]; then
    echo "run_stages: $kit: ngspice failed with status $status, see $outdir/stages.log" >&2
    tail -n 20 "$outdir/stages.log" >&2
    exit 1
fi

# Refuse a run with errors or no operating point
if grep -qiE '^[[:space:]]*error' "$outdir/stages.log"; then
    echo "run_stages: $kit: ngspice reported errors, see $outdir/stages.log" >&2
    grep -iE '^[[:space:]]*error' "$outdir/stages.log" >&2
    exit 1
fi
for name in vgs cascode_node drain_current cs_current cg_current; do
    if ! grep -qE "^$name = " "$outdir/stages.log"; then
        echo "run_stages: $kit: the operating point line of $name is missing, see $outdir/stages.log" >&2
        exit 1
    fi
done
grep -E '^(vgs|cascode_node|drain_current|cs_current|cg_current) = ' "$outdir/stages.log" | sed "s/^/run_stages: $kit: /"

# Check the Touchstone files
for file in cs.s2p cg.s2p; do
    if [ ! -s "$outdir/$file" ]; then
        echo "run_stages: $kit: $outdir/$file is missing" >&2
        exit 1
    fi
    echo "run_stages: $kit: wrote $outdir/$file"
done
