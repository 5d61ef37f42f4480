# ==============================================================================
# test_layout_check.py  guard ring and column dummy check
# ==============================================================================

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from vernal_tick.layout_check import columns, report
from vernal_tick.layout_check.columns import Device

ROOT   = pathlib.Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

# the venv has no KLayout, so the reading runs in the interpreter that has it
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "python3")

PITCH = 3.12


# ------------------------------------------------------------------------------
# Columns, from devices written in the test
# ------------------------------------------------------------------------------

def gate(y, l=17.5, w=0.42, x=0.0):
    return (x, y, x + l, y + w)


def nmos(y, s, g, d, l=17.5, w=0.42, x=0.0, b="VSS"):
    return Device("nfet", w, l, gate(y, l, w, x), s, g, d, b)


def dummy(y, l=17.5, w=0.42, x=0.0, rail="VSS"):
    return nmos(y, rail, rail, rail, l, w, x, rail)


def buffer_column(first=True, last=True, pitch=PITCH, l=17.5):
    """The long buffer's NMOS column from the bottom: dummy, OUT side, VSS side, dummy."""
    found = [dummy(0.0, l)] if first else []
    found += [nmos(pitch, "mid", "IN", "OUT", l), nmos(2 * pitch, "VSS", "IN", "mid", l)]
    found += [dummy(3 * pitch, l)] if last else []
    return found


def flagged(devices):
    return [devices[index] for index in columns.unserved_ends(devices)]


def test_column_with_both_dummies():
    assert sorted(map(sorted, columns.chains(buffer_column()))) == [[1, 2]]
    assert flagged(buffer_column()) == []


def test_first_dummy_missing():
    devices = buffer_column(first=False)
    assert flagged(devices) == [devices[0]]
    assert devices[0].d == "OUT"


def test_last_dummy_missing():
    devices = buffer_column(last=False)
    assert flagged(devices) == [devices[2]]
    assert devices[2].s == "VSS"


@pytest.mark.parametrize("first, last", [(False, True), (True, False), (True, True), (False, False)])
def test_order_of_reading(first, last):
    devices = buffer_column(first, last)
    assert flagged(devices[::-1]) == flagged(devices)


def test_one_device_needs_two_dummies():
    alone = nmos(PITCH, "VSS", "IN", "OUT")
    assert flagged([dummy(0.0), alone, dummy(2 * PITCH)]) == []
    assert flagged([dummy(0.0), alone]) == [alone]
    assert flagged([alone, dummy(2 * PITCH)]) == [alone]


def test_dummy_distance_limit():
    """A dummy serves an end within NEIGHBOUR_UM of its gate, edge to edge."""
    inside = columns.NEIGHBOUR_UM - 0.01 + 0.42
    outside = columns.NEIGHBOUR_UM + 0.01 + 0.42
    active = buffer_column(first=False, last=False)
    near = [dummy(PITCH - inside)] + active + [dummy(2 * PITCH + inside)]
    far = [dummy(PITCH - outside)] + active + [dummy(2 * PITCH + outside)]
    assert flagged(near) == []
    assert flagged(far) == active


def test_long_channel_limit():
    short = columns.LONG_UM - 0.01
    assert flagged(buffer_column(first=False, last=False, l=short)) == []
    at_limit = buffer_column(first=False, last=False, l=columns.LONG_UM)
    assert flagged(at_limit) == at_limit


def test_dummy_of_another_size_serves_nothing():
    devices = [dummy(0.0, l=15.0)] + buffer_column(first=False)
    assert flagged(devices) == [devices[1]]


def test_dummy_serves_one_end_only():
    """Two one-device columns side by side with one dummy between them leave one end without its own."""
    left = nmos(0.0, "VSS", "A", "X", x=0.0)
    right = nmos(0.0, "VSS", "B", "Y", x=2 * 17.5 + 2.0)
    between = [dummy(0.0, x=17.5 + 0.5), dummy(2.0, x=17.5 + 0.5)]
    outer = [dummy(0.0, x=-17.5 - 0.5), dummy(0.0, x=3 * 17.5 + 2.5)]
    assert len(flagged([left, right] + between + outer)) == 0
    assert len(flagged([left, right, between[0]] + outer)) == 1
    assert flagged([left, right, between[0]]) == [left, right]


def test_dummy_needs_every_terminal_on_its_rail():
    assert dummy(0.0).dummy
    assert not nmos(0.0, "VSS", "VSS", "OUT").dummy
    assert not nmos(0.0, "VSS", "IN", "VSS").dummy
    assert not nmos(0.0, "VSS", "VSS", "VSS", b="SUB").dummy


def test_devices_on_one_net_with_a_gate_are_not_in_series():
    """A source or drain net that also drives a gate joins no column."""
    upper = nmos(PITCH, "mid", "IN", "OUT")
    lower = nmos(2 * PITCH, "VSS", "mid", "mid2")
    assert sorted(map(sorted, columns.chains([upper, lower]))) == [[0], [1]]


