# ==============================================================================
# test_sizing.py  sizing model, its readings and its cross-checks
# ==============================================================================

import dataclasses
import pathlib

import numpy as np
import pytest

from vernal_tick import devices
from vernal_tick.primitives.inverter_cell import Size
from vernal_tick.sizing import decks, design as sizes, grid, model, reading, runs, transient
from vernal_tick.sizing.decks import Point

ROOT = pathlib.Path(__file__).resolve().parent.parent
TYPICAL = grid.TYPICAL


# ==============================================================================
# synthetic tables
# ==============================================================================

def _sweep_text(vectors, vdd, step, columns):
    voltage = np.linspace(0, vdd, int(round(vdd / step)) + 1)
    lines = [" v-sweep " + " ".join(vectors)]
    for index, v in enumerate(voltage):
        lines.append(" ".join(f"{value:.8e}" for value in [v] + [column(v) for column in columns]))
    return "\n".join(lines) + "\n", voltage


def _ideal_point(vdd=1.2, trip=0.6, discharge=100e-12, node_f=100e-15, pull_up=1e-6):
    """A ring of equal nodes: constant discharge and capacitance, a sharp stage trip."""
    sharp = lambda v: vdd if v < trip else 0.0
    tables = {
        "transfer": [sharp, lambda v: 0.0],
        "pull_up": [lambda v: pull_up if v < trip else 0.0],
        "ring_node": [lambda v: -discharge, lambda v: 0.0],
        "buffer_node": [lambda v: -discharge, lambda v: 0.0],
        "buffer": [lambda v: vdd if v < vdd / 2 else 0.0, lambda v: 0.0],
    }
    sweeps = {}
    for file, _, step, vectors in decks.SWEEPS:
        text, voltage = _sweep_text(vectors, vdd, step, tables[file])
        rows = np.loadtxt(text.splitlines()[1:])
        sweeps[file] = reading.Sweep(rows[:, 0], {name: rows[:, k + 1] for k, name in enumerate(vectors)})
    levels = np.array(Point("tt", 27, vdd).levels())
    flat = np.full(levels.size, node_f)
    capacitance = {"level": levels, "ring": flat, "buffer_node": flat, "out": np.full(levels.size, 1e-18),
                   "buffer_gate": np.full(levels.size, 10e-15), "mim": np.full(levels.size, 20e-15)}
    charge = reading.Sweep(np.array([0.0, vdd]), {"charge": np.zeros(2)})
    return reading.PointData(vdd, sweeps, capacitance, charge)


def _write_run(folder, point, skip=None, cap_lines=None, extra=""):
    """A corner's run folder as ngspice leaves it, with one point built from synthetic tables."""
    tables = folder / point.name
    tables.mkdir(parents=True, exist_ok=True)
    for file, _, step, vectors in decks.SWEEPS:
        if file == skip:
            continue
        columns = [lambda v: 1e-12 * (1 + v)] * len(vectors)
        text, _ = _sweep_text(vectors, point.vdd, step, columns)
        (tables / f"{file}.txt").write_text(text)
    if skip != decks.CHARGE_FILE:
        time = np.linspace(0, decks.RAMP_S, 401)
        ramp = ["time " + " ".join(decks.CHARGE_VECTORS)]
        ramp += [f"{t:.8e} {point.vdd * (1 - t / decks.RAMP_S):.8e} 1.0e-15" for t in time]
        (tables / f"{decks.CHARGE_FILE}.txt").write_text("\n".join(ramp) + "\n")
    levels = point.levels() if cap_lines is None else point.levels()[:cap_lines]
    caps = "\n".join(f"cap {level:g} 2e-13 1.5e-13 1e-15 1e-14 2e-14" for level in levels)
    (folder / "ngspice.out").write_text(f"Circuit: sizing\n{decks.BEGIN_MARKER} {point.name}\n{caps}\n"
                                        f"{extra}{decks.END_MARKER} {point.name}\n")


