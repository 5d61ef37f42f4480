# ==============================================================================
# test_timestep.py  tran bench figures at two step caps
# ==============================================================================

import math
import tomllib

import pytest

from vernal_tick.studies import sweep, timestep
from vernal_tick.studies.timestep import COARSE, FINE, Move
from vernal_tick.studies.values import Point, StudyError

from synthetic import BENCHES

TT = Point(1.2, 27, "tt")


def readings(values=None):
    """Figures of every case at both caps, 10 Hz and 1 nW unless values gives (cell, point, steps): figures."""
    found = {(design.cell, point, steps): {"freq": 10.0, "power": 1.0}
             for design, point in timestep.CASES for steps in (COARSE, FINE)}
    found.update(values or {})
    return found


def move(pct, figure="freq"):
    return Move("wake_osc", TT, figure, 100.0, 100.0 + pct)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_committed_deck_at_the_fine_cap(tmp_path):
    timestep.write_bench(BENCHES / "tran.sp", tmp_path, FINE)
    before = (BENCHES / "tran.sp").read_text().splitlines()
    after = (tmp_path / "tran.sp").read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert changed == [(f"let steps        = {COARSE}", f"let steps        = {FINE}")]


def test_committed_deck_at_the_coarse_cap_is_unchanged(tmp_path):
    timestep.write_bench(BENCHES / "tran_schmitt.sp", tmp_path, COARSE)
    assert (tmp_path / "tran_schmitt.sp").read_text() == (BENCHES / "tran_schmitt.sp").read_text()


@pytest.mark.parametrize("text", ["* no cap\n", "let steps = 2000\nlet steps = 2000\n", "let steps = 4000\n"],
                         ids=["missing", "twice", "other_cap"])
def test_deck_refused(tmp_path, text):
    deck = tmp_path / "tran.sp"
    deck.write_text(text)
    with pytest.raises(StudyError):
        timestep.write_bench(deck, tmp_path / "out", FINE)


@pytest.mark.parametrize("deck", ["tran.sp", "tran_schmitt.sp"])
def test_missing_deck_fails(tmp_path, deck):
    with pytest.raises(FileNotFoundError):
        timestep.write_bench(tmp_path / deck, tmp_path / "out", FINE)


def test_committed_schmitt_deck_keeps_its_breakpoints_at_the_fine_cap(tmp_path):
    timestep.write_bench(BENCHES / "tran_schmitt.sp", tmp_path, FINE)
    before = (BENCHES / "tran_schmitt.sp").read_text().splitlines()
    after = (tmp_path / "tran_schmitt.sp").read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert changed == [(f"let steps        = {COARSE}", f"let steps        = {FINE}")]
    assert sum(line.strip() == "alter @vbreaks[pwl] = breaks" for line in after) == 1


def test_schmitt_deck_without_its_breakpoints_fails(tmp_path):
    text = (BENCHES / "tran_schmitt.sp").read_text()
    garbled = text.replace("alter @vbreaks[pwl] = breaks", "* alter @vbreaks[pwl] = breaks")
    assert garbled != text
    (tmp_path / "tran_schmitt.sp").write_text(garbled)
    with pytest.raises(StudyError, match="breakpoints"):
        timestep.write_bench(tmp_path / "tran_schmitt.sp", tmp_path / "out", FINE)


def test_tran_deck_with_breakpoints_fails(tmp_path):
    text = (BENCHES / "tran.sp").read_text().replace(".endc", "alter @vbreaks[pwl] = breaks\n.endc", 1)
    (tmp_path / "tran.sp").write_text(text)
    with pytest.raises(StudyError, match="breakpoints"):
        timestep.write_bench(tmp_path / "tran.sp", tmp_path / "out", FINE)


def test_calls_pin_each_case_and_its_deck_folder(tmp_path):
    planned = timestep.calls(tmp_path, benches=BENCHES)
    assert len(planned) == 2 * len(timestep.CASES)
    for design, steps, call in planned:
        assert call.benches == (design.tran,)
        folder = dict(call.variables)["benches"]
        assert f"let steps        = {steps}" in (tmp_path / f"steps_{steps}" / "benches" / f"{design.tran}.sp").read_text()
        assert folder == str(tmp_path / f"steps_{steps}" / "benches")
    assert len({call.folder for _, _, call in planned}) == len(planned)


