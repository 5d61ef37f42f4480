#!/usr/bin/env bash
# ==============================================================================
# netlist.sh  SPICE subcircuit netlists of the xschem cells
# ==============================================================================
set -euo pipefail

cells=(osc_a_stage long_buffer)
ports="IN OUT VDD VSS"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
folder=${1:-netlist}

: "${PDK_ROOT:?PDK_ROOT must point at the open_pdks install holding sky130A}"

# xschem exits 1 without a netlist when HOME has no .xschem folder
mkdir -p "$HOME/.xschem" "$folder"

for cell in "${cells[@]}"; do
    out="$folder/$cell.spice"
    rm -f "$out"

    xschem -n -s -q -x \
        --rcfile xschem/xschemrc \
        --tcl 'set undo_type memory; set top_is_subckt 1' \
        -o "$folder" -N "$cell.spice" \
        "xschem/$cell.sch"

    if [[ ! -s "$out" ]]; then
        echo "netlist.sh: xschem wrote no $out" >&2
        exit 1
    fi

    # The sch_path header holds the absolute path of this clone, so it is
    # replaced to keep the netlist the same in every checkout.
    sed -i "1s|^\*\* sch_path: .*|** written by xschem from xschem/$cell.sch via xschem/netlist.sh|" "$out"

    # port order and closing line
    if ! grep -Eq "^\.subckt $cell $ports[[:space:]]*$" "$out"; then
        echo "netlist.sh: $out lacks '.subckt $cell $ports'" >&2
        exit 1
    fi
    if ! grep -Eq '^\.ends[[:space:]]*$' "$out"; then
        echo "netlist.sh: $out lacks .ends" >&2
        exit 1
    fi
    if grep -qF "$root" "$out"; then
        echo "netlist.sh: $out holds an absolute path" >&2
        exit 1
    fi
    if ! head -1 "$out" | grep -q "^\*\* written by xschem from xschem/$cell.sch"; then
        echo "netlist.sh: $out has an unexpected header" >&2
        exit 1
    fi

    echo "netlist.sh: wrote $out"
done
