# ==============================================================================
# test_duty_rival.py  latch rival figures on both netlists
# ==============================================================================

import json
import pathlib

import numpy as np

import pytest

from vernal_tick.studies import duty, duty_rival, sweep, values
from vernal_tick.studies.duty import HOT, TYPICAL
from vernal_tick.studies.values import Point, StudyError

ROOT    = pathlib.Path(__file__).resolve().parent.parent
LIMITS  = ROOT / "signoff" / "wake_osc.limits.toml"
FS_COLD = Point(1.8, 0, "fs")
GATING  = ((0.412, FS_COLD), (0.388, TYPICAL))


def clean(point):
    return {"latch_freq": 20.0 + point.vdd, "latch_power": 0.13, "latch_duty": 50.0, "latch_vol": 0.0,
            "latch_voh": 100.0, "latch_startup": 1.1, "latch_edges": (1.0, 1.0), "latch_ring_low": 0.0,
            "latch_ring_high": point.vdd, "latch_ring_freq": 20.0, "latch_ring_power": 0.13}


def all_rows(changes=None):
    rows = {point: duty_rival.renamed(clean(point)) for point in duty.POINTS}
    for point, found in (changes or {}).items():
        rows[point].update(duty_rival.renamed(found))
    return rows


def summary(rows):
    trips = {(duty_rival.EXTRACTED.name, point): point.vdd / 2 for point in sweep.CORNER_POINTS if point.vdd == 1.8}
    return duty.summarize(duty_rival.EXTRACTED, rows, trips, duty.limits(LIMITS))


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def test_every_latch_row_of_the_configuration_is_carried():
    rows = values.config_rows(ROOT / sweep.CONFIG)
    latch = {name for name in rows if name.startswith("latch_")}
    assert latch == set(duty_rival.BINDING)
    sweep.check_designs(ROOT / sweep.CONFIG, designs=(sweep.LATCH,))


def test_rows_take_the_binding_names():
    found = duty_rival.renamed({"latch_freq": 17.9, "latch_power": 0.134})
    assert found == {"freq_range": 17.9, "freq_tt": 17.9, "power_tt": 0.134, "power_ff_hot": 0.134}


def test_row_of_another_block_refused():
    with pytest.raises(StudyError, match="schmitt_freq"):
        duty_rival.renamed({"schmitt_freq": 21.0})


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(1.4, 30.0), (30.0, 1.4)])
def test_extremes_in_both_orders(first, second):
    one, other = sweep.CORNER_POINTS[0], sweep.CORNER_POINTS[-1]
    rows = all_rows({one: {"latch_freq": first}, other: {"latch_freq": second}})
    least, greatest = duty_rival.extremes(rows, "freq_range")
    assert least == (1.4, one if first == 1.4 else other)
    assert greatest == (30.0, other if second == 30.0 else one)


def test_extremes_read_both_ends_of_a_range():
    rows = all_rows({FS_COLD: {"latch_edges": (1.0, 2.0)}})
    assert duty_rival.extremes(rows, "edges_per_period")[1] == (2.0, FS_COLD)


def test_extremes_without_a_figure_fail():
    rows = all_rows()
    for found in rows.values():
        del found["voh"]
    with pytest.raises(StudyError, match="no voh"):
        duty_rival.extremes(rows, "voh")


def test_binding_rows_judged_on_the_rival():
    rows = all_rows({HOT: {"latch_power": 50.01}, FS_COLD: {"latch_voh": 89.99}})
    assert summary(rows).misses == {"power_ff_hot": [(HOT, 50.01)], "voh": [(FS_COLD, 89.99)]}
    assert summary(all_rows()).misses == {}