# ------------------------------------------------------------------------------
# Moves
# ------------------------------------------------------------------------------

def test_move_by_hand():
    # 20.0 Hz at the coarse cap and 20.1 Hz at the fine one is +0.5 %
    assert Move("wake_osc", TT, "freq", 20.0, 20.1).pct == pytest.approx(0.5)
    assert Move("wake_osc", TT, "freq", 20.1, 20.0).pct == pytest.approx(-0.4975, abs=1e-4)


@pytest.mark.parametrize(("pct", "flagged"), [(1.001, True), (-1.001, True), (0.999, False), (-0.999, False)])
def test_limit(pct, flagged):
    assert timestep.over([move(pct)]) == ([move(pct)] if flagged else [])


# the Schmitt rival's power at tt, 27 C, 1.2 V, just past 1 % and just inside it
@pytest.mark.parametrize(("power", "flagged"), [(1.01001, True), (0.98999, True), (1.00999, False),
                                                (0.99001, False)])
def test_schmitt_limit(power, flagged):
    found = timestep.moves(readings({(sweep.SCHMITT.cell, TT, FINE): {"freq": 10.0, "power": power}}))
    assert [(move.design, move.point, move.figure) for move in timestep.over(found)] == \
        ([(sweep.SCHMITT.cell, TT, "power")] if flagged else [])


def test_every_schmitt_stretch_supply_is_checked():
    config = tomllib.loads((BENCHES.parent / "signoff" / "wake_osc.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == sweep.SCHMITT.rows["power"])
    supplies = sorted(point.vdd for design, point in timestep.CASES if design is sweep.SCHMITT and point.corner == "tt")
    assert supplies == sorted(row["at"]["vdd"]) and row["corners"] == ["tt"] and row["at"]["temp"] == 27
    assert FINE == 4 * COARSE


@pytest.mark.parametrize("order", [(0.5, -0.8), (-0.8, 0.5)])
def test_largest_in_size_wins_in_either_order(order):
    assert timestep.largest([move(pct) for pct in order], "freq").pct == pytest.approx(-0.8)


def test_largest_of_a_figure_without_moves_fails():
    with pytest.raises(StudyError):
        timestep.largest([move(0.1)], "power")


def test_moves_in_order_of_the_cases():
    design, point = timestep.CASES[1]
    found = timestep.moves(readings({(design.cell, point, FINE): {"freq": 10.05, "power": 0.99}}))
    assert len(found) == 2 * len(timestep.CASES)
    assert [move.pct for move in found[2:4]] == [pytest.approx(0.5), pytest.approx(-1.0)]
    assert all(move.pct == 0 for move in found[:2] + found[4:])


@pytest.mark.parametrize("steps", [COARSE, FINE])
def test_case_without_figures_fails(steps):
    design, point = timestep.CASES[-1]
    with pytest.raises(StudyError, match=f"1/{steps}"):
        timestep.moves(readings({(design.cell, point, steps): None}))


@pytest.mark.parametrize("value", [None, 0.0, -1.0, math.nan, "10"])
def test_garbled_figure_fails(value):
    design, point = timestep.CASES[0]
    with pytest.raises(StudyError):
        timestep.moves(readings({(design.cell, point, FINE): {"freq": value, "power": 1.0}}))


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def test_table_says_the_cap_stands():
    text = timestep.table(timestep.moves(readings()), "make timestep, the run of commit test")
    assert "(make timestep, the run of commit test)" in text
    assert f"so the cap of 1/{COARSE} stands" in text
    assert text.count("   * - ``") == 2 * len(timestep.CASES)


def test_table_says_the_cap_is_too_coarse():
    design, point = timestep.CASES[2]
    found = timestep.moves(readings({(design.cell, point, FINE): {"freq": 10.0, "power": 1.02}}))
    text = timestep.table(found, "test")
    assert f"1 of {2 * len(timestep.CASES)} figures moved by 1 % or more" in text
    assert "+2.000 % in power" in text
    assert design.cell == sweep.OSC_A.cell and "fs temp=0 vdd=1.8" in text
