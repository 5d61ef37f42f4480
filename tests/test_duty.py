# ==============================================================================
# test_duty.py  duty attempts, their netlists and their figures
# ==============================================================================

import pathlib

import numpy as np

import pytest

from vernal_tick import devices
from vernal_tick.studies import duty, sweep
from vernal_tick.studies.duty import HOT, TYPICAL
from vernal_tick.studies.values import Point, StudyError

NETLISTS = pathlib.Path(__file__).resolve().parent.parent / "netlist"
LIMITS   = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "wake_osc.limits.toml"
FS_COLD  = Point(1.8, 0, "fs")


@pytest.fixture
def sizes(monkeypatch):
    """Sizes checked by the model-range check, which stands aside here."""
    seen = []
    monkeypatch.setattr(devices, "validate", lambda model, w, l, nf=1, cache=None: seen.append((model, w, l)))
    return seen


def written(attempt, tmp_path):
    folder = duty.write_netlists(attempt, tmp_path / attempt.name, NETLISTS)
    return {path.name: path.read_text() for path in folder.glob("*.spice")}


def lines_of(text, name):
    return [line for line in duty.subcircuits(text)[name].splitlines() if line.strip()]


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def test_base_is_the_committed_schematic(tmp_path, sizes):
    files = written(duty.BASE, tmp_path)
    assert sorted(files) == sorted(path.name for path in NETLISTS.glob("*.spice"))
    for name, text in files.items():
        first, rest = text.split("\n", 1)
        assert first == "** written by vernal_tick.studies.duty from netlist/, attempt base"
        assert rest.rstrip() == (NETLISTS / name).read_text().rstrip()
    assert sizes == []


def test_trip_buffer(tmp_path, sizes):
    files = written(duty.TRIP, tmp_path)
    for name in ("long_buffer.spice", "wake_osc.spice"):
        body = lines_of(files[name], "long_buffer")
        pmos = [line for line in body if "pfet" in line]
        column = [line for line in body if "nfet" in line and " IN " in line]
        assert len(pmos) == 1 and "L=0.15 " in pmos[0] and pmos[0].startswith("XMP1 OUT IN VDD VDD")
        assert [line.split()[1:4] for line in column] == [["OUT", "IN", "n_mid1"], ["n_mid1", "IN", "n_mid2"],
                                                           ["n_mid2", "IN", "VSS"]]
        assert all("L=17.5 " in line for line in column)
    assert lines_of(files["wake_osc.spice"], "osc_a") == lines_of((NETLISTS / "osc_a.spice").read_text(), "osc_a")
    assert ("pfet_01v8", 0.42, 0.15) in sizes and ("nfet_01v8", 0.42, 17.5) in sizes


def test_loads_moved(tmp_path, sizes):
    files = written(duty.LOADS, tmp_path)
    for name in ("osc_a.spice", "wake_osc.spice"):
        tiles = [line.split()[1] for line in lines_of(files[name], "osc_a") if line.endswith("mim_tile")]
        assert tiles == ["n1", "n2", "n2", "n4"]
    assert lines_of(files["wake_osc.spice"], "long_buffer") == \
        lines_of((NETLISTS / "long_buffer.spice").read_text(), "long_buffer")


def test_latch_block(tmp_path, sizes):
    text = written(duty.LATCH, tmp_path)["wake_osc.spice"]
    block = lines_of(text, "wake_osc")
    assert "xring n1 n2 n3 n4 ring VDD VSS osc_a_taps" in block
    assert "xlatch n1 n2 n3 n4 ring OUT VDD VSS rise_latch" in block
    assert "long_buffer" not in duty.subcircuits(text)
    latch = lines_of(text, "rise_latch")
    set_column = [line.split()[1:4] for line in latch if line.startswith("XMSN")]
    reset_column = [line.split()[1:4] for line in latch if line.startswith("XMRN")]
    assert set_column == [["set_b", "N1", "s_1"], ["s_1", "N2", "s_2"], ["s_2", "N4", "VSS"]]
    assert reset_column == [["reset_b", "N5", "r_1"], ["r_1", "N3", "VSS"]]