# ------------------------------------------------------------------------------
# Report lines and the library
# ------------------------------------------------------------------------------

class Extracted:
    def __init__(self, name, devices, rings):
        self.name, self.devices, self.rings = name, devices, rings


def test_like_gates_share_a_line():
    fingers = [nmos(0.0, "foot", "VSS", "OUT", l=0.5, w=10, x=x) for x in (0.0, 0.8)]
    fingers.append(nmos(0.0, "OUT", "VSS", "foot", l=0.5, w=10, x=1.6))
    switch = nmos(20.0, "VSS", "IN", "foot", l=0.15)
    cell = Extracted("osc_a_stage", fingers + [switch], {0: ["diffusion"], 1: ["diffusion"], 2: ["diffusion"],
                                                        3: ["metal1"]})
    lines = report.findings(cell)
    assert lines == ["osc_a_stage: p-tap ring open around nfet 10/0.5 at (0.25, 5.00) um "
                     "(first of 3 gates on the same nets) (diffusion)",
                     "osc_a_stage: p-tap ring open around nfet 0.42/0.15 at (0.07, 20.21) um (metal1)"]


def test_clean_cell_has_no_line():
    devices = buffer_column()
    assert report.findings(Extracted("long_buffer", devices, {k: [] for k in range(len(devices))})) == []


def test_library_of_the_project():
    paths = report.library(ROOT, "signoff/wake_osc.toml")
    assert len(paths) == 16
    assert paths["wake_osc"] == ROOT / "build" / "gds" / "wake_osc.gds"


def test_library_garbled(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "wake_osc.toml").write_text("[library\ncells = [")
    with pytest.raises(Exception):
        report.library(tmp_path, "signoff/wake_osc.toml")
    with pytest.raises(FileNotFoundError):
        report.library(tmp_path, "signoff/none.toml")


def run_check(root, *arguments, python=(KLAYOUT_PYTHON,), source=None):
    """The check's exit status and output, with the package taken from source (the root unless given)."""
    done = subprocess.run([*python, "-m", "vernal_tick.layout_check", "--root", str(root), *arguments],
                          cwd=root, env={**os.environ, "PYTHONPATH": str(source or root)},
                          capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


# ------------------------------------------------------------------------------
# Ring rules, on small cells drawn by tests/synthetic_gds.py
# ------------------------------------------------------------------------------

# case name: (drawing, problems printed, or None for a pass)
RING_CASES = {
    "n_closed":            ({}, None),
    "n_no_ring":           ({"rings": []}, "diffusion"),
    "n_gap":               ({"rings": [{"gap": 0.6}]}, "diffusion"),
    "n_no_metal1":         ({"rings": [{"skip": ["metal1"]}]}, "metal1"),
    "n_no_li1":            ({"rings": [{"skip": ["li1"]}]}, "li1"),
    "n_no_mcon":           ({"rings": [{"skip": ["mcon"]}]}, "mcon gap"),
    "n_licon_2p15":        ({"size": 7.15, "rings": [{"pitch": {"licon": 2.15}}]}, None),
    "n_licon_2p19":        ({"size": 7.27, "rings": [{"pitch": {"licon": 2.19}}]}, "licon gap"),
    "n_inner_open":        ({"rings": [{"skip": ["metal1"]}, {}]}, "metal1"),
    "n_inner_open_rev":    ({"rings": [{"skip": ["metal1"]}, {}], "outer_first": True}, "metal1"),
    "n_outer_open":        ({"rings": [{}, {"skip": ["metal1"]}]}, None),
    "n_outer_open_rev":    ({"rings": [{}, {"skip": ["metal1"]}], "outer_first": True}, None),
    "p_closed":            ({"device": "p"}, None),
    "p_nwell_to_ring":     ({"device": "p", "nwell": 0.0}, "n-well"),
    "p_nwell_on_device":   ({"device": "p", "nwell": -2.5}, "n-well"),
}


@pytest.fixture(scope="module")
def ring_lines(tmp_path_factory):
    """The check's lines for every ring case, from one run."""
    root = tmp_path_factory.mktemp("rings")
    (root / "gds").mkdir()
    (root / "signoff").mkdir()
    cases = [{"name": name, **drawing} for name, (drawing, _) in RING_CASES.items()]
    (root / "cases.json").write_text(json.dumps(cases))
    subprocess.run([KLAYOUT_PYTHON, str(ROOT / "tests" / "synthetic_gds.py"), str(root / "cases.json"),
                    str(root / "gds")], check=True, capture_output=True, timeout=120)
    (root / "signoff" / "rings.toml").write_text(
        f"[library]\ncells  = {json.dumps(list(RING_CASES))}\nlayout = \"gds/{{cell}}.gds\"\n")
    code, output = run_check(root, "--config", "signoff/rings.toml", source=ROOT)
    return code, output


@pytest.mark.parametrize("name", RING_CASES)
def test_ring_rule(ring_lines, name):
    code, output = ring_lines
    assert code == 1, output
    problem = RING_CASES[name][1]
    mine = [line for line in output.splitlines() if line.startswith(f"layout-check: {name}: ")]
    if problem is None:
        assert mine == [f"layout-check: {name}: 1 gate, 0 long, pass"], output
        return
    kind, tap = ("pfet 2/0.5", "n-tap") if name.startswith("p_") else ("nfet 2/0.5", "p-tap")
    assert len(mine) == 2, output
    assert re.fullmatch(rf"layout-check: {name}: {tap} ring open around {kind} at \([\d.]+, [\d.]+\) um "
                        rf"\({problem}\)", mine[0]), mine[0]


# ------------------------------------------------------------------------------
# Built layouts, read by KLayout
# ------------------------------------------------------------------------------



def test_every_built_cell_passes():
    code, output = run_check(ROOT)
    assert code == 0, output
    assert output.splitlines()[-1] == "layout-check: PASS, 16 cells"
    assert "layout-check: mim_tile: no MOS device, nothing to check, pass" in output


@pytest.fixture(scope="module")
def broken(tmp_path_factory):
    """Copies of the project with one fault patch each, and their stage and buffer built."""
    built = {}

    def build(fault, cells):
        if fault in built:
            return built[fault]
        copy = tmp_path_factory.mktemp(fault)
        for folder in ("vernal_tick", "signoff"):
            shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
        for folder in ("footprints", "model_range"):
            shutil.copytree(ROOT / "build" / folder, copy / "build" / folder)
        subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / f"{fault}.patch")],
                       cwd=copy, check=True, capture_output=True)
        subprocess.run([sys.executable, "-m", "vernal_tick.build", "--root", "build", *cells], cwd=copy,
                       env={**os.environ, "PYTHONPATH": str(copy)}, check=True, capture_output=True, timeout=300)
        built[fault] = run_check(copy, *cells)
        return built[fault]

    return build


