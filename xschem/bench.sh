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

# ------------------------------------------------------------------------------
# Breakpoints at the edges of OUT, Schmitt rival's tran and ring decks alone
# ------------------------------------------------------------------------------
# The Schmitt trigger snaps within one step of the capped counted run, and
# the crowbar charge that it draws before the snap then depends on where the
# steps fall. Both decks make the counted run a second time, with breakpoints
# close around every edge of OUT that the first run found. The blocks go in
# after three lines that each deck must hold once. Each deck gathers its own
# edges, and the breakpoints and the second run are shared.

IFS= read -r -d '' break_source <<'EOF' || true
* source of the breakpoints at the edges of OUT, on a node of its own
Vbreaks breaks 0 pwl(0 0 1k 0)
EOF

IFS= read -r -d '' break_constants <<'EOF' || true

* breakpoints at the edges of OUT
* The second counted run places a breakpoint every 1/edge_split of the step
* cap from edge_reach of a period before each edge of OUT in the window to
* edge_reach after it. The first run can place an edge up to two steps from
* where the second finds it, and the snap takes a small part of a period.
let edge_reach   = 0.002
let edge_split   = 16
let refined      = 0
EOF

IFS= read -r -d '' tran_edges <<'EOF' || true
    if const.refined eq 0
      * edges of OUT in the window
      let edges = vector(2 * periods + 1)
      let j = 0
      let k = first_rise
      while k le wanted
        meas tran edge_at when v(out)=$&half rise=$&k td=$&low_from > /dev/null
        let edges[j] = edge_at
        let j = j + 1
        if k lt wanted
          meas tran edge_at when v(out)=$&half fall=$&k td=$&low_from > /dev/null
          let edges[j] = edge_at
          let j = j + 1
        end
        let k = k + 1
      end

EOF

IFS= read -r -d '' ring_edges <<'EOF' || true
    * edges of OUT near the window
    * Edges up to edge_reach of a period outside the window are taken too,
    * because OUT falls just after each rise of the node and the window opens
    * and closes at such rises.
    let near_from = rise_first - edge_reach * estimate
    if near_from lt from
      let near_from = from
    end
    let near_to = bound + edge_reach * estimate
    let out_falls = (out_earlier gt half) and (out_later le half)
    let rises_skipped = floor(mean(out_rises and (since ge from) and (since lt near_from)) * (n - 1) + 0.5)
    let rises_near = floor(mean(out_rises and (since ge near_from) and (since lt near_to)) * (n - 1) + 0.5)
    let falls_skipped = floor(mean(out_falls and (since ge from) and (since lt near_from)) * (n - 1) + 0.5)
    let falls_near = floor(mean(out_falls and (since ge near_from) and (since lt near_to)) * (n - 1) + 0.5)
    if (const.refined eq 0) and ((rises_near + falls_near) gt 0)
      * Each list ends in a time past every edge, so that the merge below
      * never reads past the end of a list.
      let rise_times = unitvec(rises_near + 1) * (near_to + estimate)
      let j = 0
      while j lt rises_near
        let k = rises_skipped + j + 1
        meas tran edge_at when v(out)=$&half rise=$&k td=$&from > /dev/null
        let rise_times[j] = edge_at
        let j = j + 1
      end
      let fall_times = unitvec(falls_near + 1) * (near_to + estimate)
      let j = 0
      while j lt falls_near
        let k = falls_skipped + j + 1
        meas tran edge_at when v(out)=$&half fall=$&k td=$&from > /dev/null
        let fall_times[j] = edge_at
        let j = j + 1
      end

      * rises and falls in time order
      let edges = vector(rises_near + falls_near)
      let next_rise = 0
      let next_fall = 0
      let j = 0
      while j lt length(edges)
        if rise_times[next_rise] lt fall_times[next_fall]
          let edges[j] = rise_times[next_rise]
          let next_rise = next_rise + 1
        else
          let edges[j] = fall_times[next_fall]
          let next_fall = next_fall + 1
        end
        let j = j + 1
      end

EOF

IFS= read -r -d '' break_run <<'EOF' || true
      * breakpoints around each edge
      * Windows that overlap give each time once, because pwl times must rise.
      let grain = step_cap / edge_split
      let reach = edge_reach * estimate
      let marks = floor(2 * reach / grain + 0.5) + 1
      let corners = vector(2 * marks * length(edges))
      let count = 0
      let last = 0
      let j = 0
      while j lt length(edges)
        let m = 0
        while m lt marks
          let at = edges[j] - reach + m * grain
          if at gt last
            let corners[2 * count] = at
            let corners[2 * count + 1] = 0
            let last = at
            let count = count + 1
          end
          let m = m + 1
        end
        let j = j + 1
      end
      let breaks = corners[0, 2 * count - 1]
      alter @vbreaks[pwl] = breaks
      echo BENCH bench: counted run made again with $&count breakpoints at the edges of OUT

      * second counted run
      let const.refined = 1
      let const.done = 0
      let stop_at = time[n - 1]
      delete all
      stop when time > $&stop_at
      destroy all
      tran $&step_cap $&limit 0 $&step_cap uic
    end
EOF

add_edge_breaks() {
    local deck=$1 bench=$2 edges
    case $bench in
        tran) edges=$tran_edges ;;
        ring) edges=$ring_edges ;;
        *)    echo "bench.sh: no edges of OUT are gathered in the $bench bench" >&2; exit 1 ;;
    esac
    local run=$edges${break_run//BENCH bench:/$bench bench:}

    # A refused deck is removed, so that no deck without its second run is left.
    if ! SOURCE=${break_source%$'\n'} CONSTANTS=${break_constants%$'\n'} RUN=${run%$'\n'} awk '
        NR == 1                     { print $0 ", breakpoints added at the edges of OUT"; next }
                                    { print }
        /^cload OUT 0 10f m=1$/     { print ENVIRON["SOURCE"]; sourced++ }
        /^let extend_tries +=/      { print ENVIRON["CONSTANTS"]; set++ }
        /^    let const\.done = 1$/ { print ENVIRON["RUN"]; hooked++ }
        END {
            if (sourced != 1 || set != 1 || hooked != 1) {
                printf "bench.sh: %s holds %d load lines, %d extend_tries lines and %d done lines, expected one each\n", \
                    FILENAME, sourced, set, hooked > "/dev/stderr"
                exit 1
            }
        }
    ' "$deck" > "$scratch/breaks.sp"; then
        rm -f "$deck"
        exit 1
    fi
    mv "$scratch/breaks.sp" "$deck"
}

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
        if [[ $suffix == schmitt ]]; then
            add_edge_breaks "$swapped" "$bench"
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
