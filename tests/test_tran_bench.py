# ==============================================================================
# test_tran_bench.py  tran bench measurement on synthetic OUT waveforms
# ==============================================================================

import os
import re
import shutil
import subprocess

import pytest

import synthetic
from synthetic import DEFAULT_VDD, PERIOD_S, RAMP_S, ROOT, expected_power_nw, phased, pulse, shape, steps

DECK       = "tran.sp"
FIGURES    = ("freq_hz", "power_nw", "vol_pct", "voh_pct", "duty_pct", "start_periods")
PAIRS      = ("edges_per_period",)
NO_FIGURES = "tran bench: too few edges on OUT"
NO_EDGES   = "tran bench: the buffer input node gave no whole period in the window and edges_per_period was not printed"
RIVALS     = {"b": "wake_osc_b", "noheader": "wake_osc_noheader", "schmitt": "wake_osc_schmitt",
              "latch": "wake_osc_latch"}

# slow shapes, whose high phase holds a glitch 2 ms after the rise
SLOW_S     = 10e-3
GLITCH_S   = 200e-6

# limits of the vol and voh rows, in % of VDD
VOL_MAX    = 10
VOH_MIN    = 90

# a ring whose stages are all unstarved
FAST_HZ    = 219e3


def figures(tmp_path, points, vdd=None, ring=None, ramp=None):
    return synthetic.figures(tmp_path, DECK, FIGURES, points, vdd, ring, PAIRS, ramp)


def probes(output):
    """The probe runs in a bench's output, which alone print their data rows, since the counted run ends at a stop."""
    return output.count("No. of Data Rows")


def assert_no_figures(tmp_path, points, ring=None):
    return synthetic.assert_no_figures(tmp_path, DECK, FIGURES + PAIRS, NO_FIGURES, points, ring)


def edges(tmp_path, points, ring=None):
    return figures(tmp_path, points, ring=ring)["edges_per_period"]


# The slow shapes start one period late. The probe that ends 38.4 ms after the
# ramp then holds two rises of OUT, and the next, 153.6 ms after it, holds
# any glitch well before the two last rises, which set the period estimate.
def out_rise(number):
    """OUT's rise of that number in a slow shape, where rise 2 opens the window."""
    return RAMP_S + (number + 1) * SLOW_S


def slow_out(glitch_after=None, level=0.0):
    points = shape(12, period=SLOW_S, delay=SLOW_S)
    if glitch_after is not None:
        points = pulse(points, out_rise(glitch_after) + 2e-3, level, GLITCH_S)
    return points


def slow_ring():
    # the node rises half a period after each OUT rise
    return shape(12, start=0.0, period=SLOW_S, delay=SLOW_S)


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
# Settled levels
# ------------------------------------------------------------------------------
# The window runs from rise 2 to rise 10 of OUT, which open the high phases
# of periods 2 to 9 of a phased node, each followed by its low phase.

def test_clean_levels(tmp_path):
    measured = figures(tmp_path, phased(30))
    assert measured["vol_pct"] == pytest.approx(0, abs=0.01)
    assert measured["voh_pct"] == pytest.approx(100, abs=0.01)


def test_sag_under_a_clean_overshoot_fails_voh(tmp_path):
    measured = figures(tmp_path, phased(30, high=0.85, high_ends=1.02, low_ends=-0.02))
    assert measured["voh_pct"] == pytest.approx(85, abs=0.01)
    assert measured["voh_pct"] < VOH_MIN
    assert measured["vol_pct"] == pytest.approx(0, abs=0.01)


def test_rise_between_edges_fails_vol(tmp_path):
    measured = figures(tmp_path, phased(30, low=0.15, high_ends=1.02, low_ends=-0.02))
    assert measured["vol_pct"] == pytest.approx(15, abs=0.01)
    assert measured["vol_pct"] > VOL_MAX
    assert measured["voh_pct"] == pytest.approx(100, abs=0.01)


