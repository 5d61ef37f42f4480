# ==============================================================================
# test_studies.py  study readings, figures and tables
# ==============================================================================

import pathlib
import subprocess

import pytest

from vernal_tick.studies import __main__ as study, document, figures, header, integration, sweep, values
from vernal_tick.studies.sweep import NOHEADER, OSC_A, OSC_B, SCHMITT, Reading
from vernal_tick.studies.values import Point, StudyError

ROOT     = pathlib.Path(__file__).resolve().parents[1]
CASES    = pathlib.Path(__file__).parent / "cases"
VALUES   = CASES / "study_values.csv"
LOW      = Point(1.0)
HEADER   = "row,where,value,unit,netlist\n"

TRAN_LOG = "freq_hz = 2.0e+01\npower_nw = 5.0e-02\n"
RING_LOG = "ring_freq_hz = 1.4e+02\n"


def csv(tmp_path, *lines, header=HEADER):
    path = tmp_path / "values.csv"
    path.write_text(header + "".join(line + "\n" for line in lines))
    return path


def run_log(folder, bench, text, name="tt_temp_27.0_vdd_1.0"):
    log = folder / "spec" / bench / name / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    return log


# ==============================================================================
# values.csv
# ==============================================================================

def test_values_read():
    found = values.read_values(VALUES, [LOW], "layout")[LOW]
    assert found["freq_tt"] == pytest.approx(20.461965184)
    assert found["osc_b_ring_low"] == pytest.approx(0.3451672)
    assert "osc_b_freq" not in found


def test_point_written_either_way():
    assert values.parse_point("tt temp=27 vdd=1.2") == values.parse_point("tt temp=27.0 vdd=1.2") == Point(1.2)
    assert values.parse_point("tt_temp_27_vdd_1.0", values.RUN_FOLDER) == LOW
    assert values.parse_point("the bounding box of wake_osc") is None


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(StudyError, match="left no values"):
        values.read_values(tmp_path / "values.csv", [LOW], "layout")


@pytest.mark.parametrize("line, message", [
    ("freq_tt,tt temp=27.0 vdd=1.0,20.4,Hz", "4 fields"),
    ("freq_tt,tt temp=27.0 vdd=1.0,twenty,Hz,layout", "no number"),
    ("freq_tt,tt temp=27.0 vdd=1.0,nan,Hz,layout", "no figure"),
    ("freq_tt,tt temp=27.0 vdd=1.1,20.4,Hz,layout", "not asked for"),
    ("freq_tt,tt at 1.0 V,20.4,Hz,layout", "unreadable point"),
    ("freq_tt,tt temp=27.0 vdd=1.0,20.4,Hz,schematic", "not the layout"),
])
def test_garbled_values_line_fails(tmp_path, line, message):
    with pytest.raises(StudyError, match=message):
        values.read_values(csv(tmp_path, line), [LOW], "layout")


def test_garbled_values_header_fails(tmp_path):
    with pytest.raises(StudyError, match="header"):
        values.read_values(csv(tmp_path, "freq_tt,tt temp=27.0 vdd=1.0,20.4,Hz,layout",
                               header="row,point,value,unit,netlist\n"), [LOW], "layout")


def test_empty_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("")
    with pytest.raises(StudyError, match="header missing"):
        values.read_values(path, [LOW], "layout")


def test_repeated_row_fails(tmp_path):
    line = "freq_tt,tt temp=27.0 vdd=1.0,20.4,Hz,layout"
    with pytest.raises(StudyError, match="twice"):
        values.read_values(csv(tmp_path, line, line), [LOW], "layout")


def test_other_points_of_a_signoff_run_are_passed_over(tmp_path):
    path = csv(tmp_path, "freq_tt,tt temp=27 vdd=1.2,20.97,Hz,layout",
               "freq_range,ff temp=60 vdd=1.8,264.2,Hz,layout",
               "area,the bounding box of wake_osc,3710.8,um2,layout")
    assert values.read_values(path, [Point(1.2)], "layout", others=True) == {Point(1.2): {"freq_tt": 20.97}}


def test_missing_point_gives_no_rows(tmp_path):
    path = csv(tmp_path, "freq_tt,tt temp=27.0 vdd=1.0,20.4,Hz,layout")
    assert values.read_values(path, [LOW, Point(1.1)], "layout")[Point(1.1)] == {}


# ==============================================================================
# Run logs
# ==============================================================================

