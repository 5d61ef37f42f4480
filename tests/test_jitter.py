# ==============================================================================
# test_jitter.py  noise densities, source sizing, jitter bench and estimate
# ==============================================================================

import math
import os
import re
import shutil
import subprocess

import numpy
import pytest

import synthetic
from synthetic import BENCHES, EDGE_S, RAMP_S
from vernal_tick.jitter import estimate, noise, sources
from vernal_tick.jitter import __main__ as jitter_run
from vernal_tick.jitter.noise import NoiseError

DECK      = "jitter.sp"
FIGURES   = ("period_jitter_ppm", "jitter_periods", "jitter_freq_hz")
NO_FIGURE = "jitter bench: too few periods on OUT and no figures printed"
NO_SUPPLY = "jitter bench: the sources are sized at another supply and no figures printed"
PERIODS   = 100

# pytest.approx holds 1e-12 as an absolute tolerance unless told, which would
# pass any density, current or capacitance here, so every comparison sets abs=0.

# inner nets of the extracted wake_osc that the bench's sources reach
INNER = ("ring", "xring_n1", "xring_n2", "xring_n3", "xring_n4",
         "xring_x1_foot", "xring_x2_foot", "xring_x3_foot", "xring_x4_foot", "xring_x5_foot")


# ------------------------------------------------------------------------------
# Spectrum reading
# ------------------------------------------------------------------------------

def spectrum_file(tmp_path, rows):
    path = tmp_path / "spectrum.txt"
    path.write_text("".join(f" {frequency:.6e}\t{value:.6e}\n" for frequency, value in rows))
    return path


def flat_rows(value=1e-15, low=1.0, high=1e5, slope=None):
    rows, frequency = [], low
    while frequency <= high * 1.0001:
        rows.append((frequency, value * (1 if slope is None else (frequency / low) ** slope)))
        frequency *= 10 ** 0.1
    return rows


def test_flat_spectrum_gives_its_density(tmp_path):
    frequency, values = noise.read_spectrum(spectrum_file(tmp_path, flat_rows(2e-15)))
    density, spread = noise.flat_density(frequency, values, (20, 1000))
    assert density == pytest.approx(4e-30, rel=1e-5, abs=0)
    assert spread == pytest.approx(1.0, rel=1e-5, abs=0)


def test_sloped_spectrum_past_the_flat_ratio_fails(tmp_path):
    # 1/f in power spreads 50 times over 20 Hz to 1 kHz
    frequency, values = noise.read_spectrum(spectrum_file(tmp_path, flat_rows(1e-15, slope=-0.5)))
    with pytest.raises(NoiseError, match="not flat"):
        noise.flat_density(frequency, values, (20, 1000))


def test_spread_just_inside_and_just_past_the_flat_ratio(tmp_path):
    frequency = [20.0, 100.0, 1000.0]
    inside = [1.0, 1.0, math.sqrt(noise.FLAT_RATIO * 0.999)]
    past = [1.0, 1.0, math.sqrt(noise.FLAT_RATIO * 1.001)]
    assert noise.flat_density(numpy.array(frequency), numpy.array(inside), (20, 1000))[1] < noise.FLAT_RATIO
    with pytest.raises(NoiseError, match="not flat"):
        noise.flat_density(numpy.array(frequency), numpy.array(past), (20, 1000))


def test_band_outside_the_spectrum_fails(tmp_path):
    frequency, values = noise.read_spectrum(spectrum_file(tmp_path, flat_rows(high=500)))
    with pytest.raises(NoiseError, match="does not cover"):
        noise.flat_density(frequency, values, (20, 1000))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(NoiseError, match="no noise spectrum"):
        noise.read_spectrum(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "too few"),
    (" 1.0e+00\t2.0e-15\n 2.0e+00\n", "two columns"),
    (" 1.0e+00\t2.0e-15\n 2.0e+00\tnan\n", "not a frequency"),
    (" 1.0e+00\t2.0e-15\n 2.0e+00\tabc\n", "unreadable"),
    (" 2.0e+00\t2.0e-15\n 1.0e+00\t2.0e-15\n", "do not rise"),
])
def test_garbled_spectrum_fails(tmp_path, text, message):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(NoiseError, match=message):
        noise.read_spectrum(path)


def test_deck_that_ngspice_refuses_fails(tmp_path):
    with pytest.raises(NoiseError, match="exited|error"):
        noise.run_deck("* broken\nxm d g s b no_such_model\n.control\nop\n.endc\n.end\n", "broken", tmp_path)


