# ==============================================================================
# test_cell.py  Schmitt buffer trip and gate-capacitance readings
# ==============================================================================

import pathlib
import sys
import textwrap

import numpy as np
import pytest

from vernal_tick.studies import cell
from vernal_tick.studies.cell import CellError

CASES       = pathlib.Path(__file__).parent / "cases"
SCHMITT     = CASES / "cell_schmitt_schematic.spice"
LONG_BUFFER = CASES / "cell_long_buffer_schematic.spice"
SWEEP_UP    = CASES / "cell_sweep_tt_27c_1p2v_up.txt"
SWEEP_DOWN  = CASES / "cell_sweep_tt_27c_1p2v_down.txt"
VDD         = 1.2

# Trips taken from the fixture sweeps at the middle of the step that
# brackets each crossing:
#   up,   lines 635-636:  6.3400000000e-01  1.1807956661e+00
#                         6.3500000000e-01  1.3337288092e-05
#   down, lines 761-762:  4.4000000000e-01  2.8057987965e-01
#                         4.3900000000e-01  1.1999999402e+00
HAND_UPPER  = 0.6345
HAND_LOWER  = 0.4395
HAND_READING_V = 0.005


# ==============================================================================
# synthetic sweeps
# ==============================================================================

def _grid(vdd=VDD, direction="up"):
    swept = np.linspace(0, vdd, cell.expected_points(vdd))
    return swept if direction == "up" else swept[::-1]


def _sweep(trip, direction, vdd=VDD, slope=100.0):
    """OUT falling through VDD/2 as IN rises past trip, linear across the edge."""
    swept = _grid(vdd, direction)
    return swept, np.clip(vdd / 2 - slope * (swept - trip), 0, vdd)


def _write(path, swept, out):
    path.write_text("".join(f" {x:.10e}  {y:.10e} \n" for x, y in zip(swept, out)))
    return path


def test_trips_of_synthetic_sweeps():
    trips = cell.trip_points(_sweep(0.64, "up"), _sweep(0.40, "down"), VDD)
    assert trips.upper == pytest.approx(0.64, abs=1e-9)
    assert trips.lower == pytest.approx(0.40, abs=1e-9)
    assert trips.hysteresis == pytest.approx(0.24, abs=1e-9)


def test_sweeps_in_either_order_read_alike(tmp_path):
    up = _write(tmp_path / "a.txt", *_sweep(0.6123, "up"))
    down = _write(tmp_path / "b.txt", *_sweep(0.4321, "down"))
    assert cell.trip_points(up, down, VDD) == cell.trip_points(down, up, VDD)
    assert cell.trip_points(_sweep(0.6123, "up"), _sweep(0.4321, "down"), VDD) == \
        cell.trip_points(_sweep(0.4321, "down"), _sweep(0.6123, "up"), VDD)


def test_crossing_is_interpolated_between_points():
    swept = _grid()
    out = np.where(swept < 0.6405, VDD, 0.0)
    out[641] = 0.9
    trips = cell.trip_points((swept, out), _sweep(0.40, "down"), VDD)
    # 0.640 V reads 1.2 V, 0.641 V reads 0.9 V and 0.642 V reads 0 V
    assert trips.upper == pytest.approx(0.641 + 0.3 / 0.9 * 0.001, abs=1e-9)


def test_sweep_that_never_crosses_fails():
    swept = _grid()
    with pytest.raises(CellError, match="never crosses"):
        cell.trip_points((swept, np.full(swept.size, VDD)), _sweep(0.40, "down"), VDD)


def test_double_crossing_fails():
    swept, out = _sweep(0.64, "up")
    out[200:210] = 0.0
    with pytest.raises(CellError, match="crosses VDD/2 3 times"):
        cell.trip_points((swept, out), _sweep(0.40, "down"), VDD)