def test_loads_refused(sizes):
    with pytest.raises(StudyError):
        duty.osc_a((1, 1, 1, 1))
    with pytest.raises(StudyError):
        duty.osc_a((1, 1, -1, 1, 0))


def test_missing_subcircuit():
    with pytest.raises(StudyError):
        duty.replace_subcircuit(".subckt other A B\n.ends\n", ".subckt long_buffer IN OUT VDD VSS\n.ends")


def test_folder_without_block(tmp_path, sizes):
    (tmp_path / "source").mkdir()
    (tmp_path / "source" / "osc_a.spice").write_text((NETLISTS / "osc_a.spice").read_text())
    with pytest.raises(StudyError):
        duty.write_netlists(duty.BASE, tmp_path / "out", tmp_path / "source")


# ------------------------------------------------------------------------------
# Trip points
# ------------------------------------------------------------------------------

def sweep_file(path, vdd, out):
    steps = round(vdd / duty.TRIP_STEP)
    lines = []
    for index in range(steps + 1):
        swept = index * duty.TRIP_STEP
        lines.append(f"{swept:.6e} {out(swept):.6e}")
    path.write_text("\n".join(lines) + "\n")


def test_trip_read(tmp_path):
    sweep_file(tmp_path / "trip.txt", 1.8, lambda v: 1.8 if v < 0.7425 else 0.0)
    assert duty.read_trip(tmp_path / "trip.txt", 1.8) == pytest.approx(0.7425, abs=duty.TRIP_STEP)


@pytest.mark.parametrize("case", ["missing", "garbled", "no_fall", "short_sweep"])
def test_trip_refused(tmp_path, case):
    path = tmp_path / "trip.txt"
    if case == "garbled":
        path.write_text("0 1.8\nzero volts\n")
    elif case == "no_fall":
        sweep_file(path, 1.8, lambda v: 1.8)
    elif case == "short_sweep":
        sweep_file(path, 1.0, lambda v: 1.8 if v < 0.5 else 0.0)
    with pytest.raises(StudyError):
        duty.read_trip(path, 1.8)


def test_trip_deck_pins_point(tmp_path):
    deck = duty.trip_deck(tmp_path / "wake_osc.spice", "latch", FS_COLD, "/kit/sky130.lib.spice")
    assert ".lib /kit/sky130.lib.spice fs" in deck and ".temp 0" in deck and "vdd vdd 0 1.8" in deck
    assert "xdut 0 0 vdd 0 in out vdd 0 rise_latch" in deck and "gmin=1e-18" in deck


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

GOOD = {"freq_tt": 25.0, "freq_range": 25.0, "power_tt": 0.1, "power_ff_hot": 10.0, "vol": 0.0,
        "voh": 99.0, "startup": 1.0, "edges_per_period": (1.0, 1.0), "duty": 45.0,
        "osc_a_ring_low": 0.5, "osc_a_ring_high": 1.8}


def all_rows(changes=None):
    rows = {point: dict(GOOD) for point in sweep.CORNER_POINTS + (TYPICAL,)}
    for point, values in (changes or {}).items():
        rows[point].update(values)
    return rows


def trips(value=0.75, changes=None):
    found = {("base", point): value for point in sweep.CORNER_POINTS if point.vdd == 1.8}
    found.update({("base", point): trip for point, trip in (changes or {}).items()})
    return found


def summary(changes=None, trip_changes=None):
    return duty.summarize(duty.BASE, all_rows(changes), trips(changes=trip_changes), duty.limits(LIMITS))


def test_clean_rows_miss_nothing():
    assert summary().misses == {}