@pytest.mark.parametrize("log, message", [
    ("", "found 0"),
    ("noise_drain_current 1e-11\nnoise_drain_current 1e-11\n", "found 2"),
    ("noise_drain_current abc\n", "unreadable"),
    ("noise_drain_current inf\n", "not finite"),
])
def test_unreadable_drain_current_fails(log, message):
    with pytest.raises(NoiseError, match=message):
        noise.read_current(log)


# ------------------------------------------------------------------------------
# Conversion to the source amplitude
# ------------------------------------------------------------------------------

def test_amplitude_of_a_worked_density():
    # 2 a^2 step = S, so a = sqrt(4e-31 / 1e-3) = 2e-14 A at a 500 us step
    assert noise.amplitude(4e-31, 500e-6) == pytest.approx(2e-14, rel=1e-12, abs=0)


def test_step_twice_as_long_gives_amplitude_over_root_two():
    short = noise.amplitude(3.8e-31, 500e-6)
    assert noise.amplitude(3.8e-31, 1e-3) == pytest.approx(short / math.sqrt(2), rel=1e-12, abs=0)


@pytest.mark.parametrize("density, step", [(0.0, 1e-3), (-1e-30, 1e-3), (math.nan, 1e-3), (1e-30, 0.0)])
def test_amplitude_refuses_what_is_not_positive(density, step):
    with pytest.raises(NoiseError):
        noise.amplitude(density, step)


def ngspice_output(tmp_path, deck):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-1000:] + done.stderr[-1000:]
    return done.stdout + done.stderr


def test_amplitude_against_a_filtered_source(tmp_path):
    # Second simulation of the conversion: held Gaussian samples into 1 ohm
    # parallel with 20 us give a variance of S R / (4 C) for a one-sided S.
    density, step, tau = 1e-24, 1e-6, 20e-6
    rms = noise.amplitude(density, step)
    output = ngspice_output(tmp_path, "\n".join([
        "* held samples into an RC",
        ".option seed=3 gmin=1e-18",
        f"vnz nz 0 dc 0 trrandom(2 {step:g} 0 {rms:.6e} 0)",
        "bi 0 x i=v(nz)", "r x 0 1", f"c x 0 {tau:g}",
        ".control", "set num_threads=1",
        f"tran {step:g} 40m 0 {step:g}",
        "meas tran xrms rms v(x) from=1m to=40m",
        'echo "variance $&xrms"', ".endc", ".end", ""]))
    measured = float(re.search(r"^variance (\S+)$", output, re.MULTILINE)[1]) ** 2
    assert measured == pytest.approx(density / (4 * tau), rel=0.1, abs=0)


# ------------------------------------------------------------------------------
# .noise of the kit's devices
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def starved():
    return noise.measure(sources.STARVED, sources.CORNER, sources.TEMPERATURE, sources.BAND_HZ)


STARVED_SHOT_MISS = pytest.mark.xfail(strict=True, reason=(
    "listed miss: the kit's nfet_01v8 (tnoimod 1) gives the starved NMOS 3.83e-31 A^2/Hz at VDS 0.962 V and "
    "24.6 pA, tt, 27 C, 0.049 of 2qI (7.87e-30 A^2/Hz), where a device in weak inversion carries full shot noise; "
    "the bench's sources follow .noise as the specification's row asks (doc/wake_osc.rst section 3.7)"))


@STARVED_SHOT_MISS
def test_starved_density_within_20_pct_of_2qi(starved):
    assert starved.density == pytest.approx(starved.shot, rel=0.2, abs=0)


def test_starved_density_is_the_committed_sizing_figure(starved):
    # guards the deck, its reading and its bias together against a factor of 2
    assert starved.current == pytest.approx(2.4555e-11, rel=0.01, abs=0)
    assert starved.density == pytest.approx(3.8279e-31, rel=0.01, abs=0)


def test_committed_sources_equal_a_fresh_noise_run(starved):
    switch = noise.measure(sources.SWITCH, sources.CORNER, sources.TEMPERATURE, sources.BAND_HZ)
    committed = sources.current((synthetic.ROOT / sources.TESTBENCH).read_text())
    assert committed == sources.block(starved, switch)
    bench = (BENCHES / DECK).read_text()
    assert committed in bench


def test_block_replaced_once_and_refused_twice():
    text = f"a\n{sources.BEGIN}\nold\n{sources.END}\nb\n"
    assert sources.replace(text, f"{sources.BEGIN}\nnew\n{sources.END}\n") == \
        f"a\n{sources.BEGIN}\nnew\n{sources.END}\nb\n"
    with pytest.raises(NoiseError, match="found 2"):
        sources.replace(text + text, "x\n")
    with pytest.raises(NoiseError, match="found 0"):
        sources.current("a\nb\n")