def test_swapped_sense_fails():
    swept, out = _sweep(0.64, "up")
    with pytest.raises(CellError, match="rises through VDD/2 on the up sweep"):
        cell.trip_points((swept, VDD - out), _sweep(0.40, "down"), VDD)
    swept, out = _sweep(0.40, "down")
    with pytest.raises(CellError, match="falls through VDD/2 on the down sweep"):
        cell.trip_points(_sweep(0.64, "up"), (swept, VDD - out), VDD)


def test_both_sweeps_in_one_direction_fail():
    with pytest.raises(CellError, match="both sweeps run up"):
        cell.trip_points(_sweep(0.64, "up"), _sweep(0.40, "up"), VDD)


def test_input_that_is_not_monotonic_fails():
    swept, out = _sweep(0.64, "up")
    swept = swept.copy()
    swept[[500, 501]] = swept[[501, 500]]
    with pytest.raises(CellError, match="not monotonic"):
        cell.trip_points((swept, out), _sweep(0.40, "down"), VDD)


@pytest.mark.parametrize("upper, lower, passes", [
    (0.6000, 0.6009, True),
    (0.6000, 0.6011, False),
])
def test_upper_under_lower_within_its_tolerance(upper, lower, passes):
    sweeps = (_sweep(upper, "up"), _sweep(lower, "down"))
    if passes:
        assert cell.trip_points(*sweeps, VDD).hysteresis == pytest.approx(upper - lower, abs=1e-9)
    else:
        with pytest.raises(CellError, match="under the lower trip"):
            cell.trip_points(*sweeps, VDD)


@pytest.mark.parametrize("offset, passes", [(0.0002, True), (0.0003, False)])
def test_sweep_ends_within_their_tolerance(offset, passes):
    swept, out = _sweep(0.64, "up")
    if passes:
        cell.trip_points((swept + offset, out), _sweep(0.40, "down"), VDD)
    else:
        with pytest.raises(CellError, match="IN runs from"):
            cell.trip_points((swept + offset, out), _sweep(0.40, "down"), VDD)


@pytest.mark.parametrize("hysteresis, passes", [(0.0009, True), (-0.0009, True), (0.0011, False)])
def test_long_buffer_hysteresis_within_its_tolerance(hysteresis, passes):
    trips = (cell.Trips(1.0, 0.344 + hysteresis, 0.344),)
    if passes:
        cell.check_inverter(trips)
    else:
        with pytest.raises(CellError, match="long buffer reads 1.1 mV of hysteresis"):
            cell.check_inverter(trips)


# ------------------------------------------------------------------------------
# Garbled files
# ------------------------------------------------------------------------------

def _garble(text, kind):
    lines = text.splitlines(keepends=True)
    if kind == "columns":
        lines[300] = lines[300].rstrip("\n") + " 1.0\n"
    elif kind == "text":
        lines[300] = " 3.0e-01  $&out\n"
    elif kind == "nan":
        lines[300] = " 3.0e-01  nan\n"
    elif kind == "short":
        lines = lines[:-1]
    elif kind == "stopped":
        lines = lines[:400]
    elif kind == "empty":
        lines = []
    return "".join(lines)


@pytest.mark.parametrize("kind, message", [
    ("columns", "3 columns"),
    ("text",    "unreadable"),
    ("nan",     "not finite"),
    ("short",   "1200 points, the sweep asks for 1201"),
    ("stopped", "400 points"),
    ("empty",   "no points"),
])
def test_garbled_sweep_file_fails(tmp_path, kind, message):
    good = _write(tmp_path / "up.txt", *_sweep(0.64, "up"))
    bad = tmp_path / "bad.txt"
    bad.write_text(_garble(good.read_text(), kind))
    down = _write(tmp_path / "down.txt", *_sweep(0.40, "down"))
    with pytest.raises(CellError, match=message):
        cell.trip_points(bad, down, VDD)


def test_missing_sweep_file_fails(tmp_path):
    down = _write(tmp_path / "down.txt", *_sweep(0.40, "down"))
    with pytest.raises(CellError, match="No such file"):
        cell.trip_points(tmp_path / "up.txt", down, VDD)


