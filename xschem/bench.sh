#!/usr/bin/env bash
# ==============================================================================
# bench.sh  ngspice decks of the xschem testbenches
# ==============================================================================
set -euo pipefail

benches=(tran ring jitter)

# benches that the rivals share, each written again with the block swapped
shared=" tran ring "

# rival tops, each measured by the same testbenches with the block swapped
declare -A rivals=(
    [b]=wake_osc_b
    [noheader]=wake_osc_noheader
    [schmitt]=wake_osc_schmitt
    [latch]=wake_osc_latch
)

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
folder=${1:-benches}
templates=${2:-$folder/templates}

: "${PDK_ROOT:?PDK_ROOT must point at the open_pdks install holding sky130A}"

# xschem exits 1 without a netlist when HOME has no .xschem folder
mkdir -p "$HOME/.xschem" "$folder" "$templates"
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

    [[ $shared == *" $bench "* ]] || continue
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

# ------------------------------------------------------------------------------
# CACE template
# ------------------------------------------------------------------------------
# The template is the tran testbench with CACE's header in place of the
# bench's .param vdd line, which must not survive: the last .param of a name
# wins in ngspice, and CACE appends no supply after the deck. A second control
# block writes the result file and the raw vectors of the last transient.

read -r -d '' cace_header <<'EOF' || true
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.option seed=CACE\{seed\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
EOF

read -r -d '' cace_results <<'EOF' || true
* result file and raw vectors
* One line in base units (Hz, W, fraction of VDD, fraction, periods, s and
* OUT rises per ring period, least and greatest). A run without figures
* writes no line, and one without a whole ring period leaves out the two
* counts, so that the project's count of the results finds the gap.
.control
if done gt 0
  let cace_power = 1e-9 * power_nw
  let cace_vol = vol_pct / 100
  let cace_voh = voh_pct / 100
  let cace_duty = duty_pct / 100
  let cace_start = start_periods / freq_hz
  if bounds ge 2
    echo $&freq_hz $&cace_power $&cace_vol $&cace_voh $&cace_duty $&start_periods $&cace_start $&least $&greatest > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  else
    echo $&freq_hz $&cace_power $&cace_vol $&cace_voh $&cace_duty $&start_periods $&cace_start > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  end
  write CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.raw v(out) i(vsupply) v(xdut.ring) v(vdd)
end
.endc
EOF

schematic=xschem/tran_tb.sch
template="$templates/tran_tb.sch"
HEADER=$cace_header RESULTS=$cace_results awk -v source="$schematic" '
    /^T \{wake_osc transient testbench\}/ {
        print "T {wake_osc transient testbench, CACE template written from " source " by xschem/bench.sh} 80 -460 0 0 0.4 0.4 {}"
        titled++
        next
    }
    /^C \{code_shown\.sym\}/ { code = 1 }
    code && /^\.param vdd=/  { print ENVIRON["HEADER"]; supplied++; next }
    code && /^"\}$/          { print ""; print ENVIRON["RESULTS"]; closed++; code = 0 }
                             { print }
    END {
        if (titled != 1 || supplied != 1 || closed != 1) {
            printf "bench.sh: %s holds %d titles, %d .param vdd lines and %d code ends, expected one each\n", \
                source, titled, supplied, closed > "/dev/stderr"
            exit 1
        }
    }
' "$schematic" > "$template"

if grep -q '^\.param vdd=[0-9]' "$template"; then
    echo "bench.sh: $template still sets a fixed supply" >&2
    exit 1
fi
echo "bench.sh: wrote $template"