def test_run_with_figures(tmp_path):
    run_log(tmp_path, "tran", TRAN_LOG)
    assert values.check_run(tmp_path, "tran", "tran", LOW, {"freq": 20.0})


def test_run_that_said_no_figures(tmp_path):
    run_log(tmp_path, "tran_b", "No. of Data Rows : 2883\n" + values.NO_FIGURES["tran"] + "\n")
    assert not values.check_run(tmp_path, "tran_b", "tran", LOW, {})


@pytest.mark.parametrize("text, rows, message", [
    ("No. of Data Rows : 2883\n", {}, "undecided"),
    (TRAN_LOG + values.NO_FIGURES["tran"] + "\n", {}, "both printed"),
    (TRAN_LOG, {}, "none reached values.csv"),
    (values.NO_FIGURES["tran"] + "\n", {"freq": 20.0}, "values.csv holds"),
])
def test_inconsistent_run_fails(tmp_path, text, rows, message):
    run_log(tmp_path, "tran", text)
    with pytest.raises(StudyError, match=message):
        values.check_run(tmp_path, "tran", "tran", LOW, rows)


def test_missing_run_fails(tmp_path):
    with pytest.raises(StudyError, match="0 run folders"):
        values.check_run(tmp_path, "ring", "ring", LOW, {})


def test_run_folder_without_log_fails(tmp_path):
    (tmp_path / "spec" / "ring" / "tt_temp_27.0_vdd_1.0").mkdir(parents=True)
    with pytest.raises(StudyError, match="did not finish"):
        values.check_run(tmp_path, "ring", "ring", LOW, {})


def test_two_run_folders_at_one_point_fail(tmp_path):
    run_log(tmp_path, "ring", RING_LOG)
    run_log(tmp_path, "ring", RING_LOG, name="tt_temp_27_vdd_1.0")
    with pytest.raises(StudyError, match="2 run folders"):
        values.check_run(tmp_path, "ring", "ring", LOW, {"freq": 140.0})


# ==============================================================================
# Readings of one design
# ==============================================================================

def reading_folder(tmp_path, osc_b_tran):
    rows = values.read_values(VALUES, [LOW], "layout")[LOW]
    run_log(tmp_path, "tran", TRAN_LOG)
    run_log(tmp_path, "ring", RING_LOG)
    run_log(tmp_path, "ring_b", RING_LOG)
    run_log(tmp_path, "tran_b", osc_b_tran)
    return rows


def test_reading_without_out_figures_is_no_full_swing(tmp_path):
    rows = reading_folder(tmp_path, values.NO_FIGURES["tran"])
    found = sweep.reading(OSC_B, rows, tmp_path, LOW)
    assert found.out is None and found.ring["freq"] == pytest.approx(144.76043234)
    assert figures.out_status(found) == figures.NO_FULL_SWING
    assert sweep.reading(OSC_A, rows, tmp_path, LOW).out["power"] == pytest.approx(0.052842922778)


def test_reading_of_a_broken_run_fails(tmp_path):
    rows = reading_folder(tmp_path, "No. of Data Rows : 10\n")
    with pytest.raises(StudyError, match="undecided"):
        sweep.reading(OSC_B, rows, tmp_path, LOW)


def test_reading_with_a_lost_figure_fails(tmp_path):
    rows = reading_folder(tmp_path, values.NO_FIGURES["tran"])
    del rows["power_tt"]
    with pytest.raises(StudyError, match="without \\['power'\\]"):
        sweep.reading(OSC_A, rows, tmp_path, LOW)


def test_point_missing_from_values_with_logs_saying_so_is_no_oscillation(tmp_path):
    run_log(tmp_path, "tran_b", values.NO_FIGURES["tran"])
    run_log(tmp_path, "ring_b", values.NO_FIGURES["ring"])
    found = sweep.reading(OSC_B, {}, tmp_path, LOW)
    assert (found.out, found.ring) == (None, None)
    assert figures.out_status(found) == figures.NO_OSCILLATION


# ==============================================================================
# Figures
# ==============================================================================

def test_energy_per_cycle_by_hand():
    # 0.1008 nW at 20.97 Hz: 0.1008e-9 W / 20.97 Hz = 4.807e-12 J
    assert figures.energy_pj(0.1008, 20.97) == pytest.approx(4.807, abs=0.001)


def test_energy_needs_a_frequency():
    with pytest.raises(StudyError):
        figures.energy_pj(0.1, 0.0)


