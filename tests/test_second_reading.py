# ==============================================================================
# test_second_reading.py  second reading of raw vectors from ngspice
# ==============================================================================

import dataclasses
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from vernal_tick.datasheet import reading
from vernal_tick.datasheet.reading import Reading, ReadingError

VDD      = 1.2
RAMP_S   = 100e-6
PERIOD_S = 4e-3
EDGE_S   = 10e-6
FIRST_S  = 3e-3
LOAD_OHM = 12e6
DRAW_A   = 1e-6
DRAW_S   = 0.5e-3
DRAW_AT  = 1e-3
WRITTEN  = ("v(out)", "i(vsupply)", "v(xdut.ring)", "v(vdd)")


# ------------------------------------------------------------------------------
# Synthetic decks
# ------------------------------------------------------------------------------

def clock(count, first=FIRST_S, period=PERIOD_S):
    return [first + k * period for k in range(count)]


def steps(start, edges):
    """A level that sits at start and steps to each (centre, level) in turn, each step EDGE_S wide."""
    points = [(0.0, start)]
    for centre, level in sorted(edges):
        points += [(centre - EDGE_S / 2, points[-1][1]), (centre + EDGE_S / 2, level)]
    return points


def shape(rises, pulses=()):
    """OUT over VDD, high up the ramp and low for half a period before each rise.

    Each pulse (start, level, width, back) steps to level and then to back.
    """
    edges = []
    for rise in rises:
        edges += [(rise - PERIOD_S / 2, 0.0), (rise, 1.0)]
    for start, level, width, back in pulses:
        edges += [(start, level), (start + width, back)]
    return steps(1.0, edges)


def drawn(rises):
    """DRAW_A over DRAW_S, starting DRAW_AT after each rise."""
    edges = []
    for rise in rises:
        edges += [(rise + DRAW_AT, DRAW_A), (rise + DRAW_AT + DRAW_S, 0.0)]
    return steps(0.0, edges)


def pwl(name, points):
    pairs = [f"{time:.12g} {level:.12g}" for time, level in points]
    rows = [" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    return "\n".join([f"{name} pwl(" + rows[0], *("+ " + row for row in rows[1:]), "+ )"])


def deck(rises, pulses=(), supply=VDD, written=WRITTEN, extra=""):
    stop = rises[-1] + PERIOD_S / 4
    step = PERIOD_S / 100
    return f"""\
* second reading, synthetic block
Vsupply vdd 0 pwl(0 0 {RAMP_S:g} {supply:.12g})
rload vdd 0 {LOAD_OHM:g}
{pwl("idraw vdd 0", drawn(rises))}
{extra}
xdut vdd 0 out synthetic

.subckt synthetic VDD VSS OUT
{pwl("vshape shape VSS", shape(rises, pulses))}
bout OUT VSS v = v(VDD) * v(shape)
bring ring VSS v = v(VDD) * (1 - v(shape))
.ends

.option gmin=1e-18
.control
set num_threads=1
tran {step:g} {stop:.12g} 0 {step:g}
write run.raw {" ".join(written)}
.endc
.end
"""


def simulate(folder, text):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so no raw file can be written")
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]
    raw = folder / "run.raw"
    assert raw.is_file(), (done.stdout + done.stderr)[-2000:]
    return raw


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("clean"), deck(clock(10)))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_frequency_and_power_by_hand(clean):
    # 10 rises 4 ms apart, and the first is start-up, so the window runs from
    # rise 2 to rise 10 and holds 8 periods over 32 ms, which is 250 Hz
    freq_hz = 8 / 32e-3

    # each period draws 1.2 V / 12 MOhm * 4 ms = 0.4 nC through the load and
    # 1 uA * 0.5 ms = 0.5 nC in its pulse, and 0.9 nC in 4 ms at 1.2 V is 270 nW
    charge_c = VDD / LOAD_OHM * PERIOD_S + DRAW_A * DRAW_S
    power_w = VDD * charge_c / PERIOD_S
    assert freq_hz == pytest.approx(250.0)
    assert power_w == pytest.approx(270e-9)

    found = reading.read(clean, VDD)
    assert found.freq_hz == pytest.approx(freq_hz, rel=1e-3)
    assert found.power_w == pytest.approx(power_w, rel=1e-3)
    assert found.periods == 8
    assert found.window_s == pytest.approx((FIRST_S + PERIOD_S, FIRST_S + 9 * PERIOD_S), rel=1e-6)
    assert found.supply_v == pytest.approx(VDD, abs=1e-9)


@pytest.mark.parametrize(("count", "periods"), [(5, None), (6, 4)])
def test_four_whole_periods_needed(tmp_path, count, periods):
    raw = simulate(tmp_path, deck(clock(count)))
    if periods is None:
        with pytest.raises(ReadingError, match="rises of OUT"):
            reading.read(raw, VDD)
    else:
        assert reading.read(raw, VDD).periods == periods


def test_supply_current_of_the_wrong_sign_fails(tmp_path):
    # 2 uA pushed into vdd outweighs the 0.1 uA load and the pulses
    raw = simulate(tmp_path, deck(clock(10), extra="iback 0 vdd 2u"))
    with pytest.raises(ReadingError, match="wrong sign"):
        reading.read(raw, VDD)


@pytest.mark.parametrize("missing", ["v(out)", "i(vsupply)", "v(vdd)"])
def test_missing_vector_is_named(tmp_path, missing):
    raw = simulate(tmp_path, deck(clock(10), written=[name for name in WRITTEN if name != missing]))
    with pytest.raises(ReadingError, match=re.escape(f"no {missing} vector")):
        reading.read(raw, VDD)