def _read(folder, point):
    text = (folder / "ngspice.out").read_text()
    return reading.read_point(folder / point.name, point, reading.point_section(text, point))


# ==============================================================================
# model logic
# ==============================================================================

def test_fall_time_by_hand():
    # t = C dV / I = 100 fF * 0.5 V / 100 pA = 0.5 ms
    voltage = np.linspace(0, 1.2, 241)
    node = model.Node(voltage, np.full(241, 100e-15), np.full(241, 100e-12), np.zeros(241))
    assert node.time(0.7) - node.time(1.2) == pytest.approx(0.5e-3, rel=1e-6)
    assert node.level_after(1.2, 0.25e-3) == pytest.approx(0.95, abs=1e-6)


def test_period_and_power_by_hand():
    # Five falls of 0.6 V at 1 V/ms, so 3 ms; each node swings 1.2 V on 100 fF
    data = _ideal_point()
    prediction = model.predict(data, 0.0, 0.0)
    assert prediction.period == pytest.approx(3.0e-3, rel=0.02)
    switching = 5 * 100e-15 * 1.2 * 1.2 / prediction.period * 1e9
    assert prediction.power["ring_nw"] == pytest.approx(switching, rel=0.02)
    assert prediction.trip == pytest.approx(0.6, abs=0.002)
    assert prediction.flags == []


def test_wiring_slows_the_ring():
    slow = model.predict(_ideal_point(), 100e-15, 100e-15)
    assert slow.period == pytest.approx(6.0e-3, rel=0.02)


def test_node_that_never_falls_is_stuck():
    data = _ideal_point(discharge=-1e-12)
    prediction = model.predict(data, 0.0, 0.0)
    assert "stuck" in prediction.flags
    assert prediction.frequency is None


def test_stage_trip_and_gain():
    vin = np.linspace(0, 1.2, 1201)
    vout = 1.2 / (1 + np.exp((vin - 0.6) / 0.01))
    trip, gain = model.stage_trip(vin, vout)
    assert trip == pytest.approx(0.6, abs=1e-4)
    assert gain == pytest.approx(-30.0, rel=0.01)


def test_transfer_without_crossing_fails():
    vin = np.linspace(0, 1.2, 101)
    with pytest.raises(model.ModelError):
        model.stage_trip(vin, np.full(101, 1.2))


@pytest.mark.parametrize("gain, flagged", [(-2.0, True), (-2.01, False), (2.0, True), (-1.0, True)])
def test_gain_flag_limit(gain, flagged):
    assert model.locks(gain) is flagged


@pytest.mark.parametrize("margin, flagged", [(0.1499, True), (0.150, False), (-0.1, True)])
def test_swing_flag_limit(margin, flagged):
    assert model.swing_short(margin) is flagged


# ==============================================================================
# goals and worst points
# ==============================================================================

def _row(point, frequency=30.0, power=0.05, gain=-50.0, margin=0.3, mim_ff=30.0, gate_ff=10.0):
    prediction = model.Prediction(point.vdd, 0.7, gain, 0.45, [0.0] * 5, [point.vdd] * 5, [1.0] * 5,
                                  None if frequency is None else 1 / frequency, margin, margin + 0.1,
                                  {"total_nw": power}, {"mim_ff": mim_ff, "buffer_gate_ff": gate_ff}, [])
    return grid.Row(point, prediction, 1.0)


def _goal(goal_list, name):
    return next(goal for goal in goal_list if goal.name == name)


def _rows(**typical):
    return [_row(TYPICAL, **typical), _row(grid.FAST_HOT, frequency=100.0, power=5.0),
            _row(Point("fs", 0, 1.0), frequency=2.0, power=0.01)]


@pytest.mark.parametrize("frequency, met", [(25.0, True), (24.99, False), (50.0, True), (50.01, False)])
def test_typical_frequency_limits(frequency, met):
    assert _goal(grid.goals(_rows(frequency=frequency)), "frequency at tt").met is met