# ==============================================================================
# fixture against its bracketing lines
# ==============================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_fixture_trips_agree_with_the_hand_reading(order):
    trips = cell.trip_points(*[SWEEP_UP, SWEEP_DOWN][::order], VDD)
    assert trips.upper == pytest.approx(HAND_UPPER, abs=HAND_READING_V)
    assert trips.lower == pytest.approx(HAND_LOWER, abs=HAND_READING_V)
    assert trips.upper > trips.lower


def test_fixture_with_swapped_contents_fails(tmp_path):
    # the down sweep's OUT laid on the up sweep's IN: OUT rises on the rising sweep
    swept, _ = cell.read_sweep_file(SWEEP_UP)
    _, out = cell.read_sweep_file(SWEEP_DOWN)
    with pytest.raises(CellError, match="rises through VDD/2 on the up sweep"):
        cell.trip_points((swept, out), SWEEP_DOWN, VDD)


# ==============================================================================
# gate capacitance output
# ==============================================================================

def _cap_output(up="1.01764e-13", down="1.01276e-13", end=True, extra=""):
    text = "Circuit: * schmitt_buffer gate capacitance\n"
    if up is not None:
        text += f"cell_cap_up = {up}\n"
    if down is not None:
        text += f"cell_cap_down = {down}\n"
    return text + extra + (f"{cell.END_MARKER}\n" if end else "")


def test_gate_cap_output_is_read():
    assert cell.read_gate_cap(_cap_output()) == (pytest.approx(1.01764e-13), pytest.approx(1.01276e-13))


@pytest.mark.parametrize("text, message", [
    (_cap_output(up=None),                            "no cell_cap_up printed"),
    (_cap_output(down=None),                          "no cell_cap_down printed"),
    (_cap_output(up=""),                              "unreadable cell_cap_up"),
    (_cap_output(up="$&cell_cap_up"),                 "unreadable cell_cap_up"),
    (_cap_output(down="nan"),                         "not finite"),
    (_cap_output(down="inf"),                         "not finite"),
    (_cap_output(up="0"),                             "not positive"),
    (_cap_output(up="-1.0e-13"),                      "not positive"),
    (_cap_output(end=False),                          "end marker"),
    (_cap_output(extra="cell_cap_up = 1e-13\n"),      "printed twice"),
    (_cap_output(extra="Error: no such vector\n"),    "ngspice: Error"),
])
def test_bad_gate_cap_output_fails(text, message):
    with pytest.raises(CellError, match=message):
        cell.read_gate_cap(text)


@pytest.mark.parametrize("down, passes", [("1.104e-13", True), ("1.106e-13", False)])
def test_ramps_agree_within_their_tolerance(down, passes):
    # 1.0e-13 against 1.104e-13 is 9.9 % of their mean, against 1.106e-13 10.1 %
    text = _cap_output(up="1.0e-13", down=down)
    if passes:
        cell.read_gate_cap(text)
    else:
        with pytest.raises(CellError, match="more than 10 % apart"):
            cell.read_gate_cap(text)


# ==============================================================================
# hand figures
# ==============================================================================

def test_input_gates_of_the_cases():
    schmitt = cell.input_gates(SCHMITT.read_text(), cell.SCHMITT)
    long_buffer = cell.input_gates(LONG_BUFFER.read_text(), cell.LONG_BUFFER)
    assert schmitt == (cell.Gate("nfet_01v8", 0.42, 0.15, 1), cell.Gate("nfet_01v8", 0.42, 16, 2),
                       cell.Gate("pfet_01v8", 0.42, 0.15, 1), cell.Gate("pfet_01v8", 0.42, 16, 1))
    assert long_buffer == (cell.Gate("nfet_01v8", 0.42, 17.5, 2), cell.Gate("pfet_01v8", 0.42, 17.5, 1))
    assert cell.hand_gate_capacitance(schmitt).area_um2 == pytest.approx(20.286)
    assert cell.hand_gate_capacitance(long_buffer).area_um2 == pytest.approx(22.05)