@pytest.mark.parametrize("fault, expected", [
    ("guard_ring_missing", ["osc_a_stage: p-tap ring open around nfet", "long_buffer: p-tap ring open around nfet"]),
    ("guard_ring_gap", ["osc_a_stage: n-tap ring open around pfet", "long_buffer: n-tap ring open around pfet"]),
])
def test_broken_ring_fails(broken, fault, expected):
    code, output = broken(fault, ["osc_a_stage", "long_buffer"])
    assert code == 1, output
    for text in expected:
        assert f"layout-check: {text}" in output, output
    assert "FAIL in 2 of 2 cells: osc_a_stage, long_buffer" in output


def dummy_lines(output):
    return re.findall(r"long_buffer: no dummy at the column end of nfet 0\.42/17\.5 at \([\d.]+, ([\d.]+)\) um",
                      output)


def test_missing_dummies_fail_each_with_its_own_line(broken):
    first_code, first = broken("dummy_missing", ["long_buffer"])
    last_code, last = broken("dummy_missing_last", ["long_buffer"])
    assert first_code == 1 and last_code == 1, first + last
    assert len(dummy_lines(first)) == 1 and len(dummy_lines(last)) == 1, first + last
    # the first dummy sits at the bottom of the column, so the end it leaves is the lower one
    assert float(dummy_lines(first)[0]) < float(dummy_lines(last)[0])
    assert "pfet" not in first + last


def test_cell_with_no_device():
    code, output = run_check(ROOT, "mim_tile", "long_buffer")
    assert code == 0, output
    assert "layout-check: mim_tile: no MOS device, nothing to check, pass" in output
    code, output = run_check(ROOT, "mim_tile")
    assert code == 1
    assert output.splitlines()[-1] == "layout-check: FAIL, no MOS device was found in any cell"


@pytest.fixture
def bare(tmp_path):
    shutil.copytree(ROOT / "vernal_tick", tmp_path / "vernal_tick", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    (tmp_path / "build" / "gds").mkdir(parents=True)
    return tmp_path


def test_missing_gds(bare):
    code, output = run_check(bare, "long_buffer")
    assert code == 1
    assert f"layout-check: long_buffer: no GDS at {bare}/build/gds/long_buffer.gds" in output


def test_unreadable_gds(bare):
    (bare / "build" / "gds" / "long_buffer.gds").write_bytes(b"\x00\x06\x00\x02garbled" * 8)
    code, output = run_check(bare, "long_buffer")
    assert code == 1
    assert "layout-check: long_buffer: " in output and "could not be read" in output


def test_gds_of_another_cell(bare):
    shutil.copy(ROOT / "build" / "gds" / "osc_a_stage.gds", bare / "build" / "gds" / "long_buffer.gds")
    code, output = run_check(bare, "long_buffer")
    assert code == 1
    assert "holds no cell named long_buffer" in output


def test_without_klayout():
    code, output = run_check(ROOT, "long_buffer", python=(KLAYOUT_PYTHON, "-S"))
    assert code == 1
    assert "layout-check: FAIL, KLayout's Python module is missing" in output