@pytest.mark.parametrize("frequency, met", [(1.5, True), (1.499, False)])
def test_slowest_frequency_limit(frequency, met):
    rows = _rows() + [_row(Point("ss", 0, 1.0), frequency=frequency)]
    assert _goal(grid.goals(rows), "slowest frequency").met is met


@pytest.mark.parametrize("frequency, met", [(20000 / 3, True), (6667.0, False)])
def test_fastest_frequency_limit(frequency, met):
    rows = _rows() + [_row(Point("sf", 60, 1.8), frequency=frequency)]
    assert _goal(grid.goals(rows), "fastest frequency").met is met


@pytest.mark.parametrize("power, met", [(0.1, True), (0.1001, False)])
def test_typical_power_limit(power, met):
    assert _goal(grid.goals(_rows(power=power)), "power at tt").met is met


def test_fast_hot_power_limit():
    rows = _rows()
    rows[1] = _row(grid.FAST_HOT, frequency=100.0, power=10.01)
    assert not _goal(grid.goals(rows), "power at ff hot").met


@pytest.mark.parametrize("ratio, met", [(1.5, True), (1.49, False)])
def test_load_rule_limit(ratio, met):
    rows = _rows(mim_ff=10.0 * ratio)
    assert _goal(grid.goals(rows), "load over buffer gate").met is met


def test_stuck_point_misses_the_range():
    rows = _rows() + [_row(Point("ss", 0, 1.0), frequency=None)]
    goal = _goal(grid.goals(rows), "slowest frequency")
    assert not goal.met and goal.figure == "none" and goal.where == "ss, 0 C, 1 V"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    slow = _row(Point("fs", 0, 1.0), frequency=2.0, gain=-40.0, margin=0.2)
    fast = _row(Point("sf", 60, 1.8), frequency=500.0, gain=-60.0, margin=0.4)
    rows = [slow, fast][::order]
    assert grid.worst(rows, lambda row: row.prediction.frequency) is slow
    assert grid.worst(rows, lambda row: row.prediction.frequency, least=False) is fast
    assert grid.worst(rows, lambda row: abs(row.prediction.gain)) is slow
    assert grid.worst(rows, lambda row: row.prediction.margin) is slow


def test_area_goals():
    parts = {"stages_um2": 2300.0, "loads_um2": 201.0, "buffer_um2": 300.0, "routing_um2": 1000.0,
             "total_um2": 5001.0}
    goal_list = grid.goals(_rows(), parts)
    assert _goal(goal_list, "stage area").met
    assert not _goal(goal_list, "load area").met
    assert not _goal(goal_list, "block area").met


class _Box:
    def __init__(self, width_um, height_um):
        self.width, self.height = round(width_um / 0.005), round(height_um / 0.005)

    def extent(self):
        return self


@pytest.mark.parametrize("side, loads", [
    (9.1, 0.0),
    # 1 um west margin and 1 um each side: 28 x 27 um against a 20 x 20 um stage, four tiles
    (25.0, 4 * (28.0 * 27.0 - 400.0)),
])
def test_area_counts_tiles_only_past_their_stage(monkeypatch, side, loads):
    cells = {"sizing_stage": _Box(20.0, 20.0), "sizing_buffer": _Box(10.0, 10.0)}
    monkeypatch.setattr(grid.inverter_cell, "layout", lambda name, *args, **kwargs: cells[name])
    parts = grid.area(dataclasses.replace(sizes.centred(), load=sizes.Mim(side, side)))
    assert parts["stages_um2"] == pytest.approx(5 * 400.0)
    assert parts["loads_um2"] == pytest.approx(loads)
    assert parts["total_um2"] == pytest.approx(2000.0 + loads + 100.0 + 1000.0)


# ==============================================================================
# readings that must fail
# ==============================================================================

