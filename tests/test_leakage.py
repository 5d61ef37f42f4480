# ==============================================================================
# test_leakage.py  starved NMOS off-current table
# ==============================================================================

import pathlib
import re

import pytest

from vernal_tick import devices
from vernal_tick.sizing import leakage

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBRARY = "/pdk/sky130.lib.spice"

# Planning table of the same device at tt, 27 C from a separate deck, total
# drain current in pA by length in um
TYPICAL_PA = {0.15: 0.196, 0.25: 0.518, 0.5: 0.816, 1.0: 0.681, 2.0: 0.705, 4.0: 0.446}


def _output(lengths=leakage.LENGTHS_UM, extra="", end=True):
    text = "Circuit: leakage\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    text += "".join(f"leak {length:g} {(index + 1) * 1e-13:.6E}\n" for index, length in enumerate(lengths))
    return text + extra + (f"{leakage.END_MARKER}\n" if end else "")


# ==============================================================================
# length of greatest leakage
# ==============================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_greatest_length_in_both_orders(order):
    currents = dict(list({0.15: 2e-13, 0.5: 8e-13, 4.0: 4e-13}.items())[::order])
    assert leakage.greatest_length(currents) == 0.5


def test_greatest_length_tie_goes_to_the_shorter():
    assert leakage.greatest_length({1.0: 5e-13, 0.25: 5e-13, 4.0: 1e-13}) == 0.25


# ==============================================================================
# output reading
# ==============================================================================

def test_synthetic_output_is_read():
    currents = leakage.read(_output())
    assert list(currents) == list(leakage.LENGTHS_UM)
    assert currents[0.15] == pytest.approx(1e-13)
    assert currents[4.0] == pytest.approx(8e-13)


@pytest.mark.parametrize("text, message", [
    (_output(end=False),                                              "end marker"),
    (_output(leakage.LENGTHS_UM[:-1]),                                "no current printed at L 4"),
    (_output(extra="leak 0.5 3e-13\n"),                              "twice"),
    (_output(extra="leak 0.3 3e-13\n"),                              "unknown length"),
    (_output().replace("leak 1 ", "leak 1 $&leak5x"),                "unreadable"),
    (_output().replace("leak 2 7.000000E-13", "leak 2 nan"),         "not finite"),
    (_output().replace("leak 2 7.000000E-13", "leak 2 -7e-13"),      "not positive"),
    (_output().replace("leak 2 7.000000E-13", "leak 2 0"),           "not positive"),
    ("Error: unknown subckt: xm0 d0 0 0 0\n" + _output(),            "ngspice"),
    (_output(extra="doAnalyses: OP:  Timestep too small\n"),         "ngspice"),
])
def test_broken_output_fails(text, message):
    with pytest.raises(leakage.LeakageError, match=message):
        leakage.read(text)


# ==============================================================================
# deck
# ==============================================================================

def test_deck_holds_every_length_once_at_the_drain_voltage():
    deck = leakage.deck(leakage.Condition("ss", 60), LIBRARY)
    assert f".lib {LIBRARY} ss" in deck.splitlines()
    assert ".temp 60" in deck.splitlines()
    assert re.search(r"^\.options .*\bgmin=1e-18\b", deck, re.MULTILINE)
    assert "set num_threads=1" in deck.splitlines()

    instances = [line for line in deck.splitlines() if line.startswith("X")]
    lengths = [float(re.search(r" L=(\S+) ", line)[1]) for line in instances]
    assert lengths == list(leakage.LENGTHS_UM)
    for index, line in enumerate(instances):
        assert line.split()[1:6] == [f"d{index}", "0", "0", "0", "sky130_fd_pr__nfet_01v8"]
        assert " W=10 " in line and " nf=1 " in line
        assert f"vd{index} d{index} 0 0.6" in deck.splitlines()


def test_refused_size_stops_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(leakage, "LENGTHS_UM", (0.15, 0.152))
    with pytest.raises(devices.SizeError, match="grid"):
        leakage.evaluate(tmp_path / "runs", cache=ROOT / "build" / "model_range")
    assert not (tmp_path / "runs").exists()


# ==============================================================================
# against ngspice
# ==============================================================================

def test_typical_currents_against_the_planning_table(tmp_path):
    row, = leakage.evaluate(tmp_path, cache=ROOT / "build" / "model_range",
                            chosen=[leakage.Condition("tt", 27)])
    per_um = row.per_um()
    for length, total_pa in TYPICAL_PA.items():
        assert per_um[length] == pytest.approx(total_pa / leakage.WIDTH_UM, rel=0.1), length
