# ==============================================================================
# test_trade.py  trade table, power limits and the review's failing cases
# ==============================================================================

import pathlib

import pytest

from vernal_tick.sizing import design as sizes, extracted, grid, model, trade, transient
from vernal_tick.sizing.decks import Point

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "wake_osc.limits.toml"

CORNERS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
"""


# ==============================================================================
# MIM loads by rule
# ==============================================================================

def test_kit_mim_by_hand():
    # 9.075 um drawn: 2 fF/um2 x 82.36 um2 + 0.19 fF/um x 36.3 um = 171.6 fF
    assert trade.kit_mim_f(9.1) == pytest.approx(171.61e-15, rel=1e-3)


@pytest.mark.parametrize("target", [51e-15, 170e-15, 20e-15])
def test_mim_is_the_smallest_on_grid(target):
    load = trade.mim_for(target)
    assert load.w == load.l
    assert trade.kit_mim_f(load.w) >= target
    assert trade.kit_mim_f(load.w - trade.MIM_GRID_UM) < target


@pytest.mark.parametrize("target", [0.0, -1e-15, float("nan"), float("inf")])
def test_no_mim_for_a_bad_load(target):
    with pytest.raises(trade.TradeError):
        trade.mim_for(target)


def test_loads_follow_the_rule():
    design = trade.loaded(16, 3.3, 40e-15)
    assert trade.kit_mim_f(design.load.w) >= sizes.LOAD_RULE * 40e-15
    assert design.starve.nf == 16 and design.starve.l == 0.5
    assert (design.buffer_up.series, design.buffer_down.series) == (1, 2)
    assert design.buffer_up.l == design.buffer_down.l == 3.3


# ==============================================================================
# power limits of the locked specification
# ==============================================================================

def test_power_limits_of_the_lock():
    assert trade.power_limits(LIMITS) == {grid.TYPICAL: ("power_tt", 1.0), grid.FAST_HOT: ("power_ff_hot", 50.0)}


@pytest.mark.parametrize("rows, message", [
    ("",                                                                  "no binding row"),
    ('[[spec]]\nname = "p"\nfigure = "tran.power_nw"\n',                  "no max"),
    ('[[spec]\nname = "p"\n',                                             "limits.toml"),
    ('[[spec]]\nname = "p"\nfigure = "tran.power_nw"\nmax = 1\ncorners = ["zz"]\n', "unknown corner"),
])
def test_broken_power_limits_fail(tmp_path, rows, message):
    path = tmp_path / "limits.toml"
    path.write_text(CORNERS + rows)
    with pytest.raises(trade.TradeError, match=message):
        trade.power_limits(path)


@pytest.mark.parametrize("order", [1, -1])
def test_tighter_power_row_wins_in_both_orders(tmp_path, order):
    rows = ['[[spec]]\nname = "loose"\nfigure = "tran.power_nw"\nmax = 5\n',
            '[[spec]]\nname = "tight"\nfigure = "tran.power_nw"\nmax = 2\n'][::order]
    path = tmp_path / "limits.toml"
    path.write_text(CORNERS + "\n".join(rows))
    assert trade.power_limits(path) == {grid.TYPICAL: ("tight", 2.0)}


def test_missing_limits_fail(tmp_path):
    with pytest.raises(trade.TradeError, match="no "):
        trade.power_limits(tmp_path / "none.toml")


def _row(point, power=1.0, margin=0.3, flags=()):
    prediction = model.Prediction(point.vdd, 0.7, -50.0, 0.7, [0.0] * 5, [point.vdd] * 5, [1.0] * 5, 0.01,
                                  margin, margin + 0.1, {} if power is None else {"total_nw": power},
                                  {}, list(flags))
    return grid.Row(point, prediction, 1.0)


LIMIT = {grid.FAST_HOT: ("power_ff_hot", 50.0)}


@pytest.mark.parametrize("power, over", [(50.0, False), (50.01, True), (None, True)])
def test_power_flag_limit(power, over):
    rows = [_row(grid.TYPICAL, power=80.0), _row(grid.FAST_HOT, power=power)]
    assert ("power" in trade.flags(rows, LIMIT)) is over


@pytest.mark.parametrize("order", [1, -1])
def test_flags_and_least_margin_in_both_orders(order):
    rows = [_row(grid.TYPICAL, flags=["lock"]), _row(trade.SLOW),
            _row(grid.FAST_HOT, margin=0.4), _row(Point("fs", 0, 1.8), margin=0.12, flags=["swing"])][::order]
    assert trade.flags(rows, LIMIT) == ["lock", "swing"]
    parts = {"total_um2": 1000.0}
    cells = trade.line("4", trade.variant(4, 2.5, sizes.Mim(5.0, 5.0)), rows, parts, LIMIT)
    assert cells[trade.HEADER.index("margin mV")] == "120"
    assert cells[trade.HEADER.index("least margin at")] == "fs, 0 C"


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_gate_in_both_orders(order):
    low, high = _row(grid.TYPICAL), _row(grid.FAST_HOT)
    low.prediction.capacitance["buffer_gate_ff"] = 52.6
    high.prediction.capacitance["buffer_gate_ff"] = 64.6
    assert trade.greatest_gate([low, high][::order]) == pytest.approx(64.6e-15)


def test_transient_from_the_design_sizes():
    design, point = trade.light_buffer_case()
    text = transient.deck(design, point, "models.lib", None, 0.1)
    assert ".include" not in text
    assert ".subckt osc_a_stage IN OUT VDD VSS" in text and ".subckt long_buffer IN OUT VDD VSS" in text
    assert " L=2.5 " in text and " nf=4 " in text


# ==============================================================================
# review cases and the chosen sizes against ngspice
# ==============================================================================

@pytest.fixture(scope="module")
def predicted(tmp_path_factory):
    """Model rows of the two review cases and the chosen sizes, each at its own point."""
    cases = {"S1": trade.short_starve_case(), "S2": trade.light_buffer_case(),
             "chosen": (sizes.centred(), grid.FAST_HOT)}
    folder = tmp_path_factory.mktemp("trade")
    found = {}
    for name, (design, point) in cases.items():
        found[name] = (design, trade.evaluate_many([design], [point], folder / name)[0][0])
    return found


def test_kit_mim_against_the_ac_reading(predicted):
    design, row = predicted["S2"]
    assert trade.kit_mim_f(design.load.w) == pytest.approx(row.prediction.capacitance["mim_ff"] * 1e-15, rel=0.01)


def test_short_starved_length_flags_swing(predicted):
    # The review's transient put the buffer input's lowest level 34 mV above the buffer trip here.
    _, row = predicted["S1"]
    assert row.point == Point("fs", 0, 1.8)
    assert "swing" in row.prediction.flags


def test_light_buffer_flags_power(predicted):
    _, row = predicted["S2"]
    assert row.point == grid.FAST_HOT
    assert "power" in trade.flags([row], trade.power_limits(LIMITS))


def test_chosen_sizes_against_the_transient_where_the_buffer_dominates(predicted, tmp_path):
    design, row = predicted["chosen"]
    result = transient.run(design, grid.FAST_HOT, tmp_path, ROOT / "netlist", row.prediction.period)
    assert row.prediction.frequency == pytest.approx(result.frequency, rel=0.30)
    assert row.prediction.power["total_nw"] == pytest.approx(result.power_nw, rel=0.30)
    assert row.prediction.power["buffer_nw"] > 0.5 * row.prediction.power["total_nw"]