# Each phase sits at 0.8 or 0.2 of VDD over its outer share at either end,
# which the middle half sees only once that share passes a quarter.
@pytest.mark.parametrize("duty", [0.3, 0.7])
@pytest.mark.parametrize(("outer", "vol", "voh"), [(0.2, 5, 95), (0.3, 20, 80)], ids=["inside", "past_quarter"])
def test_levels_from_the_middle_half_of_each_phase(tmp_path, duty, outer, vol, voh):
    points = phased(30, duty=duty, high=0.95, low=0.05, high_ends=0.8, low_ends=0.2, outer=outer)
    measured = figures(tmp_path, points)
    assert measured["vol_pct"] == pytest.approx(vol, abs=0.01)
    assert measured["voh_pct"] == pytest.approx(voh, abs=0.01)
    assert measured["duty_pct"] == pytest.approx(100 * duty, abs=0.2)


# One period's phases are worse than the rest. Periods 1 and 10 lie outside the window.
@pytest.mark.parametrize(("period", "vol", "voh"), [(2, 6, 93), (9, 6, 93), (1, 2, 97), (10, 2, 97)],
                         ids=["first", "last", "before", "after"])
def test_worst_phase_of_the_window_wins(tmp_path, period, vol, voh):
    highs, lows = [0.97] * 30, [0.02] * 30
    highs[period], lows[period] = 0.93, 0.06
    measured = figures(tmp_path, phased(30, high=highs, low=lows))
    assert measured["vol_pct"] == pytest.approx(vol, abs=0.01)
    assert measured["voh_pct"] == pytest.approx(voh, abs=0.01)


def test_no_levels_without_a_whole_phase(tmp_path):
    # OUT falls and rises once after the ramp, so no whole phase follows rise 1
    assert_no_figures(tmp_path, shape(1))


# ------------------------------------------------------------------------------
# Probes
# ------------------------------------------------------------------------------

# A 30 ms ramp outlasts the fixed 10 ms first probe that the bench once had.
# Each probe runs at least the ramp's length past it, so the 1 s ramp needs one.
@pytest.mark.parametrize(("ramp", "runs"), [(30e-3, 3), (1.0, 1)])
def test_slow_ramp_gives_figures(tmp_path, ramp, runs):
    period = 50e-3
    output = synthetic.run(tmp_path, DECK, shape(30, period=period, ramp=ramp), ramp=ramp)
    measured = synthetic.read_figures(output, FIGURES, PAIRS)
    assert measured["freq_hz"] == pytest.approx(1 / period, rel=0.005)
    assert measured["start_periods"] == pytest.approx(1.0, abs=0.01)
    assert probes(output) == runs


def test_start_counts_from_a_slow_ramp_four_periods_late(tmp_path):
    ramp, period = 1.0, 50e-3
    points = shape(30, period=period, ramp=ramp, delay=4 * period)
    assert figures(tmp_path, points, ramp=ramp)["start_periods"] == pytest.approx(5.0, abs=0.01)


def test_fast_ring_is_found_by_the_first_probe(tmp_path):
    period = 1 / FAST_HZ
    output = synthetic.run(tmp_path, DECK, shape(200, period=period, edge_s=period / 50))
    measured = synthetic.read_figures(output, FIGURES, PAIRS)
    assert measured["freq_hz"] == pytest.approx(FAST_HZ, rel=0.005)
    assert probes(output) == 1


# ------------------------------------------------------------------------------
# Too few edges
# ------------------------------------------------------------------------------

def test_no_figures_when_out_stays_high(tmp_path):
    assert_no_figures(tmp_path, shape(0))


def test_no_figures_when_out_stops_low(tmp_path):
    assert_no_figures(tmp_path, shape(0, end_low=True))


def test_no_figures_with_too_few_rises(tmp_path):
    assert_no_figures(tmp_path, shape(5))


def test_probing_stops_when_the_ring_runs_and_out_stays_low(tmp_path):
    # the third probe, 38.4 ms past the ramp, holds ten ring rises over its second half
    output = assert_no_figures(tmp_path, shape(0, start=0.0), ring=shape(400, start=0.0))
    assert probes(output) == 3


def test_probing_goes_on_when_the_ring_swings_under_five_percent(tmp_path):
    # a ring node that moves by 4 % of VDD is taken as stopped, so all seven probes run
    output = assert_no_figures(tmp_path, shape(0, start=0.0), ring=shape(2000, start=0.5, low=0.48, high=0.52))
    assert probes(output) == 7


# ------------------------------------------------------------------------------
# Edges per ring period
# ------------------------------------------------------------------------------

def test_one_edge_per_ring_period(tmp_path):
    assert edges(tmp_path, shape(30)) == (1, 1)