# ------------------------------------------------------------------------------
# Damaged files
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(ReadingError, match="no raw file"):
        reading.read(tmp_path / "run.raw", VDD)


@pytest.mark.parametrize("damage", ["half", "header", "tail"])
def test_damaged_copy_fails(clean, tmp_path, damage):
    # cut in half, cut inside the header, and 64 bytes of noise appended
    data = clean.read_bytes()
    noise = np.random.default_rng(130).integers(0, 256, 64, dtype=np.uint8).tobytes()
    damaged = {"half": data[:len(data) // 2], "header": data[:data.index(b"Variables:") + 20], "tail": data + noise}
    raw = tmp_path / "run.raw"
    raw.write_bytes(damaged[damage])
    with pytest.raises(ReadingError):
        reading.read(raw, VDD)


GARBLED_HEADER = b"""\
Title: * second reading
Plotname: Transient Analysis
Flags: real
No. Variables: five
No. Points: many
Variables:
\t0\ttime\ttime
Binary:
"""


@pytest.mark.parametrize("kind", ["random", "header", "empty"])
def test_garbled_raw_fails(tmp_path, kind):
    noise = np.random.default_rng(130).integers(0, 256, 4096, dtype=np.uint8).tobytes()
    raw = tmp_path / "run.raw"
    raw.write_bytes({"random": noise, "header": GARBLED_HEADER + noise, "empty": b""}[kind])
    with pytest.raises(ReadingError):
        reading.read(raw, VDD)


# ------------------------------------------------------------------------------
# Edges and window
# ------------------------------------------------------------------------------

def test_half_swing_glitch_is_no_period(tmp_path):
    # a spike to 0.6 VDD for 1 % of a period, in the middle of the low phase before rise 6
    rises = clock(10)
    raw = simulate(tmp_path, deck(rises, pulses=[(rises[5] - PERIOD_S / 4, 0.6, PERIOD_S / 100, 0.0)]))
    found = reading.read(raw, VDD)
    assert found.freq_hz == pytest.approx(1 / PERIOD_S, rel=1e-3)
    assert found.periods == 8


def test_dip_in_a_high_phase_is_no_period(tmp_path):
    # a dip to 0.3 VDD for 1 % of a period, in the middle of the high phase after rise 6
    rises = clock(10)
    raw = simulate(tmp_path, deck(rises, pulses=[(rises[5] + PERIOD_S / 4, 0.3, PERIOD_S / 100, 1.0)]))
    found = reading.read(raw, VDD)
    assert found.freq_hz == pytest.approx(1 / PERIOD_S, rel=1e-3)
    assert found.periods == 8


def test_full_swing_pulse_fails_the_period_check(tmp_path):
    rises = clock(10)
    raw = simulate(tmp_path, deck(rises, pulses=[(rises[5] - PERIOD_S / 4, 1.0, PERIOD_S / 100, 0.0)]))
    with pytest.raises(ReadingError, match="median"):
        reading.read(raw, VDD)


def test_long_start_up_period_is_left_out(tmp_path):
    # The first period after the ramp lasts 1.5 periods. A rise through VDD/2
    # up the ramp would also be counted if the ramp did not open the window.
    rises = [FIRST_S, *clock(9, first=FIRST_S + 1.5 * PERIOD_S)]
    found = reading.read(simulate(tmp_path, deck(rises)), VDD)
    assert found.freq_hz == pytest.approx(1 / PERIOD_S, rel=1e-3)
    assert found.periods == 8
    assert found.window_s[0] == pytest.approx(rises[1], rel=1e-6)


# ------------------------------------------------------------------------------
# Supply check
# ------------------------------------------------------------------------------

def test_run_at_another_supply_fails(clean):
    with pytest.raises(ReadingError, match="1.8 V"):
        reading.read(clean, 1.8)


@pytest.mark.parametrize(("supply", "passes"), [(1.2005, True), (1.2015, False)])
def test_supply_within_a_millivolt(tmp_path, supply, passes):
    raw = simulate(tmp_path, deck(clock(10), supply=supply))
    if passes:
        assert reading.read(raw, VDD).supply_v == pytest.approx(supply, abs=1e-9)
    else:
        with pytest.raises(ReadingError, match=re.escape("v(vdd) ends at 1.2015 V")):
            reading.read(raw, VDD)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

FIGURES = Reading(freq_hz=250.0, power_w=270e-9, periods=8, window_s=(7e-3, 39e-3), supply_v=1.2)


@pytest.mark.parametrize("figure", ["freq", "power"])
@pytest.mark.parametrize(("pct", "agrees"), [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_compare_at_the_limit(figure, pct, agrees):
    # a given figure of reading / 1.0101 puts the reading 1.01 % above it
    given = {"freq": FIGURES.freq_hz, "power": FIGURES.power_w}
    given[figure] /= 1 + pct / 100
    found = reading.compare(FIGURES, given["freq"], given["power"])
    assert getattr(found, f"{figure}_pct") == pytest.approx(pct, abs=1e-9)
    assert found.agrees is agrees


def test_compare_figures_by_hand():
    freq_pct, power_pct, agrees = reading.compare(FIGURES, 200.0, 300e-9, limit_pct=30.0)
    assert (freq_pct, power_pct) == (pytest.approx(25.0), pytest.approx(-10.0))
    assert agrees


@pytest.mark.parametrize("given", [0.0, -250.0, float("nan"), None])
def test_compare_against_no_figure_fails(given):
    with pytest.raises(ReadingError):
        reading.compare(FIGURES, given, 270e-9)


def test_reading_is_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        FIGURES.freq_hz = 1.0
