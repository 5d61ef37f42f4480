# ==============================================================================
# synthetic.py  committed bench decks run on synthetic waveforms
# ==============================================================================

import math
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT        = pathlib.Path(__file__).resolve().parents[1]
BENCHES     = ROOT / "benches"
DUT_LINE    = re.compile(r"(?m)^xdut VDD 0 OUT wake_osc\w*[ \t]*\n")
END_LINE    = re.compile(r"(?m)^\.end[ \t]*\n?\Z")
# the lines that signoff reads as figures
VALUE_LINE  = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)")

RAMP_S      = 100e-6
PERIOD_S    = 1e-3
EDGE_S      = 1e-6
DEFAULT_VDD = 1.2
DRAW_A      = 1e-9

# signoff's ngspice start-up file, less its source path
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# ------------------------------------------------------------------------------
# Synthetic block
# ------------------------------------------------------------------------------

def shape(periods, duty=0.5, delay=0.0, low=0.0, high=1.0, start=None, end_low=False, period=PERIOD_S,
          ramp=RAMP_S, edge_s=EDGE_S):
    """A node over VDD as PWL points, with each edge edge_s wide and centred on its crossing.

    The node sits at start (high unless given) up the ramp and until the first
    period begins, delay after the ramp. A period that begins high falls at
    duty of it.
    """
    start = high if start is None else start
    points = [(0.0, start)]
    begin = ramp + delay

    def edge(centre, before, after):
        points.extend([(centre - edge_s / 2, before), (centre + edge_s / 2, after)])

    if start == high:
        for k in range(periods):
            edge(begin + (k + duty) * period, high, low)
            edge(begin + (k + 1) * period, low, high)
        if end_low:
            edge(begin + (periods + duty) * period, high, low)
    else:
        for k in range(periods):
            edge(begin + (k + 1 - duty) * period, low, high)
            edge(begin + (k + 1) * period, high, low)
    return points


def phased(periods, duty=0.5, high=1.0, low=0.0, high_ends=1.0, low_ends=0.0, outer=0.2, period=PERIOD_S):
    """A node over VDD that is high up the ramp and falls at duty of each period, with shaped phases.

    Each phase sits at its ends level over its outer share at either end and
    at its own level between, so the middle half of a phase sees only its
    own level. high and low are one level a period, or one level for all.
    """
    highs = high if isinstance(high, (list, tuple)) else [high] * periods
    lows = low if isinstance(low, (list, tuple)) else [low] * periods
    events = []
    for k in range(periods):
        begin = RAMP_S + k * period
        high_span, low_span = duty * period, (1 - duty) * period
        fall = begin + high_span
        events += [(begin + outer * high_span, highs[k]), (fall - outer * high_span, high_ends),
                   (fall, low_ends),
                   (fall + outer * low_span, lows[k]), (fall + (1 - outer) * low_span, low_ends),
                   (begin + period, high_ends)]
    return steps(high_ends, events)


def pulse(points, at, level, width):
    """The shape with a pulse to level that starts at the time given and lasts width.

    The pulse returns to the level that the shape holds there, and no edge of
    the shape may fall within it.
    """
    begin, end = at - EDGE_S / 2, at + width + EDGE_S / 2
    before = [point for point in points if point[0] < begin]
    after = [point for point in points if point[0] > end]
    assert len(before) + len(after) == len(points), "the pulse overlaps an edge of the shape"
    standing = before[-1][1]
    return [*before, (begin, standing), (at + EDGE_S / 2, level),
            (at + width - EDGE_S / 2, level), (end, standing), *after]


def steps(start, edges):
    """A node over VDD that sits at start and steps to each (centre, level) in turn, each step EDGE_S wide."""
    points = [(0.0, start)]
    for centre, level in edges:
        points += [(centre - EDGE_S / 2, points[-1][1]), (centre + EDGE_S / 2, level)]
    return points