def test_synthetic_run_is_read(tmp_path):
    point = Point("tt", 27, 1.2)
    _write_run(tmp_path, point)
    data = _read(tmp_path, point)
    assert set(data.sweeps) == {file for file, _, _, _ in decks.SWEEPS}
    assert data.capacitance["ring"][0] == pytest.approx(2e-13)


@pytest.mark.parametrize("fault, message", [
    ({"skip": "pull_up"},                       "missing"),
    ({"skip": decks.CHARGE_FILE},               "missing"),
    ({"cap_lines": 12},                         "12 capacitance lines"),
    ({"extra": "Error: unknown subckt\n"},      "ngspice"),
    ({"extra": "doAnalyses: TRAN:  Timestep too small\n"}, "ngspice"),
])
def test_broken_run_fails(tmp_path, fault, message):
    point = Point("tt", 27, 1.2)
    _write_run(tmp_path, point, **fault)
    with pytest.raises(reading.ReadError, match=message):
        _read(tmp_path, point)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("v(out_t)", "v(out)"),               "columns"),
    (lambda text: "\n".join(text.splitlines()[:-5]) + "\n",          "rows"),
    (lambda text: text.replace("1.00100000e-12", "nan", 1),          "not finite"),
    (lambda text: text.replace("1.00100000e-12", "1.0e-1x", 1),      "unreadable"),
    (lambda text: "",                                                 "empty"),
])
def test_garbled_sweep_fails(tmp_path, change, message):
    point = Point("tt", 27, 1.2)
    _write_run(tmp_path, point)
    path = tmp_path / point.name / "transfer.txt"
    path.write_text(change(path.read_text()))
    with pytest.raises(reading.ReadError, match=message):
        _read(tmp_path, point)


def test_buffer_charge_with_a_repeated_time(tmp_path):
    point = Point("tt", 27, 1.2)
    _write_run(tmp_path, point)
    path = tmp_path / point.name / f"{decks.CHARGE_FILE}.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + [lines[99]] + lines[100:]) + "\n")
    charge = _read(tmp_path, point).buffer_charge
    assert charge.columns["charge"][-1] == pytest.approx(1e-16, rel=1e-6)


def test_buffer_charge_by_hand(tmp_path):
    # 1 fA for 0.1 s leaves 0.1 fC on the buffer input
    point = Point("tt", 27, 1.2)
    _write_run(tmp_path, point)
    charge = _read(tmp_path, point).buffer_charge
    assert charge.columns["charge"][-1] == pytest.approx(1e-16, rel=1e-6)
    assert charge.columns["charge"][0] == pytest.approx(0.0, abs=1e-22)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:150],                                           "149 rows"),
    (lambda lines: lines[:1] + lines[1:][::-1],                           "time does not rise"),
    (lambda lines: [lines[0]] + [" ".join([row.split()[0], "0.6", row.split()[2]]) for row in lines[1:]],
     "does not fall"),
    (lambda lines: [lines[0].replace("i(vin_q)", "i(vdd_q)")] + lines[1:], "columns"),
])
def test_garbled_buffer_charge_fails(tmp_path, change, message):
    point = Point("tt", 27, 1.2)
    _write_run(tmp_path, point)
    path = tmp_path / point.name / f"{decks.CHARGE_FILE}.txt"
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(reading.ReadError, match=message):
        _read(tmp_path, point)


def test_missing_end_marker_fails(tmp_path):
    point = Point("tt", 27, 1.2)
    _write_run(tmp_path, point)
    out = tmp_path / "ngspice.out"
    out.write_text(out.read_text().replace(f"{decks.END_MARKER} {point.name}", ""))
    with pytest.raises(reading.ReadError, match="end marker"):
        _read(tmp_path, point)