# ------------------------------------------------------------------------------
# Bench on synthetic waveforms
# ------------------------------------------------------------------------------

def jittered(lengths, delay=0.0):
    """OUT over VDD, high up the ramp, then one period of each length, rising at its start and falling at half."""
    points, begin = [(0.0, 1.0)], RAMP_S + delay
    points += [(begin - EDGE_S / 2, 1.0), (begin + EDGE_S / 2, 0.0)]
    begin += 0.5e-3
    for length in lengths:
        points += [(begin - EDGE_S / 2, 0.0), (begin + EDGE_S / 2, 1.0)]
        points += [(begin + length / 2 - EDGE_S / 2, 1.0), (begin + length / 2 + EDGE_S / 2, 0.0)]
        begin += length
    return points


def bench_run(tmp_path, points, vdd=None, inner=INNER):
    """ngspice's exit status and output for the committed deck around a synthetic block with the inner nets given."""
    circuit = synthetic.circuit(points)
    kept = "".join(f"r_{net} {net} VSS 1meg\n" for net in inner if net != "ring")
    circuit = circuit.replace(".ends\n", kept + ".ends\n", 1)
    text = (BENCHES / DECK).read_text()
    text, count = synthetic.DUT_LINE.subn(lambda match: circuit, text)
    assert count == 1
    text, count = synthetic.END_LINE.subn("", text)
    assert count == 1
    if vdd is not None:
        text += f".param vdd={vdd}\n"
    (tmp_path / ".spiceinit").write_text(synthetic.SPICEINIT)
    (tmp_path / DECK).write_text(text + ".end\n")
    ngspice = shutil.which("ngspice") or pytest.fail("ngspice is not on PATH")
    done = subprocess.run([ngspice, "-b", DECK], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    return done.returncode, done.stdout + done.stderr


def bench_output(tmp_path, points, vdd=None):
    code, output = bench_run(tmp_path, points, vdd)
    assert code == 0, output[-2000:]
    for line in output.splitlines():
        assert not re.match(r"\s*(Error|ERROR|Fatal)\b|.*failed!|.*no such vector", line), line
    return output


def test_bench_reads_a_known_jitter(tmp_path):
    # periods of 1 ms +- 1 ms * 1e-3 in turn: a sample deviation of
    # 1e-3 * sqrt(100 / 99) over their mean
    lengths = [1e-3 * (1 + 1e-3 * (-1) ** k) for k in range(PERIODS + 8)]
    found = synthetic.read_figures(bench_output(tmp_path, jittered(lengths)), FIGURES)
    assert found["period_jitter_ppm"] == pytest.approx(1e3 * math.sqrt(PERIODS / (PERIODS - 1)), rel=0.01)
    assert found["jitter_periods"] == PERIODS
    assert found["jitter_freq_hz"] == pytest.approx(1e3, rel=1e-4, abs=0)


def test_bench_reads_one_long_period_where_it_stands(tmp_path):
    # one period 5 % long, at the start and at the end of the counted ones
    for at in (1, PERIODS):
        lengths = [1e-3] * (PERIODS + 8)
        lengths[at] = 1.05e-3
        folder = tmp_path / f"at_{at}"
        folder.mkdir()
        found = synthetic.read_figures(bench_output(folder, jittered(lengths)), FIGURES)
        mean = (PERIODS * 1e-3 + 0.05e-3) / PERIODS
        deviation = math.sqrt(((1.05e-3 - mean) ** 2 + (PERIODS - 1) * (1e-3 - mean) ** 2) / (PERIODS - 1))
        assert found["period_jitter_ppm"] == pytest.approx(1e6 * deviation / mean, rel=0.01, abs=0)


def test_bench_with_too_few_periods_prints_nothing(tmp_path):
    output = bench_output(tmp_path, jittered([1e-3] * (PERIODS - 1)))
    assert not set(synthetic.printed(output)) & set(FIGURES)
    assert NO_FIGURE in output


def test_bench_with_a_still_out_prints_nothing(tmp_path):
    output = bench_output(tmp_path, [(0.0, 1.0), (RAMP_S, 1.0)])
    assert not set(synthetic.printed(output)) & set(FIGURES)
    assert NO_FIGURE in output


def test_bench_at_another_supply_prints_nothing(tmp_path):
    output = bench_output(tmp_path, jittered([1e-3] * (PERIODS + 8)), vdd=1.8)
    assert not set(synthetic.printed(output)) & set(FIGURES)
    assert NO_SUPPLY in output


def test_bench_on_a_block_without_the_inner_nets_fails(tmp_path):
    # a netlist that lost its inner net names leaves the sources on nets of
    # their own, which must void the run rather than read the floor
    code, output = bench_run(tmp_path, jittered([1e-3] * (PERIODS + 8)), inner=("ring",))
    assert code != 0
    assert "singular matrix" in output
    assert not set(synthetic.printed(output)) & set(FIGURES)


# ------------------------------------------------------------------------------
# Hand estimate
# ------------------------------------------------------------------------------

def test_estimate_of_worked_figures():
    # 400 fF over 0.5 V at 20 pA is 10 ms a fall; five falls of S T / 2 with
    # S = 4e-31 give 1e-32 C^2, so 5 us over 50 ms, 100 ppm
    falls = estimate.fall_times([400e-15] * 5, 0.5, 20e-12)
    assert falls == pytest.approx([10e-3] * 5, rel=1e-12, abs=0)
    assert estimate.period_jitter_ppm(4e-31, 20e-12, falls) == pytest.approx(100, rel=1e-9, abs=0)


def test_estimate_does_not_depend_on_the_order_of_unequal_falls():
    early = estimate.period_jitter_ppm(4e-31, 20e-12, [5e-3, 15e-3, 10e-3])
    late = estimate.period_jitter_ppm(4e-31, 20e-12, [15e-3, 5e-3, 10e-3])
    assert early == pytest.approx(late, rel=1e-12, abs=0)
    assert early == pytest.approx(1e6 * math.sqrt(4e-31 * 30e-3 / 2) / 20e-12 / 30e-3, rel=1e-12, abs=0)


@pytest.mark.parametrize("density, current, falls", [
    (0.0, 20e-12, [1e-3]), (4e-31, 0.0, [1e-3]), (4e-31, 20e-12, []), (4e-31, 20e-12, [1e-3, -1e-3]),
])
def test_estimate_refuses_what_is_not_positive(density, current, falls):
    with pytest.raises(NoiseError):
        estimate.period_jitter_ppm(density, current, falls)


@pytest.mark.parametrize("capacitances, swing, current", [([], 0.5, 1e-12), ([1e-13], 0.0, 1e-12),
                                                           ([1e-13], 0.5, -1e-12), ([0.0], 0.5, 1e-12)])
def test_fall_times_refuse_what_is_not_positive(capacitances, swing, current):
    with pytest.raises(NoiseError):
        estimate.fall_times(capacitances, swing, current)


@pytest.mark.parametrize("bench, hand, held", [(100, 199, True), (199, 100, True), (100, 201, False),
                                                (201, 100, False)])
def test_agreement_within_a_factor_of_two_in_both_orders(bench, hand, held):
    assert jitter_run.agree(bench, hand) is held


def test_node_capacitance_of_a_known_capacitor(tmp_path):
    netlist = tmp_path / "wake_osc.spice"
    netlist.write_text("\n".join([
        ".subckt wake_osc VDD VSS OUT", "rout OUT VSS 1meg",
        "c1 xring_n2 VSS 300f", "r1 xring_n2 VSS 1g",
        "c2 ring VSS 100f", "r2 ring VSS 1g", ".ends", ""]))
    farads = estimate.capacitance(netlist, "xring_n2", 0.96, 1.2, "tt", 27)
    assert farads == pytest.approx(300e-15, rel=0.01, abs=0)


def test_node_capacitance_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(NoiseError, match="no netlist"):
        estimate.capacitance(tmp_path / "absent.spice", "ring", 0.96, 1.2, "tt", 27)


@pytest.mark.parametrize("log, message", [("", "found 0"), ("node_capacitance -1e-13\n", "not positive"),
                                          ("node_capacitance x\n", "unreadable")])
def test_unreadable_capacitance_fails(log, message):
    with pytest.raises(NoiseError, match=message):
        estimate.read_capacitance(log)


def test_silent_bench_zeroes_both_amplitudes(tmp_path):
    folder = jitter_run.silent_bench(BENCHES, tmp_path / "silent")
    text = (folder / DECK).read_text()
    assert ".param noise_starved=0\n" in text and ".param noise_switch=0\n" in text
    before = (BENCHES / DECK).read_text().splitlines()
    changed = [line for old, line in zip(before, text.splitlines()) if old != line]
    assert len(changed) == 2
