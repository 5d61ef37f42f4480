# ==============================================================================
# test_crossings.py  capacitor corners beside the transistor corners
# ==============================================================================

import pathlib

import pytest

from vernal_tick.studies import cell, crossings, duty, sweep, values
from vernal_tick.studies.crossings import Crossing
from vernal_tick.studies.values import Point, StudyError

ROOT   = pathlib.Path(__file__).resolve().parents[1]
LIMITS = duty.limits(ROOT / "signoff" / "wake_osc.limits.toml")

TRAN_LINES = """\
freq_hz = 1.2353e+00
power_nw = 4.1085e-03
vol_pct = 8.6579e-09
voh_pct = 9.9999e+01
duty_pct = 3.4845e+01
start_periods = 8.4882e-01
edges_per_period = 1.0000e+00
edges_per_period = 1.0000e+00
"""


def run_log(folder, bench, text, name="fs_cap_high_temp_0.0_vdd_1.0"):
    run = pathlib.Path(folder) / "spec" / bench / name
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.log").write_text(text)
    return folder


HERE = Point(1.0, 0, "fs_cap_high")


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def test_committed_configuration_holds_the_plan():
    found = crossings.crossings(ROOT / "signoff" / "crossings.toml")
    assert [(crossing.process, crossing.cap, crossing.point.temp, crossing.point.vdd) for crossing in found] == [
        ("fs", "high", 0, 1.0), ("ss", "high", 0, 1.0), ("sf", "low", 60, 1.8), ("ff", "low", 60, 1.8),
        ("fs", "high", 0, 1.8), ("fs", "low", 0, 1.8), ("ff", "low", 60, 1.0), ("sf", "low", 60, 1.0),
        ("tt", "high", 27, 1.2), ("tt", "low", 27, 1.2)]
    assert found[0].typical == Point(1.0, 0, "fs")


def config(tmp_path, corner):
    path = tmp_path / "crossings.toml"
    path.write_text(f'[[corner]]\nname = "fs_cap_high"\nprocess = "fs"\nvdd = 1.0\ntemp = 0\n{corner}\n')
    return path


PLAN = (("fs_cap_high", 0, 1.0, "slowest frequency"),)


def test_corner_with_both_keys_high(tmp_path):
    found = crossings.crossings(config(tmp_path, 'res = "high"\ncap = "high"'), PLAN)
    assert found == [Crossing(HERE, "fs", "high", "slowest frequency")]


@pytest.mark.parametrize("keys", ['res = "low"\ncap = "high"', 'res = "high"', ""])
def test_corner_with_unequal_or_missing_keys_fails(tmp_path, keys):
    with pytest.raises(StudyError, match="expected both high or both low"):
        crossings.crossings(config(tmp_path, keys), PLAN)


def test_corner_missing_from_the_configuration_fails(tmp_path):
    with pytest.raises(StudyError, match="has no corner ss_cap_high"):
        crossings.crossings(config(tmp_path, 'res = "high"\ncap = "high"'), (("ss_cap_high", 0, 1.0, "x"),))


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(StudyError, match="no "):
        crossings.crossings(tmp_path / "none.toml", PLAN)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(StudyError):
        crossings.crossings(garbled, PLAN)


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_tran_figures_read(tmp_path):
    out = crossings.tran_figures(run_log(tmp_path, "tran", TRAN_LINES), "tran", HERE)
    assert out["freq_hz"] == 1.2353 and out["duty_pct"] == 34.845
    assert out[crossings.EDGES] == (1.0, 1.0)


def test_edges_kept_as_least_and_greatest_in_either_order(tmp_path):
    for first, second in (("1", "2"), ("2", "1")):
        text = TRAN_LINES.replace("edges_per_period = 1.0000e+00\nedges_per_period = 1.0000e+00",
                                  f"edges_per_period = {first}\nedges_per_period = {second}")
        folder = run_log(tmp_path / first, "tran", text)
        assert crossings.tran_figures(folder, "tran", HERE)[crossings.EDGES] == (1.0, 2.0)


def test_tran_that_said_no_figures(tmp_path):
    folder = run_log(tmp_path, "tran", values.NO_FIGURES["tran"] + "\n")
    assert crossings.tran_figures(folder, "tran", HERE) is None