def _two_points():
    cool, hot = Point("tt", 0, 1.2), Point("tt", 60, 1.2)
    text = ""
    for point, value in ((cool, "1e-13"), (hot, "3e-13")):
        caps = "\n".join(f"cap {level:g} {value} 1.5e-13 1e-15 1e-14 2e-14" for level in point.levels())
        text += f"{decks.BEGIN_MARKER} {point.name}\n{caps}\n{decks.END_MARKER} {point.name}\n"
    return cool, hot, text


def test_each_point_reads_its_own_section():
    cool, hot, text = _two_points()
    for point, value in ((cool, 1e-13), (hot, 3e-13)):
        section = reading.point_section(text, point)
        assert reading.read_capacitance(section, point.levels())["ring"][0] == pytest.approx(value)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(f"{decks.BEGIN_MARKER} tt_60c_1p2v\n", ""),       "no begin marker"),
    (lambda text: text + f"{decks.BEGIN_MARKER} tt_60c_1p2v\n",                  "printed 2 times"),
    (lambda text: text + f"{decks.END_MARKER} tt_60c_1p2v\n",                    "printed 2 times"),
    (lambda text: text.replace(f"{decks.END_MARKER} tt_60c_1p2v\n", ""),         "end marker"),
    (lambda text: f"{decks.END_MARKER} tt_60c_1p2v\n" + text.replace(f"{decks.END_MARKER} tt_60c_1p2v\n", ""),
     "end marker"),
    (lambda text: text.replace(f"{decks.END_MARKER} tt_0c_1p2v", "Error: no such vector\n"
                                                                f"{decks.END_MARKER} tt_0c_1p2v"), "ngspice"),
])
def test_broken_section_fails(change, message):
    cool, hot, text = _two_points()
    with pytest.raises(reading.ReadError, match=message):
        reading.point_section(change(text), hot)


def test_group_deck_refuses_mixed_corners_and_repeats():
    library = "kit.lib.spice"
    with pytest.raises(ValueError, match="more than one corner"):
        decks.group_deck(sizes.centred(), [TYPICAL, Point("ff", 27, 1.2)], library)
    with pytest.raises(ValueError, match="repeated"):
        decks.group_deck(sizes.centred(), [TYPICAL, TYPICAL], library)
    with pytest.raises(ValueError, match="at least one"):
        decks.group_deck(sizes.centred(), [], library)


def test_group_deck_sets_each_point():
    points = [Point("tt", 0, 1.0), TYPICAL]
    text = decks.group_deck(sizes.centred(), points, "kit.lib.spice")
    control = text.split(".control")[1]
    assert control.count("option temp=0") == 1 and control.count("option temp=27") == 1
    assert "dc vin_s 0 1.2 0.001" in control and "alter vdd_t dc = 1.2" in control
    assert "alter @vin_q[pwl] = [ 0 1.2 0.1 0 ]" in control
    assert control.index(f"{decks.BEGIN_MARKER} tt_0c_1v") < control.index("wrdata tt_0c_1v/transfer.txt")


def test_negative_node_capacitance_fails(tmp_path):
    point = Point("tt", 27, 1.2)
    _write_run(tmp_path, point)
    out = tmp_path / "ngspice.out"
    lowest = f"cap {point.levels()[0]:g} "
    out.write_text(out.read_text().replace(lowest + "2e-13", lowest + "-2e-13"))
    with pytest.raises(reading.ReadError, match="ring capacitance"):
        _read(tmp_path, point)


COUNTS  = "transient_rises = 9\ntransient_settled_low = 0.002\n"
FIGURES = COUNTS + "transient_frequency = 30\ntransient_power = 0.1\ntransient_low = 0.01\n"
STOPPED = "transient_rises = 2\ntransient_settled_low = 0.81\ntransient_end\n"