def test_saving_sense():
    assert figures.saving_pct(80.0, 100.0) == pytest.approx(20.0)
    assert figures.saving_pct(100.0, 80.0) == pytest.approx(-25.0)


@pytest.mark.parametrize("vol, voh, status", [
    (10.0, 90.0, "full swing"),
    (10.01, 95.0, figures.NO_FULL_SWING),
    (1.0, 89.99, figures.NO_FULL_SWING),
])
def test_full_swing_limits(vol, voh, status):
    reading = Reading({"freq": 1.0, "power": 1.0, "vol": vol, "voh": voh}, None)
    assert figures.out_status(reading) == status


@pytest.mark.parametrize("pairs", [[(1.0, 3.0), (1.8, 5.0)], [(1.8, 5.0), (1.0, 3.0)]])
def test_extremes_in_both_orders(pairs):
    assert figures.extreme(pairs) == (1.8, 5.0)
    assert figures.extreme(pairs, greatest=False) == (1.0, 3.0)


def test_extreme_of_nothing_fails():
    with pytest.raises(StudyError):
        figures.extreme([])


@pytest.mark.parametrize("value, inside", [(1.0199, True), (0.9801, True), (1.0201, False), (0.9799, False)])
def test_within_two_percent(value, inside):
    assert figures.within(value, 1.0, 0.02) is inside


# ==============================================================================
# Tables
# ==============================================================================

def full(freq, power):
    return {"freq": freq, "power": power, "vol": 0.0, "voh": 100.0}


def ring(freq, power, low=0.0, high=1.2):
    return {"freq": freq, "power": power, "low": low, "high": high}


def readings_of(supplies=(1.0, 1.2)):
    found = {}
    for vdd in supplies:
        found[OSC_A.cell, vdd] = Reading(full(20.0, 0.1 * vdd), ring(20.0, 0.1 * vdd))
        found[NOHEADER.cell, vdd] = Reading(full(20.1, 0.1 * vdd + 0.001), ring(20.1, 0.1 * vdd))
    found[OSC_B.cell, 1.0] = Reading(full(140.0, 0.11), ring(140.0, 0.11))
    found[OSC_B.cell, 1.2] = Reading(None, ring(160.0, 0.14, 0.55, 1.2))
    return found


def test_missing_out_prints_as_no_full_swing_never_a_number():
    lines = document.section_osc_b(readings_of(), (1.0, 1.2), "a test run")
    row = next(line for line in lines if line.startswith("1.2 V") and "Hz" not in line)
    assert "no full swing" in row
    cells = row.split()
    assert cells[5:8] == ["no", "full", "swing"] and len(cells) == 8


def test_no_oscillation_printed_with_its_point():
    found = readings_of()
    found[OSC_B.cell, 1.2] = Reading(None, None)
    lines = document.section_osc_b(found, (1.0, 1.2), "a test run")
    assert sum("1.2 V" in line and "no oscillation" in line for line in lines) == 2


def test_ring_ratios():
    speed, energy = document.ring_ratios(readings_of(), (1.0, 1.2))
    assert speed == [(1.0, pytest.approx(7.0)), (1.2, pytest.approx(8.0))]
    # energy ratio: (0.14/160) / (0.12/20)
    assert energy[1] == (1.2, pytest.approx(0.14 / 160 / (0.12 / 20)))


def test_benches_agree_on_osc_a():
    found = readings_of()
    found[OSC_A.cell, 1.2].ring["power"] = 0.1203
    found[OSC_A.cell, 1.0].ring["freq"] = 20.1
    assert document.bench_agreement(found, (1.0, 1.2)) == (("freq", 1.0), pytest.approx(0.5))
    found[OSC_A.cell, 1.0].ring["freq"] = 20.3
    assert document.bench_agreement(found, (1.2, 1.0)) == (("freq", 1.0), pytest.approx(1.5))


@pytest.mark.parametrize("freq, power", [(20.41, 0.12), (20.0, 0.1175)])
def test_benches_that_disagree_fail(freq, power):
    found = readings_of()
    found[OSC_A.cell, 1.2].ring.update(freq=freq, power=power)
    with pytest.raises(StudyError, match="outside 2 %"):
        document.bench_agreement(found, (1.0, 1.2))


def test_benches_without_osc_a_swing_fail():
    found = readings_of()
    found[OSC_A.cell, 1.0] = Reading(None, ring(20.0, 0.1))
    with pytest.raises(StudyError, match="no full swing"):
        document.bench_agreement(found, (1.0, 1.2))