@pytest.mark.parametrize("text, message", [
    ("", "undecided"),
    (TRAN_LINES + values.NO_FIGURES["tran"] + "\n", "both printed"),
    (TRAN_LINES.replace("duty_pct = 3.4845e+01\n", ""), "duty_pct printed 0 times"),
    (TRAN_LINES.replace("edges_per_period = 1.0000e+00\n", "", 1), "expected least and greatest"),
    (TRAN_LINES.replace("edges_per_period = 1.0000e+00\n", ""), "without edges_per_period"),
    (TRAN_LINES.replace("= 8.4882e-01", "= 8.48x"), "is no number"),
    (TRAN_LINES.replace("= 8.4882e-01", "= nan"), "is no figure"),
])
def test_broken_tran_log_fails(tmp_path, text, message):
    with pytest.raises(StudyError, match=message):
        crossings.tran_figures(run_log(tmp_path, "tran", text), "tran", HERE)


def test_ring_figures_and_their_gaps(tmp_path):
    text = "ring_freq_hz = 1.2\nring_power_nw = 0.004\nring_low_v = 0.01\nring_high_v = 1.0\n"
    assert crossings.ring_figures(run_log(tmp_path / "a", "ring", text), "ring", HERE)["ring_low_v"] == 0.01
    stopped = run_log(tmp_path / "b", "ring", values.NO_FIGURES["ring"] + "\n")
    assert crossings.ring_figures(stopped, "ring", HERE) is None
    with pytest.raises(StudyError, match="ring_high_v printed 0 times"):
        crossings.ring_figures(run_log(tmp_path / "c", "ring", text.replace("ring_high_v = 1.0\n", "")), "ring", HERE)


def test_missing_or_repeated_run_folder_fails(tmp_path):
    with pytest.raises(StudyError, match="0 run folders"):
        crossings.tran_figures(tmp_path, "tran", HERE)
    run_log(tmp_path, "tran", TRAN_LINES)
    run_log(tmp_path, "tran", TRAN_LINES, name="fs_cap_high_temp_60.0_vdd_1.0")
    with pytest.raises(StudyError, match="2 run folders"):
        crossings.tran_figures(tmp_path, "tran", HERE)


def test_run_folder_without_log_fails(tmp_path):
    (tmp_path / "spec" / "keys" / "fs_cap_high_temp_0.0_vdd_1.0").mkdir(parents=True)
    with pytest.raises(StudyError, match="did not finish"):
        crossings.plain_figures(tmp_path, "keys", HERE, crossings.KEY_FIGURES)


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def test_rows_at_each_kind_of_point():
    assert crossings.rows_at("tt", 27, 1.2) == ["freq_tt", "power_tt", "edges_per_period"]
    assert crossings.rows_at("ff", 60, 1.8) == list(duty.POINT_ROWS) + ["power_ff_hot"]
    assert crossings.rows_at("sf", 60, 1.8) == list(duty.POINT_ROWS)
    assert crossings.rows_at("tt", 27, 1.0) == []


@pytest.mark.parametrize("value, bounds, expected", [
    (0.51, (0.5, 20000), 0.01), (0.49, (0.5, 20000), -0.01), (19999, (0.5, 20000), 1),
    (90.5, (90, None), 0.5), (89.5, (90, None), -0.5), (49, (None, 50), 1), (51, (None, 50), -1),
    ((1.0, 2.0), (1, 1), -1.0), ((2.0, 1.0), (1, 1), -1.0), ((1.0, 1.0), (1, 1), 0.0),
])
def test_margin_just_inside_and_just_past(value, bounds, expected):
    assert crossings.margin(value, bounds) == pytest.approx(expected, abs=1e-9)


def test_margin_without_a_limit_fails():
    with pytest.raises(StudyError):
        crossings.margin(1.0, (None, None))