def test_hand_figure_of_the_long_buffer():
    # Cox 8.32 fF/um2 (NMOS) and 8.16 fF/um2 (PMOS), 14.7 and 7.35 um2,
    # (1.2 - 0.513) / 1.2 and (1.2 - 0.888) / 1.2
    hand = cell.hand_gate_capacitance(cell.input_gates(LONG_BUFFER.read_text(), cell.LONG_BUFFER))
    assert cell.oxide_capacitance("nfet_01v8") == pytest.approx(8.325e-3, rel=1e-3)
    assert hand.channel_f == pytest.approx((8.325 * 14.7 * 0.6875 / 1.2 + 8.163 * 7.35 * 0.312 / 1.2) * 1e-15,
                                           rel=1e-3)
    assert hand.wiring_f == 0


def test_wiring_counts_the_output_twice():
    text = textwrap.dedent("""\
        .subckt schmitt_buffer IN OUT VDD VSS
        X0 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=16
        Cw0 IN OUT 3e-15
        Cw1 VDD IN 5e-15
        Cw2 OUT VSS 7e-15
        .ends schmitt_buffer
        """)
    assert cell.wiring_capacitance(text, cell.SCHMITT) == pytest.approx(11e-15)
    assert cell.input_gates(text, cell.SCHMITT) == (cell.Gate("pfet_01v8", 0.42, 16, 1),)