@pytest.mark.parametrize("difference, wanted", [(1.99, True), (2.01, False)])
def test_sweep_below_two_percent(difference, wanted):
    assert document.needs_sweep([(1.0, 0.1, 0.1), (1.8, difference, 0.1)]) is wanted
    assert document.needs_sweep([(1.0, 0.1, 0.1), (1.8, 0.1, -difference)]) is wanted


def test_no_sweep_without_pairs():
    assert not document.needs_sweep([])


def test_header_pairs_sense():
    pairs = document.header_pairs(readings_of(), (1.0, 1.2))
    vdd, freq, saving = pairs[0]
    assert freq == pytest.approx(100 * (20.0 - 20.1) / 20.1)
    assert saving == pytest.approx(100 * 0.001 / 0.101)


# ==============================================================================
# Calls and rows
# ==============================================================================

def test_every_call_pins_temperature_corner_and_samples(tmp_path):
    call = sweep.Call(("tran", "ring"), Point(1.3), tmp_path / "vdd_1.3")
    words = sweep.command(call)
    assert words[:5] == ["signoff", "sim", sweep.CONFIG, "tran", "ring"]
    for pair in (["--corner", "tt"], ["--at", "temp=27"], ["--at", "vdd=1.3"], ["--samples", "0"], ["-j", "1"]):
        assert any(words[index:index + 2] == pair for index in range(len(words)))
    assert "--schematic" not in words


def test_supplies():
    assert sweep.SUPPLIES == (1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8)


def test_designs_read_rows_of_the_configuration():
    sweep.check_designs(ROOT / sweep.CONFIG)


def config_copy(tmp_path, old, new):
    text = (ROOT / sweep.CONFIG).read_text().replace(old, new)
    text = text.replace('include = "signoff/', f'include = "{ROOT}/signoff/')
    path = tmp_path / "wake_osc.toml"
    path.write_text(text)
    return path


def test_missing_row_fails(tmp_path):
    path = config_copy(tmp_path, 'name    = "osc_b_ring_low"', 'name    = "osc_b_ring_lowest"')
    with pytest.raises(StudyError, match="no row osc_b_ring_low "):
        sweep.check_designs(path)


def test_row_with_another_figure_fails(tmp_path):
    path = config_copy(tmp_path, 'figure  = "tran_noheader.power_nw"', 'figure  = "tran.power_nw"')
    with pytest.raises(StudyError, match="noheader_power reads tran.power_nw"):
        sweep.check_designs(path)


CLOSED = "Not a sign-off. Extracted netlists; runs in build/study/supply/vdd_1/spec\n"
MISSED = "row power_tt, missed: 1.224829 nW (at most 1) at tt temp=27.0 vdd=1.6\n"


def stand_in(monkeypatch, code, stdout, values_text=None):
    def run(words, **kwargs):
        if values_text is not None:
            folder = pathlib.Path(words[words.index("--out") + 1]) / "spec"
            folder.mkdir(parents=True)
            (folder / "values.csv").write_text(values_text)
        return subprocess.CompletedProcess(words, code, stdout, "")
    monkeypatch.setattr(subprocess, "run", run)


@pytest.mark.parametrize("code, stdout", [
    (1, "Traceback (most recent call last):\n"),
    (1, CLOSED),
    (2, MISSED + CLOSED),
    (0, MISSED),
])
def test_failed_call_fails(tmp_path, monkeypatch, code, stdout):
    stand_in(monkeypatch, code, stdout, HEADER)
    with pytest.raises(StudyError, match=f"exited {code}"):
        sweep.run_call(sweep.Call(("tran",), LOW, tmp_path / "vdd_1"))


@pytest.mark.parametrize("code, stdout", [
    (0, CLOSED),
    (1, MISSED + CLOSED),
    (1, MISSED.replace("missed:", "missed on the schematic:") + CLOSED),
])
def test_call_with_missed_binding_row_is_read(tmp_path, monkeypatch, code, stdout):
    stand_in(monkeypatch, code, stdout, HEADER + "freq_tt,tt temp=27.0 vdd=1.0,20.4,Hz,layout\n")
    assert sweep.run_call(sweep.Call(("tran",), LOW, tmp_path / "vdd_1")) == {"freq_tt": 20.4}