def test_table_of_both_netlists():
    rows = all_rows({FS_COLD: {"latch_duty": 45.3}, TYPICAL: {"latch_freq": 17.87}})
    first = duty_rival.figures(summary(rows), rows, GATING)
    second = duty_rival.figures(summary(rows), rows, GATING, (4939.2, 729.3))
    text = duty_rival.table([("Schematic", first), ("Extracted", second)], "a run")
    assert "(a run)." in text.splitlines()[0]
    assert "     - 45.3 % (fs, 0 C, 1.8 V)" in text
    assert "     - 17.87 Hz" in text
    assert "     - 4939.2 um2, 729 fF" in text and "     - no layout" in text
    assert "     - none" in text


@pytest.mark.parametrize("first, second", [(99.5, 100.0), (100.0, 99.5)])
def test_worst_voh_in_both_orders(first, second):
    one, other = sweep.CORNER_POINTS[0], sweep.CORNER_POINTS[-1]
    rows = all_rows({one: {"latch_voh": first}, other: {"latch_voh": second}})
    found = dict(duty_rival.figures(summary(rows), rows, GATING))
    assert found["Worst VOH"] == f"99.50 % ({duty._where(one if first == 99.5 else other)})"
    clean_rows = all_rows()
    assert dict(duty_rival.figures(summary(clean_rows), clean_rows, GATING))["Worst VOH"] == "100.00 % at all 20 points"


def test_edges_over_one_are_shown_with_their_point():
    rows = all_rows({FS_COLD: {"latch_edges": (1.0, 2.0)}})
    found = dict(duty_rival.figures(summary(rows), rows, GATING))["OUT rises per ring period"]
    assert found.endswith("to 2 (fs, 0 C, 1.8 V)")
    assert dict(duty_rival.figures(summary(all_rows()), all_rows(), GATING))["OUT rises per ring period"] == \
        "1 at all 21 points"


def test_table_with_columns_out_of_order_fails():
    rows = all_rows()
    found = duty_rival.figures(summary(rows), rows, GATING)
    with pytest.raises(StudyError, match="out of order"):
        duty_rival.table([("Schematic", found), ("Extracted", found[::-1])], "a run")


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

def report(tmp_path, figures):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": figures}))
    return path


def test_area_read(tmp_path):
    path = report(tmp_path, {"wake_osc_latch.area_um2": 4939.164, "wake_osc_latch.wiring_fF": 729.3})
    assert duty_rival.read_area(path) == (4939.164, 729.3)


@pytest.mark.parametrize("figures", [{"wake_osc_latch.area_um2": 4939.164},
                                     {"wake_osc_latch.area_um2": True, "wake_osc_latch.wiring_fF": 729.3},
                                     {"wake_osc.area_um2": 3710.8, "wake_osc.wiring_fF": 504.0}])
def test_area_missing_fails(tmp_path, figures):
    with pytest.raises(StudyError, match="no figure"):
        duty_rival.read_area(report(tmp_path, figures))


def test_area_without_report_fails(tmp_path):
    with pytest.raises(StudyError, match="no "):
        duty_rival.read_area(tmp_path / "report.json")
    (tmp_path / "garbled.json").write_text("{figures")
    with pytest.raises(StudyError, match="no figures"):
        duty_rival.read_area(tmp_path / "garbled.json")


# ------------------------------------------------------------------------------
# Gating
# ------------------------------------------------------------------------------

def nodes_file(tmp_path, n1_rises=(0.09,), n3=0.2, n4=0.3, periods=4):
    """OUT rising at 0.1 of each 1 s period, node 1 just before it, node 2 at 0.7, in wrdata's columns."""
    time = np.linspace(0, periods, 4000 * periods + 1)
    phase = time % 1.0
    out = np.where((phase >= 0.1) & (phase < 0.6), 1.2, 0.0)
    n1 = np.zeros_like(time)
    for at in n1_rises:
        n1 = np.where((phase >= at) & (phase < at + 0.05), 1.2, n1)
    n2 = np.where((phase >= 0.7) & (phase < 0.9), 1.2, 0.0)
    columns = [time, out]
    for node in (n1, n2, np.full_like(time, n3), np.full_like(time, n4), np.zeros_like(time)):
        columns += [time, node]
    path = tmp_path / "nodes.txt"
    np.savetxt(path, np.column_stack(columns))
    return path