@pytest.mark.parametrize("text, message", [
    (".subckt long_buffer IN OUT VDD VSS\n", "no complete subcircuit"),
    (".subckt long_buffer IN OUT VDD\n.ends\n", "not IN OUT VDD VSS"),
    (".subckt long_buffer IN OUT VDD VSS\nX0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42\n.ends\n", "no W or L"),
    (".subckt long_buffer IN OUT VDD VSS\nX0 OUT IN VSS VSS sky130_fd_pr__nfet_05v0 w=1 l=1\n.ends\n", "1.8 V"),
    (".subckt long_buffer IN OUT VDD VSS\nX0 OUT VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "no device"),
])
def test_bad_netlist_fails(text, message):
    with pytest.raises(CellError, match=message):
        cell.input_gates(text, cell.LONG_BUFFER)


@pytest.mark.parametrize("hand, passes", [(0.76e-13, True), (0.74e-13, False), (2e-13, False), (0.5e-13, False)])
def test_hand_agreement_within_its_tolerance(hand, passes):
    if passes:
        assert cell.agreement(hand, 1e-13) == pytest.approx(-0.24)
    else:
        with pytest.raises(CellError, match="outside 25 %"):
            cell.agreement(hand, 1e-13)


# ==============================================================================
# runs on a stand-in ngspice
# ==============================================================================

STAND_IN = '''
import pathlib, re, sys
import numpy as np

LIMIT = None

deck = pathlib.Path(sys.argv[-1]).read_text()
vdd = float(re.search(r"^vdd vdd 0 (\\S+)$", deck, re.M).group(1))
schmitt = "schmitt_buffer" in deck.split("xdut", 1)[1].splitlines()[0]
sweep = re.search(r"^dc vin (\\S+) (\\S+) (\\S+)$", deck, re.M)
if sweep:
    start, stop, step = map(float, sweep.groups())
    swept = np.linspace(start, stop, int(round(abs(stop - start) / abs(step))) + 1)
    trip = (0.55 if step > 0 else 0.35) * vdd if schmitt else 0.45 * vdd
    out = np.clip(vdd / 2 - 100 * (swept - trip), 0, vdd)
    rows = list(zip(swept, out))[:LIMIT]
    pathlib.Path("sweep.txt").write_text("".join(f" {x:.10e}  {y:.10e}\\n" for x, y in rows))
else:
    value = 1.0e-13 if schmitt else 1.1e-13
    print(f"cell_cap_up = {value}")
    print(f"cell_cap_down = {value * 0.99}")
print("cell_end")
'''


@pytest.fixture
def stand_in(tmp_path, ngspice_stand_in):
    def install(limit=None):
        script = tmp_path / "stand_in.py"
        script.write_text(STAND_IN.replace("LIMIT = None", f"LIMIT = {limit}"))
        ngspice_stand_in(f'exec "{sys.executable}" "{script}" "$@"')
    return install


def test_study_on_a_stand_in(tmp_path, stand_in):
    stand_in()
    result = cell.study(SCHMITT, LONG_BUFFER, tmp_path / "study", processes=4)
    assert [point.vdd for point in result.trips] == list(cell.SUPPLIES)
    for point in result.trips:
        assert point.upper == pytest.approx(0.55 * point.vdd, abs=1e-9)
        assert point.lower == pytest.approx(0.35 * point.vdd, abs=1e-9)
    assert all(point.hysteresis == pytest.approx(0, abs=1e-9) for point in result.long_buffer_trips)
    assert result.schmitt_cap.mean_f == pytest.approx(0.995e-13)
    assert result.ratio == pytest.approx(1 / 1.1)
    assert any("schmitt_buffer / long_buffer" in line for line in cell.table(result))

    spiceinit = (tmp_path / "study" / "sweep" / "schmitt_buffer_1p2v_up" / ".spiceinit").read_text()
    assert "set num_threads=1" in spiceinit and "ngbehavior" not in spiceinit
    assert "set ngbehavior=hsa" in (tmp_path / "study" / "cap" / "long_buffer" / ".spiceinit").read_text()
    for deck in (tmp_path / "study").rglob("deck.spice"):
        assert "gmin=1e-18" in deck.read_text()


def test_stopped_sweep_fails(tmp_path, stand_in):
    stand_in(limit=700)
    with pytest.raises(CellError, match="700 points, the sweep asks for 1201"):
        cell.run_trips(cell.SCHMITT, SCHMITT, tmp_path, supplies=(1.2,))


def test_sweep_that_reports_an_error_fails(tmp_path, ngspice_stand_in):
    ngspice_stand_in("echo 'Error: The operating point could not be simulated successfully.'; echo cell_end")
    with pytest.raises(CellError, match="operating point could not be simulated"):
        cell.run_trips(cell.SCHMITT, SCHMITT, tmp_path, supplies=(1.2,))


def test_missing_netlist_fails_the_command(tmp_path, capsys):
    assert cell.main(["--netlist-folder", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "does not exist" in capsys.readouterr().err


# ==============================================================================
# ngspice runs of the schematic cases
# ==============================================================================

def test_hand_figures_agree_with_the_transient(tmp_path):
    found = cell.run_gate_caps({cell.SCHMITT: SCHMITT, cell.LONG_BUFFER: LONG_BUFFER}, tmp_path, processes=2)
    for capacitance in found.values():
        assert abs(capacitance.hand_share) <= cell.HAND_AGREEMENT
    assert found[cell.SCHMITT].mean_f == pytest.approx(101.5e-15, rel=0.05)
    assert found[cell.LONG_BUFFER].mean_f == pytest.approx(110e-15, rel=0.05)


def test_thresholds_match_an_operating_point(tmp_path):
    found = cell.run_threshold(tmp_path)
    for model, value in cell.THRESHOLD_V.items():
        assert found[model] == pytest.approx(value, abs=0.002)


def test_sweeps_repeat_the_fixture(tmp_path):
    trips, = cell.run_trips(cell.SCHMITT, SCHMITT, tmp_path, supplies=(VDD,), processes=2)
    fixture = cell.trip_points(SWEEP_UP, SWEEP_DOWN, VDD)
    assert trips.upper == pytest.approx(fixture.upper, abs=1e-4)
    assert trips.lower == pytest.approx(fixture.lower, abs=1e-4)