def test_call_that_leaves_no_values_fails(tmp_path, monkeypatch):
    stand_in(monkeypatch, 0, CLOSED)
    with pytest.raises(StudyError, match="left no values"):
        sweep.run_call(sweep.Call(("tran",), LOW, tmp_path / "vdd_1"))


def test_call_past_its_time_fails(tmp_path, monkeypatch):
    def late(*args, **kwargs):
        raise subprocess.TimeoutExpired(args[0], kwargs["timeout"])
    monkeypatch.setattr(subprocess, "run", late)
    with pytest.raises(StudyError, match="no result"):
        sweep.run_call(sweep.Call(("tran",), LOW, tmp_path / "vdd_1"))


# ==============================================================================
# Against signoff
# ==============================================================================

def typical(freq, power):
    return {(OSC_A.cell, 1.2): Reading(full(freq, power), ring(freq, power))}


def signoff_values(tmp_path):
    return csv(tmp_path, "freq_tt,tt temp=27 vdd=1.2,20.0,Hz,layout", "power_tt,tt temp=27 vdd=1.2,0.1,nW,layout",
               "freq_range,fs temp=0 vdd=1.0,1.3,Hz,layout")


def test_study_equal_to_signoff(tmp_path):
    lines = study.against_signoff(typical(20.39, 0.0981), signoff_values(tmp_path))
    assert lines == ["freq_tt 20 against 20.39", "power_tt 0.1 against 0.0981"]


@pytest.mark.parametrize("freq, power", [(20.41, 0.1), (19.59, 0.1), (20.0, 0.1021), (20.0, 0.0979)])
def test_study_past_two_percent_of_signoff_fails(tmp_path, freq, power):
    with pytest.raises(StudyError, match="outside 2 %"):
        study.against_signoff(typical(freq, power), signoff_values(tmp_path))


def test_signoff_without_the_row_fails(tmp_path):
    path = csv(tmp_path, "freq_tt,tt temp=27 vdd=1.2,20.0,Hz,layout")
    with pytest.raises(StudyError, match="no power_tt"):
        study.against_signoff(typical(20.0, 0.1), path)


# ==============================================================================
# Header sweep netlists
# ==============================================================================

def test_header_width_set_in_the_stage_only():
    text = (ROOT / "netlist" / "wake_osc.spice").read_text()
    changed, count = header.with_header(text, 0.42)
    assert count == 1
    stage = changed[slice(*header.stage_blocks(changed)[0])]
    assert "XMHEAD headp VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1" in stage
    outside = changed.replace(stage, "")
    assert outside == text.replace(text[slice(*header.stage_blocks(text)[0])], "")


def test_header_netlists_written(tmp_path):
    changed = header.write_netlists(ROOT / "netlist", tmp_path, 8)
    # osc_a_stage itself and its copies in osc_a, wake_osc, wake_osc_schmitt, osc_latch and wake_osc_latch
    assert changed == 6
    assert "L=0.15 W=8 nf=1" in (tmp_path / "osc_a_stage.spice").read_text()
    assert "L=0.15 W=2 nf=1" in (tmp_path / "osc_b_stage.spice").read_text()


def test_stage_without_its_header_fails():
    text = (ROOT / "netlist" / "noheader_stage.spice").read_text().replace("noheader_stage", "osc_a_stage")
    with pytest.raises(StudyError, match="0 headers"):
        header.with_header(text, 1.0)


def test_no_netlists_fail(tmp_path):
    with pytest.raises(StudyError, match="no netlists"):
        header.write_netlists(tmp_path / "none", tmp_path / "out", 1.0)


# ==============================================================================
# Words of the document
# ==============================================================================

@pytest.mark.parametrize("value, text", [(-0.0004, "0.000"), (-0.0016, "-0.002"), (0.0156, "0.016")])
def test_percent_has_no_negative_zero(value, text):
    assert document.percent(value) == text


@pytest.mark.parametrize("supplies, text", [
    (sweep.SUPPLIES, "every supply run (1.0 V to 1.8 V)"),
    ((1.4, 1.5, 1.6, 1.7, 1.8), "1.4 V to 1.8 V"),
    ((1.0, 1.2, 1.3), "1.0 V, 1.2 V, 1.3 V"),
    ((1.0, 1.1), "1.0 V, 1.1 V"),
    ((), "none of the supplies run"),
])
def test_supplies_in_words(supplies, text):
    assert document.listing(supplies, sweep.SUPPLIES) == text