# The glitch's rise moves the window's end back to OUT's rise 9, so the ring
# periods counted open half a period after OUT's rises 2 to 7.
@pytest.mark.parametrize("glitch_after", [3, 5, 8], ids=["first", "middle", "last"])
def test_glitch_adds_an_edge_to_its_ring_period(tmp_path, glitch_after):
    assert edges(tmp_path, slow_out(glitch_after), ring=slow_ring()) == (1, 2)


@pytest.mark.parametrize(("level", "expected"), [(0.49, (1, 2)), (0.51, (1, 1))])
def test_dip_counts_only_below_half_vdd(tmp_path, level, expected):
    assert edges(tmp_path, slow_out(5, level), ring=slow_ring()) == expected


def test_two_out_periods_in_each_ring_period(tmp_path):
    # the ring is delayed by an eighth of its period, so no OUT rise meets a ring rise
    out = shape(60, period=PERIOD_S / 2)
    ring = shape(30, start=0.0, delay=PERIOD_S / 8)
    assert edges(tmp_path, out, ring=ring) == (2, 2)


def test_kick_of_the_ring_node_is_no_ring_period(tmp_path):
    # the node falls to 0.4 before each OUT rise, is kicked to 0.7 across mid, and falls under arm 1 ms later
    edges_of_ring = []
    for number in range(1, 13):
        rise = out_rise(number)
        edges_of_ring += [(rise - 0.5 * SLOW_S, 1.0), (rise - 0.5e-3, 0.4), (rise + 0.1e-3, 0.7),
                          (rise + 0.3e-3, 0.4), (rise + 1e-3, 0.0)]
    assert edges(tmp_path, slow_out(), ring=steps(0.0, edges_of_ring)) == (1, 1)


@pytest.mark.parametrize("ring", [shape(0, start=0.7, high=0.7), shape(60, start=0.52, low=0.48, high=0.52)],
                         ids=["flat", "under_five_percent"])
def test_no_edges_when_the_ring_node_never_crosses(tmp_path, ring):
    output = synthetic.run(tmp_path, DECK, shape(30), ring=ring)
    synthetic.read_figures(output, FIGURES)
    assert NO_EDGES in output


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

def write_decks(xschem, folder):
    """bench.sh of the xschem folder given, run on its own schematics into folder."""
    for tool in ("xschem", "bash"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the benches cannot be written from their schematics")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so xschem cannot write the decks")
    return subprocess.run(["bash", str(xschem / "bench.sh"), str(folder)],
                          cwd=xschem.parent, capture_output=True, text=True, timeout=300)


