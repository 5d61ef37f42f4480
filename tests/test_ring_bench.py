# ==============================================================================
# test_ring_bench.py  ring bench measurement on synthetic ring waveforms
# ==============================================================================

import pytest

import synthetic
from synthetic import DEFAULT_VDD, PERIOD_S, RAMP_S, expected_power_nw, shape, steps

DECK       = "ring.sp"
FIGURES    = ("ring_freq_hz", "ring_power_nw", "ring_low_v", "ring_high_v")
PAIRS      = ("edges_per_period",)
NO_FIGURES = "ring bench: the buffer input node did not oscillate"

# the node's arm level over VDD, for a node that swings from 0 to VDD
ARM        = 0.25


def figures(tmp_path, points, vdd=None, ring=None, ramp=None):
    return synthetic.figures(tmp_path, DECK, FIGURES, points, vdd, ring, PAIRS, ramp)


def assert_no_figures(tmp_path, points, ring=None):
    return synthetic.assert_no_figures(tmp_path, DECK, FIGURES + PAIRS, NO_FIGURES, points, ring)


# ------------------------------------------------------------------------------
# Frequency, power and levels
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("period", [PERIOD_S, 1.37e-3])
def test_frequency(tmp_path, period):
    measured = figures(tmp_path, shape(60, period=period))
    assert measured["ring_freq_hz"] == pytest.approx(1 / period, rel=0.005)


def test_power_over_whole_ring_periods(tmp_path):
    # 1 nA plus 1 nA while OUT is high, and OUT is high for 30 % of each period
    measured = figures(tmp_path, shape(60, duty=0.3))
    assert measured["ring_power_nw"] == pytest.approx(expected_power_nw(DEFAULT_VDD, 0.3), rel=0.005)


def test_full_swing_levels(tmp_path):
    measured = figures(tmp_path, shape(60))
    assert measured["ring_low_v"] == pytest.approx(0.0, abs=1e-3)
    assert measured["ring_high_v"] == pytest.approx(DEFAULT_VDD, abs=1e-3)


def test_counts_at_its_own_mid_level(tmp_path):
    # the node never reaches VDD/2, so only a count at its own mid-level finds the periods
    ring = shape(60, low=0.65, high=0.95, period=1.37e-3)
    measured = figures(tmp_path, shape(0, start=0.0), ring=ring)
    assert measured["ring_freq_hz"] == pytest.approx(1 / 1.37e-3, rel=0.005)
    assert measured["ring_low_v"] == pytest.approx(0.65 * DEFAULT_VDD, abs=1e-3)
    assert measured["ring_high_v"] == pytest.approx(0.95 * DEFAULT_VDD, abs=1e-3)


@pytest.mark.parametrize("ramp", [30e-3, 1.0])
def test_slow_ramp_gives_figures(tmp_path, ramp):
    # a 30 ms ramp outlasts the fixed 10 ms first probe that the bench once had
    period = 50e-3
    measured = figures(tmp_path, shape(30, period=period, ramp=ramp), ramp=ramp)
    assert measured["ring_freq_hz"] == pytest.approx(1 / period, rel=0.005)
    assert measured["edges_per_period"] == (1, 1)


def test_fast_ring(tmp_path):
    # a ring whose stages are all unstarved runs at about 219 kHz
    period = 1 / 219e3
    measured = figures(tmp_path, shape(200, period=period, edge_s=period / 50))
    assert measured["ring_freq_hz"] == pytest.approx(219e3, rel=0.005)


def test_later_vdd_param_wins(tmp_path):
    measured = figures(tmp_path, shape(60, duty=0.3), vdd=1.8)
    assert measured["ring_high_v"] == pytest.approx(1.8, abs=1e-3)
    assert measured["ring_power_nw"] == pytest.approx(expected_power_nw(1.8, 0.3), rel=0.005)


# ------------------------------------------------------------------------------
# Edges per ring period
# ------------------------------------------------------------------------------

def test_one_edge_per_ring_period(tmp_path):
    assert figures(tmp_path, shape(60))["edges_per_period"] == (1, 1)