@pytest.mark.parametrize("value, text", [(20.0, "20"), (0.5, "0.5"), (300.0, ""), (0.07, "")])
def test_plot_labels_two_and_five_of_a_decade(value, text):
    from vernal_tick.studies import plot
    assert plot.minor_label(value, None) == text


# ==============================================================================
# Long buffer against Schmitt trigger
# ==============================================================================

EDGES_LOG = TRAN_LOG + "edges_per_period = 1.0e+00\n"


@pytest.mark.parametrize("first, second", [("1", "2"), ("2", "1")])
def test_edges_read_as_least_and_greatest_in_both_orders(tmp_path, first, second):
    path = csv(tmp_path, f"schmitt_edges,tt temp=27.0 vdd=1.0,{first},rises,layout",
               f"schmitt_edges,tt temp=27.0 vdd=1.0,{second},rises,layout")
    assert values.read_values(path, [LOW], "layout", ranges=("schmitt_edges",))[LOW] == {"schmitt_edges": (1, 2)}


def test_edges_printed_equal_read_as_one_line(tmp_path):
    path = csv(tmp_path, "schmitt_edges,tt temp=27.0 vdd=1.0,1,rises,layout")
    assert values.read_values(path, [LOW], "layout", ranges=("schmitt_edges",))[LOW] == {"schmitt_edges": (1, 1)}


def test_edges_twice_without_ranges_fail(tmp_path):
    line = "schmitt_edges,tt temp=27.0 vdd=1.0,1,rises,layout"
    with pytest.raises(StudyError, match="twice"):
        values.read_values(csv(tmp_path, line, line.replace(",1,", ",2,")), [LOW], "layout")


def test_every_edges_row_is_read_as_a_range():
    assert set(sweep.RANGE_ROWS) == {"edges_per_period", "schmitt_edges", "latch_edges"}


def schmitt_rows(edges=(1, 1), start=0.98, power=0.13, vol=0.0, voh=100.0, freq=21.0):
    rows = {"schmitt_freq": freq, "schmitt_power": power, "schmitt_vol": vol, "schmitt_voh": voh,
            "schmitt_startup": start}
    if edges is not None:
        rows["schmitt_edges"] = edges
    return rows


def test_schmitt_figures_with_edges_and_start(tmp_path):
    run_log(tmp_path, "tran_schmitt", EDGES_LOG)
    out = sweep.out_figures(SCHMITT, schmitt_rows((1, 2)), tmp_path, LOW)
    assert out["edges"] == (1, 2) and out["start"] == 0.98 and out["power"] == 0.13


def test_edges_not_printed_with_the_bench_line_is_none(tmp_path):
    run_log(tmp_path, "tran_schmitt", TRAN_LOG + values.NO_EDGES + "\n")
    assert sweep.out_figures(SCHMITT, schmitt_rows(None), tmp_path, LOW)["edges"] is None


@pytest.mark.parametrize("text, edges, message", [
    (TRAN_LOG, None, "without edges_per_period"),
    (EDGES_LOG + values.NO_EDGES + "\n", (1, 1), "both found"),
])
def test_edges_against_the_run_log(tmp_path, text, edges, message):
    run_log(tmp_path, "tran_schmitt", text)
    with pytest.raises(StudyError, match=message):
        sweep.out_figures(SCHMITT, schmitt_rows(edges), tmp_path, LOW)


def test_schmitt_figures_without_start_fail(tmp_path):
    run_log(tmp_path, "tran_schmitt", EDGES_LOG)
    rows = schmitt_rows()
    del rows["schmitt_startup"]
    with pytest.raises(StudyError, match="no schmitt_startup"):
        sweep.out_figures(SCHMITT, rows, tmp_path, LOW)


def test_edges_without_out_figures_fail(tmp_path):
    run_log(tmp_path, "tran_schmitt", values.NO_FIGURES["tran"] + "\n")
    with pytest.raises(StudyError, match="schmitt_edges without"):
        sweep.out_figures(SCHMITT, {"schmitt_edges": (1, 1)}, tmp_path, LOW)


def test_no_out_figures_at_a_corner_is_none(tmp_path):
    run_log(tmp_path, "tran_schmitt", values.NO_FIGURES["tran"] + "\n")
    assert sweep.out_figures(SCHMITT, {}, tmp_path, LOW) is None