def pwl(name, points):
    pairs = [f"{time:.12g} {level:g}" for time, level in points]
    rows = [" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    return [f"{name} pwl(" + rows[0], *("+ " + row for row in rows[1:]), "+ )"]


def circuit(points, ring=None):
    """A block with OUT at VDD times the shape, a ring node, and 1 nA plus 1 nA times OUT's shape drawn from VDD.

    The ring node (the buffer input) is VDD times one less OUT's shape, or
    VDD times its own shape where ring points are given. Ideal sources drive
    both, so the 10 fF load draws nothing from VDD.
    """
    lines = [".subckt synthetic VDD VSS OUT", *pwl("vshape shape VSS", points),
             "bout OUT VSS v = v(VDD) * v(shape)", f"bdraw VDD VSS i = {DRAW_A:g} * (1 + v(shape))"]
    if ring is None:
        lines.append("bring ring VSS v = v(VDD) * (1 - v(shape))")
    else:
        lines += [*pwl("vringshape ringshape VSS", ring), "bring ring VSS v = v(VDD) * v(ringshape)"]
    lines += [".ends", "xdut VDD 0 OUT synthetic"]
    return "\n".join(lines) + "\n"


def expected_power_nw(vdd, duty, low=0.0, high=1.0):
    mean_shape = low + (high - low) * duty
    return vdd * DRAW_A * (1 + mean_shape) * 1e9


# ------------------------------------------------------------------------------
# Runs of a committed deck
# ------------------------------------------------------------------------------

def bench_deck(deck, points, vdd=None, ring=None, ramp=None):
    """The committed deck with the synthetic block in place of wake_osc, and vdd and ramp appended as signoff does."""
    text = (BENCHES / deck).read_text()
    text, count = DUT_LINE.subn(lambda match: circuit(points, ring), text)
    assert count == 1, f"{deck} must hold exactly one 'xdut VDD 0 OUT wake_osc' line"
    text, count = END_LINE.subn("", text)
    assert count == 1, f"{deck} must end with .end"
    if vdd is not None:
        text += f".param vdd={vdd}\n"
    if ramp is not None:
        text += f".param ramp={ramp:g}\n"
    return text + ".end\n"


def run(tmp_path, deck, points, vdd=None, ring=None, ramp=None):
    """ngspice's output, after checking that nothing in it would void the run in signoff."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the bench cannot be checked")
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / deck).write_text(bench_deck(deck, points, vdd, ring, ramp))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", deck], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    (tmp_path / "bench.log").write_text(output)
    assert done.returncode == 0, output[-2000:]
    for line in output.splitlines():
        assert not re.match(r"\s*(Error|ERROR|Fatal)\b|.*failed!|.*no such vector", line), line
    return output


def printed(output):
    """{name: [values]} of every line that signoff would read as a figure."""
    found = {}
    for line in output.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found.setdefault(match[1].lower(), []).append(match[2])
    return found


def read_figures(output, names, pairs=()):
    """{name: value} of the names, and {name: (least, greatest)} of the pairs, which are printed twice, least first."""
    values = printed(output)
    assert sorted(values) == sorted([*names, *pairs]), f"printed {sorted(values)}"
    for name in names:
        assert len(values[name]) == 1, f"{name} printed {len(values[name])} times"
    for name in pairs:
        assert len(values[name]) == 2, f"{name} printed {len(values[name])} times"
    found = {name: float(values[name][0]) for name in names}
    found.update({name: tuple(float(value) for value in values[name]) for name in pairs})
    return found


def figures(tmp_path, deck, names, points, vdd=None, ring=None, pairs=(), ramp=None):
    return read_figures(run(tmp_path, deck, points, vdd, ring, ramp), names, pairs)


def assert_no_figures(tmp_path, deck, names, line, points, ring=None, ramp=None):
    output = run(tmp_path, deck, points, ring=ring, ramp=ramp)
    values = printed(output)
    assert not set(values) & set(names), f"printed {sorted(values)}"
    assert line in output
    return output


# ------------------------------------------------------------------------------
# Breakpoints at the edges of OUT, Schmitt rival's decks alone
# ------------------------------------------------------------------------------

BREAK_DECKS     = {"tran": "tran_schmitt.sp", "ring": "ring_schmitt.sp"}
BREAK_TITLE     = ", breakpoints added at the edges of OUT"
BREAK_SOURCE    = ["* source of the breakpoints at the edges of OUT, on a node of its own",
                   "Vbreaks breaks 0 pwl(0 0 1k 0)"]
BREAK_CONSTANTS = ("edge_reach", "edge_split", "refined")
LOAD_LINE       = "cload OUT 0 10f m=1"
EXTEND_LINE     = "let extend_tries = 6"
DONE_LINE       = "    let const.done = 1"


def again(bench):
    """The line that a deck prints when it makes its counted run again, with the count of breakpoints."""
    return re.compile(rf"^{bench} bench: counted run made again with (\d+) breakpoints at the edges of OUT$",
                      re.MULTILINE)


def break_blocks(lines):
    """The three blocks that bench.sh adds to a Schmitt rival's deck, each with the line it follows.

    The run block ends before the next line of the deck's own, which is the
    else of the branch that it is placed in, indented by two spaces.
    """
    anchors = {line: number for number, line in enumerate(lines) if line in (LOAD_LINE, EXTEND_LINE, DONE_LINE)}
    assert len(anchors) == 3, f"anchors found: {sorted(anchors)}"
    source = anchors[LOAD_LINE] + 1
    constants = anchors[EXTEND_LINE] + 1
    constants_end = next(number for number in range(constants + 1, len(lines)) if lines[number] == "")
    run = anchors[DONE_LINE] + 1
    run_end = next(number for number in range(run, len(lines)) if lines[number] and not lines[number].startswith("    "))
    return [(source - 1, lines[source:source + len(BREAK_SOURCE)]), (constants - 1, lines[constants:constants_end]),
            (run - 1, lines[run:run_end])]


def without_breaks(lines):
    kept = list(lines)
    for after, block in reversed(break_blocks(lines)):
        del kept[after + 1:after + 1 + len(block)]
    assert kept[0].endswith(BREAK_TITLE)
    return [kept[0][:-len(BREAK_TITLE)], *kept[1:]]


def break_marks(deck):
    """Breakpoints around one edge, with the step cap at 1/steps of the period."""
    text = (BENCHES / deck).read_text()
    found = {name: float(value) for name, value in re.findall(r"(?m)^let (\w+)\s+=\s*([0-9.]+)\s*$", text)}
    return math.floor(2 * found["edge_reach"] * found["steps"] * found["edge_split"] + 0.5) + 1