def test_no_edges_when_out_never_rises(tmp_path):
    measured = figures(tmp_path, shape(0, start=0.0), ring=shape(60, start=0.0))
    assert measured["edges_per_period"] == (0, 0)


def test_two_out_periods_in_each_ring_period(tmp_path):
    # the ring is delayed by an eighth of its period, so no OUT rise meets a ring rise
    out = shape(120, period=PERIOD_S / 2)
    ring = shape(60, start=0.0, delay=PERIOD_S / 8)
    assert figures(tmp_path, out, ring=ring)["edges_per_period"] == (2, 2)


# ------------------------------------------------------------------------------
# Kicks of the node
# ------------------------------------------------------------------------------

def kicked(level, periods=60):
    """The node rises to 0.7 at each fall of OUT, is kicked to level 20 us later, and goes on to VDD 20 us after that."""
    edges = []
    for k in range(periods):
        rise = RAMP_S + (k + 0.5) * PERIOD_S
        edges += [(rise, 0.7), (rise + 20e-6, level), (rise + 40e-6, 1.0), (rise + PERIOD_S / 2, 0.0)]
    return steps(0.0, edges)


def test_kick_above_arm_is_no_ring_period(tmp_path):
    measured = figures(tmp_path, shape(60), ring=kicked(0.3))
    assert measured["ring_freq_hz"] == pytest.approx(1 / PERIOD_S, rel=0.005)
    assert measured["ring_power_nw"] == pytest.approx(expected_power_nw(DEFAULT_VDD, 0.5), rel=0.005)
    assert measured["edges_per_period"] == (1, 1)


# A kick under arm cannot be told from a ring period, so each one opens a
# period that holds no OUT rise.
@pytest.mark.parametrize(("level", "freq_hz", "edges"),
                         [(ARM + 0.01, 1 / PERIOD_S, (1, 1)), (ARM - 0.01, 2 / PERIOD_S, (0, 1))],
                         ids=["above_arm", "under_arm"])
def test_kick_opens_a_period_only_under_arm(tmp_path, level, freq_hz, edges):
    measured = figures(tmp_path, shape(60), ring=kicked(level))
    assert measured["ring_freq_hz"] == pytest.approx(freq_hz, rel=0.005)
    assert measured["edges_per_period"] == edges


# ------------------------------------------------------------------------------
# A ring that does not run
# ------------------------------------------------------------------------------

def test_no_figures_when_the_node_never_crosses(tmp_path):
    assert_no_figures(tmp_path, shape(0, start=0.0), ring=shape(0, start=0.7, high=0.7))


def test_no_figures_when_the_node_swings_under_five_percent(tmp_path):
    assert_no_figures(tmp_path, shape(0, start=0.0), ring=shape(2000, start=0.52, low=0.48, high=0.52))


def test_no_figures_when_the_ring_stops(tmp_path):
    assert_no_figures(tmp_path, shape(5))


# ------------------------------------------------------------------------------
# Breakpoints at the edges of OUT, Schmitt rival alone
# ------------------------------------------------------------------------------

SCHMITT_DECK = synthetic.BREAK_DECKS["ring"]
AGAIN        = synthetic.again("ring")
SHARED_FROM  = "      * breakpoints around each edge"

# OUT swings from 5 % to 95 % of VDD, so that no figure reads zero
LOW          = 0.05
HIGH         = 0.95


def schmitt_blocks(deck):
    return synthetic.break_blocks((synthetic.BENCHES / deck).read_text().splitlines())


def test_schmitt_deck_adds_exactly_the_breakpoint_blocks():
    (_, source), (_, constants), (_, run) = schmitt_blocks(SCHMITT_DECK)
    (_, _), (_, tran_constants), (_, tran_run) = schmitt_blocks(synthetic.BREAK_DECKS["tran"])
    assert source == synthetic.BREAK_SOURCE
    assert constants == tran_constants

    # breakpoints and second run as in the tran deck, less the bench's name
    shared = tran_run[tran_run.index(SHARED_FROM):]
    assert run[-len(shared):] == [line.replace("tran bench:", "ring bench:") for line in shared]

    # edges of OUT measured from the start of the count, in the first run alone
    gathered = run[:-len(shared)]
    assert all(line.startswith("    ") or not line for line in gathered)
    body = [line.strip() for line in gathered]
    assert body.count("if (const.refined eq 0) and ((rises_near + falls_near) gt 0)") == 1
    meas = [line for line in body if line.startswith("meas")]
    assert len(meas) == 2
    assert all(line.startswith("meas tran edge_at when v(out)=$&half ") and "td=$&from " in line for line in meas)
    assert not [line for line in body if line.startswith(("print", "tran ", "alter"))]