def test_judge_and_misses_just_past_voh():
    out = {"freq_hz": 1.0, "power_nw": 1.0, "vol_pct": 0.0, "voh_pct": 89.99, "start_periods": 1.0,
           crossings.EDGES: (1.0, 1.0)}
    judged = crossings.judge(out, "fs", Point(1.8, 0, "fs_cap_low"), LIMITS)
    assert crossings.misses(judged) == ["voh"]
    assert crossings.misses(crossings.judge(dict(out, voh_pct=90.01), "fs", Point(1.8, 0, "fs"), LIMITS)) == []
    assert crossings.misses(crossings.judge(None, "fs", Point(1.8, 0, "fs"), LIMITS)) == sorted(duty.POINT_ROWS)


def test_worst_in_both_orders_and_a_stop_counts_worst():
    a, b = (0.5, 1.0, Point(1.0)), (0.2, 2.0, Point(1.8))
    assert crossings.worst([a, b]) == b and crossings.worst([b, a]) == b
    stop = (None, None, Point(1.2))
    assert crossings.worst([a, stop]) == stop and crossings.worst([stop, a]) == stop
    with pytest.raises(StudyError):
        crossings.worst([])


def test_slowest_crossing_in_both_orders_and_a_missing_frequency_fails():
    slow = Crossing(Point(1.0, 0, "fs_cap_high"), "fs", "high", "")
    fast = Crossing(Point(1.0, 0, "ss_cap_high"), "ss", "high", "")
    blocks = {("wake_osc", slow.point): {"tran": {"freq_hz": 1.2}},
              ("wake_osc", fast.point): {"tran": {"freq_hz": 1.5}}}
    assert crossings.slowest_crossing([slow, fast], blocks) == slow.point
    assert crossings.slowest_crossing([fast, slow], blocks) == slow.point
    blocks["wake_osc", fast.point]["tran"] = None
    with pytest.raises(StudyError, match="no frequency"):
        crossings.slowest_crossing([slow, fast], blocks)


def test_swing_margin_takes_the_nearer_level():
    assert crossings.swing_margin({"ring_low_v": 0.6, "ring_high_v": 1.8}, 0.74) == pytest.approx(0.14, abs=1e-12)
    assert crossings.swing_margin({"ring_low_v": 0.0, "ring_high_v": 0.8}, 0.74) == pytest.approx(0.06, abs=1e-12)
    assert crossings.swing_margin(None, 0.74) is None


def test_ramp_limit_read_and_missing_row_fails(tmp_path):
    assert crossings.ramp_limit(ROOT / "signoff" / "wake_osc.toml") == 3
    path = tmp_path / "project.toml"
    path.write_text('[[spec]]\nname = "startup"\nfigure = "tran.start_periods"\nmax = 3\n')
    with pytest.raises(StudyError, match="has no row"):
        crossings.ramp_limit(path)


# ------------------------------------------------------------------------------
# Kit keys
# ------------------------------------------------------------------------------

def test_tile_formula_worked_by_hand():
    side = crossings.tile_side_um(ROOT / "netlist" / "mim_tile.spice")
    assert side == 9.1
    typical, density, edge = crossings.hand_tile_ff("typical", side)
    assert (density, edge) == (pytest.approx(2.0), pytest.approx(0.15))
    assert typical == pytest.approx(2.0 * 9.25 ** 2, rel=1e-9)
    assert crossings.hand_tile_ff("high", side)[0] == pytest.approx(2.23 * 9.345 ** 2, rel=1e-9)
    assert crossings.hand_tile_ff("low", side)[0] == pytest.approx(1.78 * 9.155 ** 2, rel=1e-9)


def test_garbled_kit_parameter_fails(tmp_path):
    for name in crossings.CAP_FILES.values():
        (tmp_path / name).write_text(".param sw_cap_mim_ca = 2e-15\n")
    with pytest.raises(StudyError, match="no parameter sw_cap_mim_ca"):
        crossings.hand_tile_ff("typical", 9.1, tmp_path)
    with pytest.raises(StudyError, match="no "):
        crossings.hand_tile_ff("typical", 9.1, tmp_path / "none")


def test_tile_just_past_its_agreement_fails():
    hand = crossings.hand_tile_ff("typical", 9.1)[0]
    point = Point(1.2, 27, "tt")
    inside = {point: {"mim_ff": hand * 1.0049}}
    assert crossings.check_tile(inside, [], 9.1)[0][1] == "typical"
    for share in (1.0051, 0.9949):
        with pytest.raises(StudyError, match="outside"):
            crossings.check_tile({point: {"mim_ff": hand * share}}, [], 9.1)