@pytest.mark.parametrize("text, message", [
    (FIGURES.replace("transient_frequency = 30\n", "") + "transient_end\n",         "no frequency"),
    (FIGURES.replace("transient_low = 0.01\n", "") + "transient_end\n",             "no low"),
    (FIGURES.replace("transient_rises = 9\n", "") + "transient_end\n",              "no rises"),
    (FIGURES.replace("transient_settled_low = 0.002\n", "") + "transient_end\n",    "no settled_low"),
    (FIGURES.replace("rises = 9", "rises = 2") + "transient_end\n",                  "figures printed with only 2"),
    (FIGURES,                                                                        "end marker"),
    (FIGURES + "transient_frequency = 31\ntransient_end\n",                          "twice"),
    (FIGURES.replace("= 30", "= 0") + "transient_end\n",                             "not positive"),
    (FIGURES.replace("= 30", "= 3x") + "transient_end\n",                            "unreadable"),
    ("Error: measure first (WHEN) : out of interval\n" + FIGURES + "transient_end\n", "ngspice"),
    ("Error: measure first (WHEN) : out of interval\n" + STOPPED,                     "ngspice"),
])
def test_transient_output_fails(text, message):
    with pytest.raises(transient.TransientError, match=message):
        transient.read(text)


def test_transient_output_read():
    assert transient.read(FIGURES + "transient_end\n") == (30.0, 0.1, 0.01)


def test_stopped_ring_gives_its_count():
    with pytest.raises(transient.Stopped) as stopped:
        transient.read(STOPPED)
    assert (stopped.value.rises, stopped.value.settled_low) == (2.0, 0.81)


def test_stopped_ring_fails_where_not_allowed(tmp_path, ngspice_stand_in):
    ngspice_stand_in(f"printf '{STOPPED}'")
    job = runs.Job(tmp_path / "run", "* stopped\n.end\n")
    with pytest.raises(transient.Stopped):
        transient.run_many([job])
    assert isinstance(transient.run_many([job], stopped_ok=True)[0], transient.Stopped)


@pytest.mark.parametrize("script, message", [
    ("exit 1",         "exit status 1"),
    ("kill -KILL $$",  "signal"),
])
def test_broken_ngspice_run_fails(tmp_path, ngspice_stand_in, script, message):
    ngspice_stand_in(script)
    with pytest.raises(runs.RunError, match=message):
        runs.run_all([runs.Job(tmp_path / "run", "* empty\n.end\n")])


def test_jobs_in_one_folder_fail(tmp_path, ngspice_stand_in):
    ngspice_stand_in("exit 0")
    jobs = [runs.Job(tmp_path / "run", "* one\n.end\n"), runs.Job(tmp_path / "other" / ".." / "run", "* two\n.end\n")]
    with pytest.raises(runs.RunError, match="share a run folder"):
        runs.run_all(jobs)
    assert not (tmp_path / "run").exists()


def test_hung_ngspice_run_fails(tmp_path, monkeypatch, ngspice_stand_in):
    ngspice_stand_in("sleep 30")
    monkeypatch.setattr(runs, "RUN_TIMEOUT_S", 0.5)
    with pytest.raises(runs.RunError, match="no result within"):
        runs.run_all([runs.Job(tmp_path / "run", "* empty\n.end\n")])


def test_refused_size_is_refused_by_the_model(tmp_path):
    refused = dataclasses.replace(sizes.centred(), buffer_down=Size(w=0.42, l=20.0, series=2, column=True))
    with pytest.raises(devices.SizeError, match="at ss"):
        grid.evaluate(refused, [TYPICAL], tmp_path / "runs", cache=ROOT / "build" / "model_range")
    assert not (tmp_path / "runs").exists()


def test_mim_size_refused():
    with pytest.raises(devices.SizeError):
        sizes.Mim(w=0.9, l=5.0)
    with pytest.raises(devices.SizeError):
        sizes.Mim(w=5.0, l=5.0025)


# ==============================================================================
# against ngspice
# ==============================================================================