def test_gating_levels_read_at_the_rises(tmp_path):
    found = duty_rival.gating_levels(nodes_file(tmp_path, n3=0.21, n4=0.34), 1.2)
    assert found == pytest.approx({"gate_n3": 0.21, "gate_n4": 0.34})


def test_node_1_read_where_it_rises_after_out(tmp_path):
    found = duty_rival.gating_levels(nodes_file(tmp_path, n1_rises=(0.12,), n3=0.25), 1.2)
    assert found["gate_n3"] == pytest.approx(0.25)


def test_node_1_rising_twice_fails(tmp_path):
    with pytest.raises(StudyError, match="node 1 rises 2 times"):
        duty_rival.gating_levels(nodes_file(tmp_path, n1_rises=(0.02, 0.09)), 1.2)


def test_gating_without_waveforms_fails(tmp_path):
    with pytest.raises(StudyError, match="no "):
        duty_rival.gating_levels(tmp_path / "nodes.txt", 1.2)
    (tmp_path / "short.txt").write_text("0 0 0 0\n1 1 1 1\n")
    with pytest.raises(StudyError, match="columns"):
        duty_rival.gating_levels(tmp_path / "short.txt", 1.2)
    (tmp_path / "garbled.txt").write_text("0 0 x\n")
    with pytest.raises(StudyError):
        duty_rival.gating_levels(tmp_path / "garbled.txt", 1.2)


def test_gating_with_too_few_periods_fails(tmp_path):
    with pytest.raises(StudyError, match="fewer than three rises"):
        duty_rival.gating_levels(nodes_file(tmp_path, periods=2), 1.2)


@pytest.mark.parametrize("first, second", [(0.30, 0.10), (0.10, 0.30)])
def test_least_gating_margin_in_both_orders(first, second):
    one, other = duty.POINTS[0], duty.POINTS[-1]
    rows = {point: {"gate_n3": 0.0, "gate_n4": 0.0} for point in duty.POINTS}
    rows[one]["gate_n3"], rows[other]["gate_n3"] = first, second
    trips = {(sense, point): 0.7 for sense in ("latch_n3", "latch_n4") for point in duty.POINTS}
    reset, chosen = duty_rival.gating_margins(rows, trips)
    assert reset == (pytest.approx(0.4), one if first == 0.30 else other)
    assert chosen[0] == pytest.approx(0.7)


def test_gating_margin_without_a_trip_fails():
    rows = {point: {"gate_n3": 0.1, "gate_n4": 0.1} for point in duty.POINTS}
    trips = {("latch_n3", point): 0.7 for point in duty.POINTS}
    with pytest.raises(StudyError, match="latch_n4"):
        duty_rival.gating_margins(rows, trips)


def test_gating_trip_decks_hold_the_other_inputs_at_vdd():
    assert duty.SENSE["latch_n3"] == ("xdut 0 0 in 0 vdd out vdd 0 rise_latch", "v(xdut.reset_b)")
    assert duty.SENSE["latch_n4"] == ("xdut vdd vdd 0 in 0 out vdd 0 rise_latch", "v(xdut.set_b)")


def test_node_bench_writes_the_rival_nodes(tmp_path):
    folder = duty.node_bench(ROOT / "benches", tmp_path, "tran_latch", duty_rival.NODE_NETS)
    text = (folder / "tran_latch.sp").read_text()
    assert "  print start_periods\n  wrdata nodes.txt v(out) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) " \
           "v(xdut.ring)\n" in text
    assert (folder / "tran.sp").read_text() == (ROOT / "benches" / "tran.sp").read_text()
    with pytest.raises(StudyError, match="no "):
        duty.node_bench(ROOT / "benches", tmp_path / "other", "tran_none")
