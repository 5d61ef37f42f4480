# ==============================================================================
# test_duty_rival.py  latch rival figures on both netlists
# ==============================================================================

import json
import pathlib

import pytest

from vernal_tick.studies import duty, duty_rival, sweep, values
from vernal_tick.studies.duty import HOT, TYPICAL
from vernal_tick.studies.values import Point, StudyError

ROOT    = pathlib.Path(__file__).resolve().parent.parent
LIMITS  = ROOT / "signoff" / "wake_osc.limits.toml"
FS_COLD = Point(1.8, 0, "fs")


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
    first = duty_rival.figures(summary(rows), rows)
    second = duty_rival.figures(summary(rows), rows, (4939.2, 729.3))
    text = duty_rival.table([("Schematic", first), ("Extracted", second)], "a run")
    assert "(a run)." in text.splitlines()[0]
    assert "     - 45.3 % (fs, 0 C, 1.8 V)" in text
    assert "     - 17.87 Hz" in text
    assert "     - 4939.2 um2, 729 fF" in text and "     - no layout" in text
    assert "     - none" in text


def test_table_with_columns_out_of_order_fails():
    rows = all_rows()
    found = duty_rival.figures(summary(rows), rows)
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