@pytest.fixture(scope="module")
def typical_row(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing")
    return grid.evaluate(sizes.centred(), [TYPICAL], folder)[0], grid.point_folder(folder, TYPICAL)


@pytest.fixture(scope="module")
def typical_transient(tmp_path_factory, typical_row):
    folder = tmp_path_factory.mktemp("transient")
    return transient.run(sizes.centred(), TYPICAL, folder, ROOT / "netlist", typical_row[0].prediction.period)


def test_centred_design_is_what_the_netlists_hold():
    for cell, mosfets in (("osc_a_stage", sizes.centred().stage_devices()),
                          ("long_buffer", sizes.centred().buffer_devices())):
        text = (ROOT / "netlist" / f"{cell}.spice").read_text()
        for device in mosfets:
            line = next(line for line in text.splitlines() if line.startswith(f"X{device.name} "))
            assert f" L={device.l:g} " in line, (cell, device.name)
            assert f" W={device.w * device.nf:g} " in line, (cell, device.name)
            assert f" nf={device.nf} " in line, (cell, device.name)


def test_trip_and_gain_against_the_dc_curve(typical_row):
    row, folder = typical_row
    table = np.loadtxt(folder / "transfer.txt", skiprows=1)
    vin, vout = table[:, 0], table[:, 1]
    vdd = TYPICAL.vdd

    # Reading of the curve: the inputs at which the output passes 90 % and 10 %
    upper = vin[np.nonzero(vout < 0.9 * vdd)[0][0]]
    lower = vin[np.nonzero(vout < 0.1 * vdd)[0][0]]
    trip_read = 0.5 * (upper + lower)
    gain_read = -0.8 * vdd / max(lower - upper, 1e-3)

    assert row.prediction.trip == pytest.approx(trip_read, abs=0.02)
    assert row.prediction.gain < 0
    assert row.prediction.gain == pytest.approx(gain_read, rel=0.4)


def test_frequency_against_transient(typical_row, typical_transient):
    assert typical_row[0].prediction.frequency == pytest.approx(typical_transient.frequency, rel=0.3)


def test_power_against_transient(typical_row, typical_transient):
    assert typical_row[0].prediction.power["total_nw"] == pytest.approx(typical_transient.power_nw, rel=0.3)


def test_frequency_barely_moves_with_gmin(tmp_path, typical_row, typical_transient):
    finer = transient.run(sizes.centred(), TYPICAL, tmp_path, ROOT / "netlist",
                          typical_row[0].prediction.period, gmin="1e-20")
    assert finer.frequency == pytest.approx(typical_transient.frequency, rel=0.05)


# ==============================================================================
# grouped runs against the per-point decks
# ==============================================================================

# Sizes of the committed per-point decks, and their sweeps, whose pull-up table
# ran at 2 mV in a sweep of its own.
PER_POINT_DESIGN = dataclasses.replace(
    sizes.centred(), header=Size(w=2.0, l=0.15), pull_up=Size(w=0.42, l=1.0), starve=Size(w=10.0, l=0.5, nf=28),
    pull_down=Size(w=0.42, l=0.15), buffer_up=Size(w=0.42, l=17.5, series=1, column=True),
    buffer_down=Size(w=0.42, l=17.5, series=2, column=True), load=sizes.Mim(9.1, 9.1))
PER_POINT_SWEEPS = tuple((file, source, 0.002 if file == "pull_up" else step, vectors)
                         for file, source, step, vectors in decks.SWEEPS)
EQUAL_POINTS = (TYPICAL, Point("ff", 0, 1.8))
EQUAL_FIGURES = {
    "frequency":    lambda p: p.frequency,
    "total power":  lambda p: p.power["total_nw"],
    "ring power":   lambda p: p.power["ring_nw"],
    "buffer power": lambda p: p.power["buffer_nw"],
    "leakage":      lambda p: p.power["leakage_nw"],
    "stage trip":   lambda p: p.trip,
    "gain":         lambda p: p.gain,
    "buffer trip":  lambda p: p.buffer_trip,
    "margin":       lambda p: p.margin,
}
GAIN_MISS = pytest.mark.xfail(strict=True, reason=(
    "listed miss: the stage gain, a 1 mV difference of the transfer curve at gains of 60 to 100, reads 0.89 % "
    "lower at tt, 27 C, 1.2 V since the transfer shares its sweep with the pull-up and the buffer "
    "(doc/sizing.rst section 4)"))


def _predict(folder, point, text, design, sweeps=decks.SWEEPS):
    data = reading.read_point(folder, point, text, sweeps=sweeps)
    return model.predict(data, design.ring_wiring_f(), design.buffer_wiring_f())


@pytest.fixture(scope="module")
def per_point_and_grouped(tmp_path_factory):
    """Predictions of the committed per-point decks, of one-point grouped decks and of grouped runs."""
    folder = tmp_path_factory.mktemp("grouped")
    library = str(devices.model_library())
    jobs = []
    for point in EQUAL_POINTS:
        deck = (ROOT / "tests" / "cases" / f"sizing_point_{point.name}.spice").read_text()
        assert PER_POINT_DESIGN.label() in deck
        jobs.append(runs.Job(folder / "per_point" / point.name, deck.replace("{library}", library)))
    jobs += [runs.Job(folder / "alone" / point.name, decks.group_deck(PER_POINT_DESIGN, [point], library),
                      (point.name,)) for point in EQUAL_POINTS]
    outcomes = runs.run_all(jobs, processes=2)

    # The per-point decks read their lowest capacitance level at 0 V, taken here as the 1 mV level.
    per_point, alone = {}, {}
    for point, outcome in zip(EQUAL_POINTS, outcomes):
        text = outcome.text.replace("\ncap 0 ", f"\ncap {decks.CAP_FLOOR_V:g} ")
        per_point[point] = _predict(outcome.folder, point, text, PER_POINT_DESIGN, PER_POINT_SWEEPS)
    for point, outcome in zip(EQUAL_POINTS, outcomes[len(EQUAL_POINTS):]):
        alone[point] = _predict(outcome.folder / point.name, point, reading.point_section(outcome.text, point),
                                PER_POINT_DESIGN)

    # each point sits after another of its corner, so the grouped run has altered its sources
    grid_points = [Point("tt", 0, 1.0), TYPICAL, Point("ff", 60, 1.0), Point("ff", 0, 1.8)]
    rows = grid.evaluate(PER_POINT_DESIGN, grid_points, folder / "grouped", processes=2)
    return per_point, alone, {row.point: row.prediction for row in rows}


@pytest.mark.parametrize("point", EQUAL_POINTS, ids=lambda point: point.name)
@pytest.mark.parametrize("figure", EQUAL_FIGURES)
def test_grouped_run_equals_the_same_deck_alone(per_point_and_grouped, point, figure):
    _, alone, grouped = per_point_and_grouped
    read = EQUAL_FIGURES[figure]
    assert read(grouped[point]) == pytest.approx(read(alone[point]), rel=1e-6)


@pytest.mark.parametrize("point", [pytest.param(TYPICAL, id=TYPICAL.name, marks=GAIN_MISS),
                                   pytest.param(Point("ff", 0, 1.8), id="ff_0c_1p8v")])
def test_grouped_gain_equals_per_point_deck(per_point_and_grouped, point):
    per_point, _, grouped = per_point_and_grouped
    assert grouped[point].gain == pytest.approx(per_point[point].gain, rel=1e-3)


@pytest.mark.parametrize("point", EQUAL_POINTS, ids=lambda point: point.name)
@pytest.mark.parametrize("figure", [name for name in EQUAL_FIGURES if name != "gain"])
def test_grouped_run_equals_per_point_deck(per_point_and_grouped, point, figure):
    per_point, _, grouped = per_point_and_grouped
    read = EQUAL_FIGURES[figure]
    assert read(grouped[point]) == pytest.approx(read(per_point[point]), rel=1e-3)