@pytest.mark.parametrize("row, point, value", [
    ("freq_tt", TYPICAL, 9.99), ("freq_tt", TYPICAL, 1000.01),
    ("freq_range", FS_COLD, 0.499), ("power_tt", TYPICAL, 1.001), ("power_ff_hot", HOT, 50.01),
    ("vol", FS_COLD, 10.01), ("voh", FS_COLD, 89.99), ("startup", FS_COLD, 3.01),
    ("edges_per_period", FS_COLD, (1.0, 2.0)), ("edges_per_period", TYPICAL, (0.0, 1.0)),
])
def test_row_just_past_its_limit(row, point, value):
    found = summary({point: {row: value}}).misses
    assert list(found) == [row] and found[row] == [(point, value)]


def test_row_at_its_limit():
    assert summary({TYPICAL: {"power_tt": 1.0}, HOT: {"power_ff_hot": 50.0}, FS_COLD: {"voh": 90.0}}).misses == {}


def test_missing_figure_is_a_miss():
    rows = all_rows()
    del rows[FS_COLD]["vol"]
    assert duty.summarize(duty.BASE, rows, trips(), duty.limits(LIMITS)).misses["vol"] == [(FS_COLD, None)]


@pytest.mark.parametrize("first, second", [(30.0, 55.0), (55.0, 30.0)])
def test_duty_extremes_in_both_orders(first, second):
    one, other = sweep.CORNER_POINTS[0], sweep.CORNER_POINTS[-1]
    found = summary({one: {"duty": first}, other: {"duty": second}})
    assert found.duty_least == (30.0, one if first == 30.0 else other)
    assert found.duty_greatest == (55.0, other if second == 55.0 else one)
    assert not found.in_window


def test_window_edges():
    assert summary({FS_COLD: {"duty": 40.0}, HOT: {"duty": 60.0}}).in_window
    assert not summary({FS_COLD: {"duty": 39.99}}).in_window
    assert not summary({HOT: {"duty": 60.01}}).in_window


def test_duty_missing_at_a_point():
    rows = all_rows()
    del rows[FS_COLD]["duty"]
    found = duty.summarize(duty.BASE, rows, trips(), duty.limits(LIMITS))
    assert found.duty_missing == (FS_COLD,) and not found.in_window


@pytest.mark.parametrize("low_trip", [0.62, 1.70])
def test_worst_margin_either_side(low_trip):
    other = Point(1.8, 60, "ff")
    found = summary(trip_changes={FS_COLD: low_trip, other: 0.70})
    if low_trip < 1.0:
        assert found.margin[1] == FS_COLD and found.margin[0] == pytest.approx(0.12)
    else:
        assert found.margin[1] == FS_COLD and found.margin[0] == pytest.approx(0.10)


def test_missing_run_or_trip():
    rows = all_rows()
    del rows[HOT]
    with pytest.raises(StudyError):
        duty.summarize(duty.BASE, rows, trips(), duty.limits(LIMITS))
    found = trips()
    del found[("base", FS_COLD)]
    with pytest.raises(StudyError):
        duty.summarize(duty.BASE, all_rows(), found, duty.limits(LIMITS))


def test_limits_refused(tmp_path):
    with pytest.raises(StudyError):
        duty.limits(tmp_path / "none.toml")
    (tmp_path / "short.toml").write_text('[[spec]]\nname = "vol"\nfigure = "tran.vol_pct"\nmax = 10\n')
    with pytest.raises(StudyError):
        duty.limits(tmp_path / "short.toml")


def test_table_names_its_run():
    text = duty.table([summary({FS_COLD: {"duty": 12.0}, TYPICAL: {"power_tt": 2.0}})], "signoff sim on commit abc1234")
    assert "signoff sim on commit abc1234" in text
    assert "12.0 % (fs, 0 C, 1.8 V)" in text and "power_tt at 1 point" in text
    assert text.rstrip().endswith("none.")


# ------------------------------------------------------------------------------
# Timing of the ring nodes
# ------------------------------------------------------------------------------

VDD, STAGE_TRIP, BUFFER_TRIP = 1.2, 0.7, 0.4
FALLS = (0.15, 0.16, 0.15, 0.17, 0.12)
LAGS  = (0.05, 0.04, 0.05, 0.06, 0.05)


