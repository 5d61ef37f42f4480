#!/usr/bin/env bash
# ==============================================================================
# netlist.sh  SPICE subcircuit netlists of the xschem cells
# ==============================================================================
set -euo pipefail

cells=(osc_a_stage osc_b_stage noheader_stage long_buffer schmitt_buffer rise_latch mim_tile
       osc_a osc_b osc_noheader osc_latch wake_osc wake_osc_b wake_osc_noheader wake_osc_schmitt
       wake_osc_latch)
declare -A ports=(
    [osc_a_stage]="IN OUT VDD VSS"
    [osc_b_stage]="IN OUT VDD VSS"
    [noheader_stage]="IN OUT VDD VSS"
    [long_buffer]="IN OUT VDD VSS"
    [schmitt_buffer]="IN OUT VDD VSS"
    [rise_latch]="N1 N2 N3 N4 N5 OUT VDD VSS"
    [mim_tile]="TOP VSS"
    [osc_a]="OUT VDD VSS"
    [osc_b]="OUT VDD VSS"
    [osc_noheader]="OUT VDD VSS"
    [osc_latch]="n1 n2 n3 n4 OUT VDD VSS"
    [wake_osc]="VDD VSS OUT"
    [wake_osc_b]="VDD VSS OUT"
    [wake_osc_noheader]="VDD VSS OUT"
    [wake_osc_schmitt]="VDD VSS OUT"
    [wake_osc_latch]="VDD VSS OUT"
)

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
folder=${1:-netlist}

: "${PDK_ROOT:?PDK_ROOT must point at the open_pdks install holding sky130A}"

# xschem exits 1 without a netlist when HOME has no .xschem folder
mkdir -p "$HOME/.xschem" "$folder"

for cell in "${cells[@]}"; do
    out="$folder/$cell.spice"
    own=".subckt $cell ${ports[$cell]}"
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
    # replaced to keep the netlist the same in every checkout. The children
    # that xschem appends carry sym_path and sch_path comments, which are
    # made relative to the project's root for the same reason.
    sed -i "1s|^\*\* sch_path: .*|** written by xschem from xschem/$cell.sch via xschem/netlist.sh|" "$out"
    sed -i "s#^\(\*\* \(sch\|sym\)_path: \)$root/#\1#" "$out"

    # own subckt first, then any children
    first=$(grep -m1 '^\.subckt' "$out" || true)
    if ! [[ "$first" =~ ^"$own"[[:space:]]*$ ]]; then
        echo "netlist.sh: the first subckt of $out is not '$own'" >&2
        exit 1
    fi
    opened=$(grep -c '^\.subckt' "$out")
    closed=$(grep -Ec '^\.ends[[:space:]]*$' "$out" || true)
    if (( closed != opened )); then
        echo "netlist.sh: $out has $opened .subckt lines and $closed .ends" >&2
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