def out_and_ring(ring_delay):
    """OUT, and the node that rises ring_delay after each fall of OUT, or one less OUT where ring_delay is None."""
    out = shape(60, low=LOW, high=HIGH)
    if ring_delay is None:
        return out, None
    return out, shape(60, start=LOW, low=LOW, high=HIGH, delay=ring_delay)


# The window opens and closes at rises of the node, and reaches 2 us (0.2 %
# of a period) further for edges of OUT. Where the node rises at, 1 us after
# or 3 us after each fall of OUT, the window holds eight rises and nine, nine
# or eight falls. Where it rises a quarter period after the fall, OUT rises
# first and the window holds eight of each. Every window is full only where
# the edges are in time order.
@pytest.mark.parametrize(("ring_delay", "edges"),
                         [(None, 17), (1e-6, 17), (3e-6, 16), (PERIOD_S / 4, 16)],
                         ids=["fall_at_rise", "fall_within_reach", "fall_past_reach", "rise_first"])
def test_schmitt_deck_gives_the_figures_of_the_ring_deck(tmp_path, ring_delay, edges):
    out, ring = out_and_ring(ring_delay)
    for name in ("own", "schmitt"):
        (tmp_path / name).mkdir()
    own = figures(tmp_path / "own", out, ring=ring)
    output = synthetic.run(tmp_path / "schmitt", SCHMITT_DECK, out, ring=ring)
    schmitt = synthetic.read_figures(output, FIGURES, PAIRS)
    for name in FIGURES:
        assert schmitt[name] == pytest.approx(own[name], rel=1e-6, abs=0), name
    assert own["ring_freq_hz"] == pytest.approx(1 / PERIOD_S, rel=0.005)
    assert schmitt["edges_per_period"] == own["edges_per_period"] == (1, 1)

    # one second run, with every window full
    assert [int(count) for count in AGAIN.findall(output)] == [edges * synthetic.break_marks(SCHMITT_DECK)]


def test_overlapping_windows_give_rising_breakpoints(tmp_path):
    # The window opens 10.5 periods after the ramp. A 2 us dip 2 us after
    # OUT's rise 14 puts three edges inside 4 us, and each window spans 4 us.
    clean = shape(60)
    dipped = synthetic.pulse(clean, RAMP_S + 14 * PERIOD_S + 2e-6, 0.0, 2e-6)
    ring = [(time, 1 - level) for time, level in clean]
    output = synthetic.run(tmp_path, SCHMITT_DECK, dipped, ring=ring)
    measured = synthetic.read_figures(output, FIGURES, PAIRS)
    assert measured["edges_per_period"] == (1, 2)
    marks = synthetic.break_marks(SCHMITT_DECK)
    assert 17 * marks < int(AGAIN.search(output)[1]) < 19 * marks


@pytest.mark.parametrize("start", [0.0, 1.0], ids=["low", "high"])
def test_schmitt_deck_runs_once_where_out_never_crosses(tmp_path, start):
    output = synthetic.run(tmp_path, SCHMITT_DECK, shape(0, start=start), ring=shape(60, start=0.0))
    assert synthetic.read_figures(output, FIGURES, PAIRS)["edges_per_period"] == (0, 0)
    assert not AGAIN.search(output)


def test_schmitt_deck_without_a_ring_gives_no_figures(tmp_path):
    output = synthetic.assert_no_figures(tmp_path, SCHMITT_DECK, FIGURES + PAIRS, NO_FIGURES, shape(5))
    assert not AGAIN.search(output)