def test_decks_match_schematics(tmp_path):
    done = write_decks(ROOT / "xschem", tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    written = sorted(path.name for path in tmp_path.glob("*.sp"))
    committed = sorted(path.name for path in synthetic.BENCHES.glob("*.sp"))
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_text() == (synthetic.BENCHES / name).read_text(), \
            f"benches/{name} is stale: run xschem/bench.sh"


@pytest.mark.parametrize("bench", ["tran", "ring"])
@pytest.mark.parametrize("suffix", RIVALS)
def test_rival_deck_differs_only_in_block(bench, suffix):
    own = (synthetic.BENCHES / f"{bench}.sp").read_text().splitlines()
    rival = (synthetic.BENCHES / f"{bench}_{suffix}.sp").read_text().splitlines()
    if suffix == "schmitt":
        rival = synthetic.without_breaks(rival)
    assert len(own) == len(rival)
    changed = [(mine, theirs) for mine, theirs in zip(own[1:], rival[1:]) if mine != theirs]
    assert changed == [("xdut VDD 0 OUT wake_osc", f"xdut VDD 0 OUT {RIVALS[suffix]}")]
    assert rival[0].startswith(f"** {bench} bench of {RIVALS[suffix]}, written by xschem")


# ------------------------------------------------------------------------------
# Breakpoints at the edges of OUT, Schmitt rival alone
# ------------------------------------------------------------------------------

SCHMITT_DECK = synthetic.BREAK_DECKS["tran"]
AGAIN        = synthetic.again("tran")


def test_schmitt_deck_adds_exactly_the_breakpoint_blocks():
    lines = (synthetic.BENCHES / SCHMITT_DECK).read_text().splitlines()
    (_, source), (_, constants), (_, run) = synthetic.break_blocks(lines)
    assert source == synthetic.BREAK_SOURCE

    # constants, each set once, and no other line of code
    assert constants[0] == "" and constants[1] == "* breakpoints at the edges of OUT"
    code = [line for line in constants if line and not line.startswith("*")]
    assert [line.split()[1] for line in code] == list(synthetic.BREAK_CONSTANTS)
    assert all(re.fullmatch(r"let \w+ += [0-9.]+", line) for line in code)

    # the second counted run, inside the branch where the first found every edge
    assert run[0] == "    if const.refined eq 0" and run[-1] == "    end"
    assert all(line.startswith("      ") or not line for line in run[1:-1])
    body = [line.strip() for line in run[1:-1]]
    assert sum(line.startswith("tran ") for line in body) == 1
    assert body.count("alter @vbreaks[pwl] = breaks") == 1
    assert body.count("let const.done = 0") == 1 and body.count("let const.refined = 1") == 1
    assert not [line for line in body if line.startswith("print")]
    assert all("meas tran edge_at when v(out)=$&half " in line for line in body if line.startswith("meas"))


def test_other_decks_hold_no_breakpoints():
    for deck in synthetic.BENCHES.glob("*.sp"):
        if deck.name not in synthetic.BREAK_DECKS.values():
            assert "vbreaks" not in deck.read_text().lower(), deck.name


def full_count():
    """Breakpoints in the 17 windows of the counted run when no two overlap."""
    periods = int(re.search(r"(?m)^let periods\s+=\s*(\d+)\s*$", (synthetic.BENCHES / SCHMITT_DECK).read_text())[1])
    return (2 * periods + 1) * synthetic.break_marks(SCHMITT_DECK)


@pytest.mark.parametrize("bench", synthetic.BREAK_DECKS)
@pytest.mark.parametrize("copies", [0, 2], ids=["dropped", "doubled"])
def test_generator_refuses_a_schmitt_deck_without_one_done_line(tmp_path, bench, copies):
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    schematic = tmp_path / "xschem" / f"{bench}_tb.sch"
    hook = f"\n{synthetic.DONE_LINE}\n"
    text = schematic.read_text()
    assert text.count(hook) == 1
    schematic.write_text(text.replace(hook, "\n" + f"{synthetic.DONE_LINE}\n" * copies))
    done = write_decks(tmp_path / "xschem", tmp_path / "benches")
    assert done.returncode != 0
    deck = tmp_path / "benches" / synthetic.BREAK_DECKS[bench]
    assert f"bench.sh: {deck} holds 1 load lines, 1 extend_tries lines and {copies} done lines, expected one each" \
        in done.stderr
    assert not deck.exists()


def test_schmitt_deck_gives_the_figures_of_the_tran_deck(tmp_path):
    points = shape(30, duty=0.3)
    for name in ("own", "schmitt"):
        (tmp_path / name).mkdir()
    own = figures(tmp_path / "own", points)
    output = synthetic.run(tmp_path / "schmitt", SCHMITT_DECK, points)
    schmitt = synthetic.read_figures(output, FIGURES, PAIRS)
    for name in FIGURES:
        assert schmitt[name] == pytest.approx(own[name], rel=1e-6, abs=0), name
    assert schmitt["edges_per_period"] == own["edges_per_period"] == (1, 1)

    # one second run, with every window full
    assert [int(count) for count in AGAIN.findall(output)] == [full_count()]


def test_overlapping_windows_give_rising_breakpoints(tmp_path):
    # a 2 us dip 2 us after OUT's rise 4 puts three edges inside 4 us, and each window spans 4 us
    clean = shape(30)
    rise = RAMP_S + 4 * PERIOD_S
    dipped = synthetic.pulse(clean, rise + 2e-6, 0.0, 2e-6)
    ring = [(time, 1 - level) for time, level in clean]
    output = synthetic.run(tmp_path, SCHMITT_DECK, dipped, ring=ring)
    measured = synthetic.read_figures(output, FIGURES, PAIRS)
    assert measured["edges_per_period"] == (1, 2)
    assert "vbreaks has non-increasing" not in output
    assert 0 < int(AGAIN.search(output)[1]) < full_count()


def test_schmitt_deck_without_edges_runs_once(tmp_path):
    output = synthetic.assert_no_figures(tmp_path, SCHMITT_DECK, FIGURES + PAIRS, NO_FIGURES, shape(5))
    assert not AGAIN.search(output)