def test_stage_current_that_moves_with_the_keys_fails():
    crossing = Crossing(Point(1.2, 27, "tt_cap_high"), "tt", "high", "")
    same = {"starved_pa": 1.3, "pull_up_na": 11850.0}
    crossings.check_devices({crossing.point: same, crossing.typical: dict(same)}, [crossing])
    with pytest.raises(StudyError, match="starved_pa"):
        crossings.check_devices({crossing.point: same, crossing.typical: dict(same, starved_pa=1.31)}, [crossing])


# ------------------------------------------------------------------------------
# Buffer trip against a second simulation
# ------------------------------------------------------------------------------

def test_buffer_trip_bench_against_a_dc_sweep_of_the_schematic(tmp_path):
    """The extracted buffer's trip from the crossings bench equals the studies' own sweep within 1 %."""
    if not (ROOT / "build" / "gds" / "long_buffer.gds").is_file():
        pytest.fail("the layouts are not built: make layouts")
    point = Point(1.2, 27, "tt")
    call = sweep.Call(("buffer_trip",), point, tmp_path / "bench")
    sweep.run_signoff(call, ROOT / "signoff" / "crossings.toml")
    bench = crossings.plain_figures(call.folder, "buffer_trip", point, (crossings.TRIP_FIGURE,))
    trips = cell.run_trips("long_buffer", ROOT / "netlist" / "long_buffer.spice", tmp_path / "sweep", (1.2,), 1)
    assert bench[crossings.TRIP_FIGURE] == pytest.approx(trips[0].upper, rel=0.01)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def twins():
    high = Crossing(Point(1.8, 0, "fs_cap_high"), "fs", "high", "")
    low = Crossing(Point(1.8, 0, "fs_cap_low"), "fs", "low", "")
    slow = Crossing(Point(1.0, 0, "fs_cap_high"), "fs", "high", "")
    return [slow, high, low]


def test_each_typical_twin_once_after_its_crossings():
    slow, high, low = twins()
    assert crossings.table_points([slow, high, low]) == [
        (slow.point, "fs", "high"), (Point(1.0, 0, "fs"), "fs", "typical"),
        (high.point, "fs", "high"), (low.point, "fs", "low"), (Point(1.8, 0, "fs"), "fs", "typical")]


def results_with(levels):
    blocks = {("wake_osc", point): {"ring": ring} for point, ring in levels.items()}
    return crossings.Results(blocks, {point: 0.74 for point in levels}, {}, None, 0.0, 0)


def test_least_swing_in_both_orders_and_a_missing_level_fails():
    a, b = Point(1.8, 0, "fs_cap_high"), Point(1.8, 0, "fs_cap_low")
    found = results_with({a: {"ring_low_v": 0.56, "ring_high_v": 1.8}, b: {"ring_low_v": 0.64, "ring_high_v": 1.8}})
    assert crossings.least_swing([a, b], found) == (pytest.approx(0.10, abs=1e-12), b)
    assert crossings.least_swing([b, a], found) == (pytest.approx(0.10, abs=1e-12), b)
    with pytest.raises(StudyError, match="no ring levels"):
        crossings.least_swing([a], results_with({a: None}))


def test_run_without_out_figures_is_named_as_in_the_studies():
    assert crossings.out_cells({"tran": None, "ring": {"ring_low_v": 0.5}})[0] == "no full swing"
    assert crossings.out_cells({"tran": None, "ring": None})[0] == "no oscillation"


def test_unfinished_run_fails_on_reread(tmp_path):
    with pytest.raises(StudyError):
        crossings.read_results(tmp_path, twins())


def test_ramp_call_pins_its_ramp_beside_the_point(tmp_path):
    words = sweep.command(crossings.ramp_call(tmp_path, HERE), crossings.CONFIG)
    for pair in (["--corner", "fs_cap_high"], ["--at", "temp=0"], ["--at", "vdd=1"], ["--at", "ramp=1"]):
        assert any(words[index:index + 2] == pair for index in range(len(words)))
    assert words[3] == "slow_ramp"