def test_corner_calls_pin_their_point(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(sweep, "run_calls", lambda calls, config, processes: seen.extend(calls) or [{}] * len(calls))
    monkeypatch.setattr(sweep, "out_figures", lambda design, rows, folder, point: None)
    found = sweep.corner_sweep(tmp_path)
    assert len(seen) == 20 and len(found) == 40
    call = next(call for call in seen if call.point == Point(1.8, 60, "ff"))
    assert call.benches == ("tran", "tran_schmitt") and call.folder.name == "ff_60c_1.8v"
    words = sweep.command(call)
    for pair in (["--corner", "ff"], ["--at", "temp=60"], ["--at", "vdd=1.8"], ["--samples", "0"]):
        assert any(words[index:index + 2] == pair for index in range(len(words)))


def clock(power, edges=(1, 1), start=1.0, freq=20.0, vol=0.0, voh=100.0):
    return {"freq": freq, "power": power, "vol": vol, "voh": voh, "edges": edges, "start": start}


def test_extra_edges_print_power_and_never_a_frequency():
    cells = document.buffer_cells(clock(0.2, (1, 3), freq=60.0))
    assert cells == [document.EXTRA_EDGES, "0.2", "", "1 to 3"]
    assert "60" not in " ".join(cells)


def test_clean_clock_cells():
    # 0.1 nW at 20 Hz is 5 pJ a cycle
    assert document.buffer_cells(clock(0.1)) == ["20", "0.1", "5", "1"]


@pytest.mark.parametrize("out, status", [
    (None, figures.NO_OSCILLATION),
    (clock(0.1, vol=10.01), figures.NO_FULL_SWING),
    (clock(0.1, voh=89.99), figures.NO_FULL_SWING),
    (clock(0.1, (0, 1)), document.EXTRA_EDGES),
    (clock(0.1, None), document.EXTRA_EDGES),
    (clock(0.1, vol=10.0, voh=90.0), "full swing"),
])
def test_buffer_status(out, status):
    assert document.buffer_status(out) == status


@pytest.mark.parametrize("start, inside", [(3.0, True), (3.01, False)])
def test_range_needs_start_within_three_periods(start, inside):
    assert document.in_range(clock(0.1, start=start)) == inside


def buffer_readings(long_powers, schmitt_powers):
    found = {}
    for vdd, long_power, schmitt_power in zip((1.0, 1.2), long_powers, schmitt_powers):
        found[OSC_A.cell, vdd] = Reading(clock(long_power), ring(20.0, long_power))
        found[SCHMITT.cell, vdd] = Reading(clock(schmitt_power), ring(20.0, schmitt_power, high=1.25))
    return found


def test_buffer_saving_by_hand():
    # the long buffer at 0.1 nW against the Schmitt trigger at 0.2 nW saves half of 0.2 nW
    savings = document.buffer_savings(buffer_readings((0.1, 0.3), (0.2, 0.2)), (1.0, 1.2))
    assert savings == [(1.0, pytest.approx(50.0)), (1.2, pytest.approx(-50.0))]
    assert document.mean(savings) == pytest.approx(0.0)


def test_no_saving_where_either_has_extra_edges():
    found = buffer_readings((0.1, 0.1), (0.2, 0.2))
    found[SCHMITT.cell, 1.2] = Reading(clock(0.2, (1, 2)), ring(20.0, 0.2))
    assert [vdd for vdd, _ in document.buffer_savings(found, (1.0, 1.2))] == [1.0]


def corner_set(long_out, schmitt_out, points=sweep.CORNER_POINTS):
    found = {}
    for point in points:
        found[OSC_A.cell, point] = long_out(point)
        found[SCHMITT.cell, point] = schmitt_out(point)
    return found


@pytest.mark.parametrize("long_everywhere, wider", [(True, "long buffer has the wider"),
                                                    (False, "Schmitt trigger has the wider")])
def test_wider_range_in_both_orders(long_everywhere, wider):
    cold_only = lambda point: clock(0.1) if point.temp == 0 else None
    everywhere = lambda point: clock(0.1)
    corners = (corner_set(everywhere, cold_only) if long_everywhere else corner_set(cold_only, everywhere))
    text = " ".join(document.buffer_verdict(buffer_readings((0.1, 0.1), (0.2, 0.2)), (1.0, 1.2), corners,
                                            sweep.CORNER_POINTS))
    assert wider in text
    assert ("at 20, and the Schmitt trigger at 10" if long_everywhere else "at 10, and the Schmitt trigger at 20") in text


def test_corner_without_figures_prints_as_no_oscillation():
    corners = corner_set(lambda point: clock(0.1), lambda point: None if point.corner == "fs" else clock(0.2))
    lines = document.section_buffers(buffer_readings((0.1, 0.1), (0.2, 0.2)), (1.0, 1.2), corners,
                                     sweep.CORNER_POINTS, "a test run", "a test run", [])
    rows = [line for line in lines if line.startswith("fs, ")]
    assert len(rows) == 4 and all("no oscillation" in row for row in rows)
    assert not any("no oscillation" in line for line in lines if line.startswith(("tt, ", "ss, ", "ff, ", "sf, ")))


def test_schmitt_cheaper_at_a_corner_is_said():
    corners = corner_set(lambda point: clock(1.0), lambda point: clock(0.5 if point.vdd == 1.8 else 2.0))
    text = " ".join(document.buffer_verdict(buffer_readings((0.1, 0.1), (0.2, 0.2)), (1.0, 1.2), corners,
                                            sweep.CORNER_POINTS))
    assert "draws less at 10 of 20 points, by up to 50.0 %" in text


# ==============================================================================
# Integration method
# ==============================================================================

def test_review_cell_replaces_the_built_one(tmp_path):
    source = tmp_path / "netlist"
    source.mkdir()
    (source / "schmitt_buffer.spice").write_text(".subckt schmitt_buffer IN OUT VDD VSS\nXMP1 a b c d x\n.ends\n")
    (source / "other.spice").write_text(".subckt other A\n.ends\n")
    assert integration.write_netlists(source, tmp_path / "out") == 1
    text = (tmp_path / "out" / "schmitt_buffer.spice").read_text()
    assert "XMP1 a b" not in text and text.count("L=5 W=0.42") == 6
    assert (tmp_path / "out" / "other.spice").read_text() == ".subckt other A\n.ends\n"


def test_review_cell_needs_the_built_one(tmp_path):
    (tmp_path / "other.spice").write_text(".subckt other A\n.ends\n")
    with pytest.raises(StudyError, match="no schmitt_buffer"):
        integration.write_netlists(tmp_path, tmp_path / "out")


def test_trapezoidal_bench_drops_only_the_gear_line(tmp_path):
    source = ROOT / "benches" / "tran_schmitt.sp"
    integration.write_bench(source, tmp_path / "trap", "trap")
    integration.write_bench(source, tmp_path / "gear", "gear")
    trap = (tmp_path / "trap" / "tran_schmitt.sp").read_text()
    assert (tmp_path / "gear" / "tran_schmitt.sp").read_text() == source.read_text()
    assert "method=gear" not in trap and trap == source.read_text().replace(".option method=gear\n", "")


def test_bench_without_its_gear_line_fails(tmp_path):
    source = tmp_path / "tran_schmitt.sp"
    source.write_text("* deck\n.option gmin=1e-18\n.end\n")
    with pytest.raises(StudyError, match="no single"):
        integration.write_bench(source, tmp_path / "out", "trap")


def methods_of(trap_at_fs=None):
    found = {}
    for point in integration.POINTS:
        found["gear", point] = clock(1.0)
        found["trap", point] = clock(0.4)
    found["trap", integration.POINTS[2]] = trap_at_fs
    return found


def test_method_without_figures_is_marked_so():
    lines = document.section_methods(methods_of(), "a test run")
    row = next(line for line in lines if line.startswith("fs, 0 C, 1.8 V"))
    assert "no figures" in row and "no oscillation" not in row


def test_method_verdict_counts_and_power_ratio():
    # 1.0 nW with Gear against 0.4 nW with the trapezoidal rule is 2.5 times
    text = " ".join(document.method_verdict(methods_of(clock(0.4, (1, 3))), integration.POINTS))
    assert "Gear integration the cell gives one OUT rise per ring period at 4 of 4 points." in text
    assert "at 3 of 4 points, other counts at fs, 0 C, 1.8 V." in text
    assert "by up to 2.50 times" in text and "not reproduced" in text


def test_method_verdict_keeps_extra_edges_under_gear():
    found = methods_of(clock(0.4))
    found["gear", integration.POINTS[0]] = clock(1.0, (1, 2))
    text = " ".join(document.method_verdict(found, integration.POINTS))
    assert "at 3 of 4 points, other counts at fs, 0 C, 1.0 V" in text and "not reproduced" not in text
