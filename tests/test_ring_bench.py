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
