#!/usr/bin/env bash
# Halved CS fingers study

set -u

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK=$ROOT/build/halved
PATCH=tests/faults/sky130_cs_fingers_halved.patch
CONFIG=signoff/lna_core_sky130.toml
HELPER=$ROOT/studies/halved_match.py
INCLUDE=benches/match_sky130.spice
kit=${1:-}

say() {
    echo "halved: $*"
}

# Refuse every kit but SKY130
case "$kit" in
    sky130) ;;
    ihp)
        say "the fault cs_fingers_halved is a SKY130 fault of sizing/lna_sky130.tcl, so KIT=ihp has no study" >&2
        exit 1 ;;
    *)
        say "unknown kit '$kit' (this study knows sky130)" >&2
        exit 1 ;;
esac

# Check the tools
for tool in git patch make signoff python3 ngspice magic; do
    command -v "$tool" >/dev/null || { say "$tool is not on PATH" >&2; exit 1; }
done
plan=$(python3 "$HELPER" plan) || exit 1

# Run one core from copy to figures
#
# Each lane runs one tool at a time, so the two lanes side by side keep to
# two runs. A failed simulation is counted and the lane goes on to the next
# case, so that one run reports every failure.
lane() {
    local core=$1
    local folder=$WORK/$core
    local tree=$folder/tree
    local logs=$folder/logs
    local failures=0
    rm -rf "$folder"
    mkdir -p "$tree" "$logs" "$folder/networks" "$folder/sims"

    # Copy the committed tree
    say "$core: copying HEAD of $ROOT to $tree"
    git -C "$ROOT" archive HEAD | tar -x -C "$tree" || { say "$core: the copy failed" >&2; return 1; }

    # Halve M1 in the halved copy
    # patch and not git apply, because git apply inside build/ would take the
    # paths against the checkout's own root and skip them.
    local fingers=104
    if [ "$core" = halved ]; then
        say "$core: applying $PATCH"
        patch -p1 --batch --forward -d "$tree" < "$ROOT/$PATCH" > "$logs/patch.log" 2>&1 \
            || { say "$core: the patch did not apply, see $logs/patch.log" >&2; return 1; }
        fingers=52
    fi
    grep -q "^m1 .* fingers $fingers}" "$tree/sizing/lna_sky130.tcl" && grep -q "^mult=$fingers\$" "$tree/xschem/lna_core_sky130.sch" \
        || { say "$core: M1 does not have $fingers fingers in the copy" >&2; return 1; }

    # Draw, netlist and extract
    say "$core: make layout netlist KIT=sky130"
    (cd "$tree" && make layout netlist KIT=sky130) > "$logs/build.log" 2>&1 \
        || { say "$core: the build failed, see $logs/build.log" >&2; return 1; }
    say "$core: signoff extract"
    (cd "$tree" && signoff extract "$CONFIG" lna_core) > "$logs/extract.log" 2>&1 \
        && [ -s "$tree/build/extracted/lna_core.spice" ] \
        || { say "$core: the extraction failed, see $logs/extract.log" >&2; return 1; }

    # Match the networks to this core at tt and at ss
    cp "$tree/$INCLUDE" "$folder/networks/committed.spice"
    say "$core: matching at tt with benches/match.py"
    (cd "$tree" && python3 benches/match.py sky130 build/extracted/lna_core.spice \
        "$folder/networks/matched_tt.spice" --work "$folder/match_tt" --origin extracted) > "$logs/match_tt.log" 2>&1 \
        || { say "$core: matching at tt failed, see $logs/match_tt.log" >&2; return 1; }
    say "$core: matching at ss"
    python3 "$HELPER" match "$tree" "$tree/build/extracted/lna_core.spice" "$folder/networks/matched_ss.spice" \
        --corner ss --work "$folder/match_ss" > "$logs/match_ss.log" 2>&1 \
        || { say "$core: matching at ss failed, see $logs/match_ss.log" >&2; return 1; }

    # Simulate each case with its networks in the copy's include
    #
    # signoff sim exits 1 whenever a row is missed, as the halved core's rows
    # are by design, so each run is judged by the figures that it leaves.
    local name corner at networks options figures
    while read -r name corner at networks; do
        cp "$folder/networks/$networks.spice" "$tree/$INCLUDE"
        options=(--corner "$corner" --samples 0 -j 1 --out "$folder/sims/$name")
        [ "$at" = - ] || options+=(--at "$at")
        say "$core: $name: signoff sim sp noise at $corner, $at, $networks networks"
        (cd "$tree" && signoff sim "$CONFIG" sp noise "${options[@]}") > "$logs/sim_$name.log" 2>&1
        echo "signoff sim exit status $?" >> "$logs/sim_$name.log"
        if figures=$(python3 "$HELPER" figures "$folder/sims/$name/spec/values.csv" "$name" 2>&1); then
            say "$core: $name: $figures"
        else
            say "$core: $name failed: $figures (see $logs/sim_$name.log)" >&2
            failures=$((failures + 1))
        fi
    done <<< "$plan"

    # Put the committed networks back in the copy
    cp "$folder/networks/committed.spice" "$tree/$INCLUDE"
    [ "$failures" -eq 0 ] || { say "$core: $failures runs failed" >&2; return 1; }
    say "$core: done"
}

# Run both cores side by side
start=$SECONDS
mkdir -p "$WORK"
rm -f "$WORK/table.md"
lane halved & halved=$!
lane whole & whole=$!
status=0
wait "$halved" || status=1
wait "$whole" || status=1

# Tabulate, refusing a missing figure
python3 "$HELPER" table "$WORK" || status=1
elapsed=$((SECONDS - start))
say "runtime $((elapsed / 60)) min $((elapsed % 60)) s"
if [ "$status" -ne 0 ]; then
    say "FAILED: a run failed or a figure is missing" >&2
    exit 1
fi
say "every run gave its figures"