def ring_waveforms(path, periods=4, step=1e-4, columns=None):
    """A five-node ring of sharp rises and straight falls, with OUT read from node 5 at the buffer trip."""
    events = {node: [] for node in range(5)}
    time, rising = 0.0, 0
    starts = {node: [] for node in range(5)}
    for _ in range(periods * 5):
        events[rising].append(time)
        falling = (rising + 1) % 5
        starts[falling].append(time)
        time += FALLS[falling]
        time += LAGS[falling]
        rising = (falling + 1) % 5
    grid = np.arange(0.0, time, step)

    def level(node, at):
        rises = [moment for moment in events[node] if moment <= at]
        falls = [moment for moment in starts[node] if moment <= at]
        if not falls or (rises and rises[-1] >= falls[-1]):
            return VDD if rises else 0.0
        slope = (VDD - STAGE_TRIP) / FALLS[node]
        return max(0.0, VDD - (at - falls[-1]) * slope)

    nodes = np.array([[level(node, at) for at in grid] for node in range(5)])
    out = np.where(nodes[4] < BUFFER_TRIP, VDD, 0.0)
    order = [out, nodes[4], nodes[0], nodes[1], nodes[2], nodes[3]] if columns is None else columns(out, nodes)
    path.write_text("\n".join(" ".join(f"{grid[index]:.8e} {value[index]:.6e}" for value in order)
                              for index in range(len(grid))) + "\n")


def test_timing_of_a_known_ring(tmp_path):
    ring_waveforms(tmp_path / "nodes.txt")
    found = duty.read_timing(tmp_path / "nodes.txt", VDD, STAGE_TRIP, BUFFER_TRIP)
    assert found.period == pytest.approx(sum(FALLS) + sum(LAGS), abs=3e-4)
    assert found.falls == pytest.approx(FALLS, abs=1e-3)
    assert found.lags == pytest.approx(LAGS, abs=1e-3)
    below = LAGS[4] + FALLS[1] + LAGS[1] + FALLS[3] + LAGS[3]
    late = (STAGE_TRIP - BUFFER_TRIP) / (VDD - STAGE_TRIP) * FALLS[4]
    assert found.below == pytest.approx(below, abs=1e-3)
    assert found.late == pytest.approx(late, abs=1e-3)
    assert found.duty == pytest.approx(below - late, abs=1e-3)


def test_timing_refused(tmp_path):
    with pytest.raises(StudyError):
        duty.read_timing(tmp_path / "none.txt", VDD, STAGE_TRIP, BUFFER_TRIP)
    ring_waveforms(tmp_path / "short.txt", periods=1)
    with pytest.raises(StudyError):
        duty.read_timing(tmp_path / "short.txt", VDD, STAGE_TRIP, BUFFER_TRIP)
    ring_waveforms(tmp_path / "few.txt", columns=lambda out, nodes: [out, nodes[4], nodes[0], nodes[1], nodes[2]])
    with pytest.raises(StudyError):
        duty.read_timing(tmp_path / "few.txt", VDD, STAGE_TRIP, BUFFER_TRIP)


def test_node_bench(tmp_path):
    from synthetic import BENCHES
    folder = duty.node_bench(BENCHES, tmp_path / "benches")
    before = (BENCHES / "tran.sp").read_text().splitlines()
    after = (folder / "tran.sp").read_text().splitlines()
    assert [line for line in after if line not in before] == \
        ["  wrdata nodes.txt v(out) v(xdut.ring) v(xdut.xring.n1) v(xdut.xring.n2) v(xdut.xring.n3) v(xdut.xring.n4)"]
    (tmp_path / "bare").mkdir()
    (tmp_path / "bare" / "tran.sp").write_text("* no figures\n")
    with pytest.raises(StudyError):
        duty.node_bench(tmp_path / "bare", tmp_path / "out")


@pytest.mark.parametrize("trip, tagged", [(0.650, False), (0.649, True)])
def test_margin_under_the_hazard_floor(trip, tagged):
    text = duty.table([summary(trip_changes={FS_COLD: trip})], "run")
    assert ("under 150 mV" in text) == tagged
