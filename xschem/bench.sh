#!/usr/bin/env bash
# ==============================================================================
# bench.sh  ngspice decks of the xschem testbenches
# ==============================================================================
set -euo pipefail

benches=(tran ring)

# rival tops, each measured by the same testbenches with the block swapped
declare -A rivals=(
    [b]=wake_osc_b
    [noheader]=wake_osc_noheader
    [schmitt]=wake_osc_schmitt
)

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
folder=${1:-benches}

: "${PDK_ROOT:?PDK_ROOT must point at the open_pdks install holding sky130A}"

# xschem exits 1 without a netlist when HOME has no .xschem folder
mkdir -p "$HOME/.xschem" "$folder"
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

for bench in "${benches[@]}"; do
    schematic="xschem/${bench}_tb.sch"
    written="$scratch/$bench.spice"
    out="$folder/$bench.sp"

    xschem -n -s -q -x \
        --rcfile xschem/xschemrc \
        --tcl 'set undo_type memory' \
        -o "$scratch" -N "$bench.spice" \
        "$schematic"

    if [[ ! -s "$written" ]]; then
        echo "bench.sh: xschem wrote no deck from $schematic" >&2
        exit 1
    fi
    if ! grep -q '^\*\*\.ends' "$written"; then
        echo "bench.sh: the deck from $schematic lacks its **.ends line" >&2
        exit 1
    fi

    # The title replaces the sch_path line, which holds this clone's path.
    # The cells that xschem appends after **.ends are cut, because signoff
    # supplies them (schematic or extracted) and a copy would go stale.
    awk -v title="** $bench bench of wake_osc, written by xschem from $schematic via xschem/bench.sh" '
        NR == 1     { print title; next }
                    { print }
        /^\*\*\.ends/ { print ".end"; exit }
    ' "$written" > "$out"

    # one device under test, no cell copies, no absolute paths
    if [[ $(grep -Ec '^xdut VDD 0 OUT wake_osc[[:space:]]*$' "$out") != 1 ]]; then
        echo "bench.sh: $out lacks the one line 'xdut VDD 0 OUT wake_osc'" >&2
        exit 1
    fi
    if grep -qi '^\.subckt' "$out"; then
        echo "bench.sh: $out still holds a subckt" >&2
        exit 1
    fi
    if grep -qF "$root" "$out"; then
        echo "bench.sh: $out holds an absolute path" >&2
        exit 1
    fi
    if ! grep -q '^\.control' "$out" || ! grep -q '^\.endc' "$out"; then
        echo "bench.sh: $out lacks its control block" >&2
        exit 1
    fi

    echo "bench.sh: wrote $out"

    for suffix in "${!rivals[@]}"; do
        rival=${rivals[$suffix]}
        swapped="$folder/${bench}_$suffix.sp"
        sed -e "1s|.*|** $bench bench of $rival, written by xschem from $schematic via xschem/bench.sh, block under test swapped|" \
            -e "s|^xdut VDD 0 OUT wake_osc[[:space:]]*\$|xdut VDD 0 OUT $rival|" \
            "$out" > "$swapped"
        if [[ $(grep -Ec "^xdut VDD 0 OUT $rival\$" "$swapped") != 1 ]]; then
            echo "bench.sh: $swapped lacks the one line 'xdut VDD 0 OUT $rival'" >&2
            exit 1
        fi
        echo "bench.sh: wrote $swapped"
    done
done
