# ==============================================================================
# test_tran_bench.py  tran bench measurement on synthetic OUT waveforms
# ==============================================================================

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT        = pathlib.Path(__file__).resolve().parents[1]
DECK        = ROOT / "benches" / "tran.sp"
DUT_LINE    = re.compile(r"(?m)^xdut VDD 0 OUT wake_osc[ \t]*\n")
END_LINE    = re.compile(r"(?m)^\.end[ \t]*\n?\Z")
FIGURES     = ("freq_hz", "power_nw", "vol_pct", "voh_pct", "duty_pct", "start_periods")
# the lines that signoff reads as figures
VALUE_LINE  = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)")
NO_FIGURES  = "tran bench: too few edges on OUT"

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
# Synthetic circuit
# ------------------------------------------------------------------------------

def shape(periods, duty=0.5, delay=0.0, low=0.0, high=1.0, start=None, end_low=False, period=PERIOD_S):
    """OUT over VDD as PWL points, with each edge EDGE_S wide and centred on its crossing.

    OUT sits at start (high unless given) up the ramp and until the first period
    begins, delay after the ramp. A period that begins high falls at duty of it.
    """
    start = high if start is None else start
    points = [(0.0, start)]
    begin = RAMP_S + delay

    def edge(centre, before, after):
        points.extend([(centre - EDGE_S / 2, before), (centre + EDGE_S / 2, after)])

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


def circuit(points):
    """OUT driven to VDD times the shape, and 1 nA plus 1 nA times the shape drawn from VDD.

    An ideal source drives OUT, so the 10 fF load draws nothing from VDD.
    """
    pairs = [f"{time:.12g} {level:g}" for time, level in points]
    rows = [" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    return "\n".join([
        "vshape shape 0 pwl(" + rows[0],
        *("+ " + row for row in rows[1:]),
        "+ )",
        "bout OUT 0 v = v(VDD) * v(shape)",
        f"bdraw VDD 0 i = {DRAW_A:g} * (1 + v(shape))",
    ]) + "\n"


def expected_power_nw(vdd, duty, low=0.0, high=1.0):
    mean_shape = low + (high - low) * duty
    return vdd * DRAW_A * (1 + mean_shape) * 1e9


# ------------------------------------------------------------------------------
# Runs of the committed deck
# ------------------------------------------------------------------------------

def bench_deck(points, vdd=None):
    """The committed deck with the synthetic circuit in place of the block, and vdd appended as signoff does."""
    text = DECK.read_text()
    text, count = DUT_LINE.subn(lambda match: circuit(points), text)
    assert count == 1, f"{DECK} must hold exactly one 'xdut VDD 0 OUT wake_osc' line"
    text, count = END_LINE.subn("", text)
    assert count == 1, f"{DECK} must end with .end"
    if vdd is not None:
        text += f".param vdd={vdd}\n"
    return text + ".end\n"


def run(tmp_path, points, vdd=None):
    """ngspice's output, after checking that nothing in it would void the run in signoff."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the tran bench cannot be checked")
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "tran.sp").write_text(bench_deck(points, vdd))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", "tran.sp"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    (tmp_path / "tran.log").write_text(output)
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


def figures(tmp_path, points, vdd=None):
    values = printed(run(tmp_path, points, vdd))
    assert sorted(values) == sorted(FIGURES), f"printed {sorted(values)}"
    for name in FIGURES:
        assert len(values[name]) == 1, f"{name} printed {len(values[name])} times"
    return {name: float(values[name][0]) for name in FIGURES}


def assert_no_figures(tmp_path, points):
    output = run(tmp_path, points)
    values = printed(output)
    assert not set(values) & set(FIGURES), f"printed {sorted(values)}"
    assert NO_FIGURES in output


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def test_start_at_once_reads_one_period(tmp_path):
    start = figures(tmp_path, shape(30))["start_periods"]
    assert 0.8 < start < 1.3


def test_start_four_periods_late_reads_above_three(tmp_path):
    start = figures(tmp_path, shape(30, delay=4 * PERIOD_S))["start_periods"]
    assert start > 3
    assert start == pytest.approx(5.0, abs=0.01)


def test_start_counts_from_ramp_end_when_out_is_low_there(tmp_path):
    start = figures(tmp_path, shape(30, duty=0.3, start=0.0))["start_periods"]
    assert start == pytest.approx(0.7, abs=0.01)


# ------------------------------------------------------------------------------
# Frequency, power, duty and levels
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("period", [PERIOD_S, 1.37e-3])
def test_frequency(tmp_path, period):
    frequency = figures(tmp_path, shape(30, period=period))["freq_hz"]
    assert frequency == pytest.approx(1 / period, rel=0.005)


def test_power_over_whole_periods(tmp_path):
    power = figures(tmp_path, shape(30, duty=0.3))["power_nw"]
    assert power == pytest.approx(expected_power_nw(DEFAULT_VDD, 0.3), rel=0.005)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty(tmp_path, duty):
    measured = figures(tmp_path, shape(30, duty=duty))["duty_pct"]
    assert measured == pytest.approx(100 * duty, abs=0.2)


def test_levels(tmp_path):
    measured = figures(tmp_path, shape(30, low=0.05, high=0.95))
    assert measured["vol_pct"] == pytest.approx(5, abs=0.1)
    assert measured["voh_pct"] == pytest.approx(95, abs=0.1)


# ------------------------------------------------------------------------------
# Too few edges
# ------------------------------------------------------------------------------

def test_no_figures_when_out_stays_high(tmp_path):
    assert_no_figures(tmp_path, shape(0))


def test_no_figures_when_out_stops_low(tmp_path):
    assert_no_figures(tmp_path, shape(0, end_low=True))


def test_no_figures_with_too_few_rises(tmp_path):
    assert_no_figures(tmp_path, shape(5))


# ------------------------------------------------------------------------------
# Supply from a later .param
# ------------------------------------------------------------------------------

def test_later_vdd_param_wins(tmp_path):
    points = shape(30, duty=0.3)
    for name in ("default", "raised"):
        (tmp_path / name).mkdir()
    default = figures(tmp_path / "default", points)
    raised = figures(tmp_path / "raised", points, vdd=1.8)
    assert default["power_nw"] == pytest.approx(expected_power_nw(DEFAULT_VDD, 0.3), rel=0.005)
    assert raised["power_nw"] == pytest.approx(expected_power_nw(1.8, 0.3), rel=0.005)
    assert raised["freq_hz"] == pytest.approx(default["freq_hz"], rel=1e-4)
    assert raised["duty_pct"] == pytest.approx(default["duty_pct"], abs=0.01)


# ------------------------------------------------------------------------------
# Committed deck
# ------------------------------------------------------------------------------

def test_deck_matches_schematic(tmp_path):
    for tool in ("xschem", "bash"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so benches/tran.sp cannot be compared with its schematic")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so xschem cannot write the deck")
    done = subprocess.run(["bash", str(ROOT / "xschem" / "bench.sh"), str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / "tran.sp").read_text() == DECK.read_text(), "benches/tran.sp is stale: run xschem/bench.sh"
