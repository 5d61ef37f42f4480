# ==============================================================================
# test_primitives.py  layout primitives and cell plans
# ==============================================================================

import pathlib

import pytest

from vernal_tick import devices, magic
from vernal_tick.primitives import device_column, geometry, guard_rings, inverter_cell, mos, rows
from vernal_tick.primitives.geometry import Layout, Rect, units
from vernal_tick.primitives.inverter_cell import Size
from vernal_tick.primitives.starved_stack import always_on, starved

FIXTURES = pathlib.Path(__file__).parent / "fixtures"
CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture
def no_magic(monkeypatch):
    def refuse(*arguments, **keywords):
        raise AssertionError("Magic started for a size that should have been refused")
    monkeypatch.setattr(magic, "run", refuse)


# ==============================================================================
# geometry
# ==============================================================================

def test_grid():
    assert units(0.42) == 84
    assert units(10.0) == 2000
    with pytest.raises(ValueError, match="grid"):
        units(0.4225)


def test_inverted_rectangle():
    with pytest.raises(ValueError):
        Rect(10, 0, 0, 10)


def test_contacts_painted_after_wires():
    layout = Layout("order")
    layout.paint("via1", Rect(0, 0, 52, 52))
    layout.paint("metal2", Rect(-40, 0, 200, 52))
    script = layout.tcl("order.gds")
    assert script.index("paint metal2") < script.index("paint via1")
    assert script.rstrip().endswith("puts VT_SCRIPT_DONE")


# ==============================================================================
# generator footprints
# ==============================================================================

def test_footprint_of_four_fingers():
    found = mos.footprint_from_mag((FIXTURES / "nfet_01v8_w10_l0.5_nf4.mag").read_text())
    assert len(found.gates) == 4
    assert len(found.columns) == 5
    assert len(found.sources) == 3 and len(found.drains) == 2
    assert found.box.x0 == 0 and found.box.y0 == 0
    assert all(gate.y0 >= found.diffusion.y1 for gate in found.gates)
    assert found.diffusion.height == units(10.0)


def test_footprint_without_metal_fails():
    with pytest.raises(ValueError, match="metal1"):
        mos.footprint_from_mag((CASES / "footprint_no_metal.mag").read_text())


def test_footprint_with_stray_metal_fails():
    with pytest.raises(ValueError, match="neither"):
        mos.footprint_from_mag((CASES / "footprint_stray_metal.mag").read_text())


def test_footprint_of_empty_file_fails():
    with pytest.raises(ValueError):
        mos.footprint_from_mag("")


# ==============================================================================
# starved stack, column and inverter plans
# ==============================================================================

def test_starved_gates_tied_off():
    nmos = starved("MS", "nfet_01v8", 10, 0.5, 4, drain="OUT", source="foot")
    pmos = starved("MS", "pfet_01v8", 1, 0.5, 1, drain="x", source="VDD")
    assert (nmos.g, nmos.b) == ("VSS", "VSS")
    assert (pmos.g, pmos.b) == ("VDD", "VDD")
    assert always_on("MH", 2, 0.15, 1, drain="headp", source="VDD").g == "VSS"


def test_column_with_dummies():
    chain = device_column.column("MN", "nfet_01v8", 0.42, 10.0, 3, "OUT", "VSS", "IN")
    assert [device.role for device in chain] == ["dummy", "active", "active", "active", "dummy"]
    assert [(d.d, d.s) for d in chain[1:-1]] == [("OUT", "mid1"), ("mid1", "mid2"), ("mid2", "VSS")]
    for dummy in (chain[0], chain[-1]):
        assert set(dummy.nets().values()) == {"VSS"}


@pytest.mark.parametrize("series", [0, 2.0, -1])
def test_column_count_refused(series):
    with pytest.raises(devices.SizeError):
        device_column.column("MN", "nfet_01v8", 0.42, 10.0, series, "OUT", "VSS", "IN")


@pytest.mark.parametrize("model, w, l", [("nfet_01v8", 0.415, 10.0), ("pfet_01v8", 0.42, 0.145),
                                         ("nokit_pfet", 0.42, 10.0)])
def test_column_size_refused(model, w, l):
    with pytest.raises(devices.SizeError):
        device_column.column("MP", model, w, l, 1, "OUT", "VDD", "IN")


def test_osc_a_and_osc_b_stacks():
    size = dict(pull_up=Size(0.42, 1.0), pull_down=Size(0.42, 0.15), header=Size(2.0, 0.15),
                starve=Size(10.0, 0.5, nf=4))
    nmos_a, pmos_a = inverter_cell.regions(**size, starved_at="output")
    nmos_b, _ = inverter_cell.regions(**size, starved_at="vss")
    by_name = lambda region: {device.name: device for device in region.devices}

    assert by_name(nmos_a)["MSTARVE"].d == "OUT" and by_name(nmos_a)["MNSW"].s == "VSS"
    assert by_name(nmos_b)["MSTARVE"].s == "VSS" and by_name(nmos_b)["MNSW"].d == "OUT"
    assert by_name(pmos_a)["MHEAD"].s == "VDD" and by_name(pmos_a)["MPSW"].s == "headp"

    _, plain = inverter_cell.regions(Size(0.42, 1.0), Size(0.42, 0.15))
    assert [device.name for device in plain.devices] == ["MPSW"] and plain.devices[0].s == "VDD"

    with pytest.raises(ValueError, match="output or vss"):
        inverter_cell.regions(**size, starved_at="middle")


# ==============================================================================
# guard rings and routing
# ==============================================================================

def test_rings():
    layout = Layout("rings")
    guard_rings.draw(layout, "n", Rect(0, 0, 1000, 1000))
    layers = {layer for layer, _ in layout.shapes}
    assert {"psubdiff", "psubdiffcont", "locali", "viali", "metal1"} <= layers and "nwell" not in layers

    layout = Layout("rings")
    guard_rings.draw(layout, "p", Rect(0, 0, 1000, 1000))
    layers = {layer for layer, _ in layout.shapes}
    assert {"nsubdiff", "nsubdiffcont", "nwell"} <= layers and "psubdiff" not in layers


def test_ring_refusals():
    with pytest.raises(ValueError, match="neither"):
        guard_rings.draw(Layout("x"), "q", Rect(0, 0, 1000, 1000))
    with pytest.raises(ValueError, match="too small"):
        guard_rings.draw(Layout("x"), "n", Rect(0, 0, 200, 1000))


def test_bad_size_draws_nothing(no_magic, tmp_path):
    with pytest.raises(devices.SizeError):
        inverter_cell.layout("bad", Size(0.415, 1.0), Size(0.42, 0.15), cache=tmp_path)
    with pytest.raises(devices.SizeError):
        inverter_cell.layout("bad", Size(0.42, 1.0), Size(0.42, 0.1525), cache=tmp_path)
    assert not any(tmp_path.iterdir())


def test_refused_model_range_draws_nothing(no_magic, tmp_path):
    # nfet_01v8 0.42/20 stops ngspice at ss
    with pytest.raises(devices.SizeError, match="ss"):
        inverter_cell.layout("bad", Size(0.42, 1.0), Size(0.42, 20.0), cache=tmp_path)
    assert not any(tmp_path.iterdir())


def test_region_kind_mismatch():
    wrong = rows.Region("n", [mos.Mos("MP", "pfet_01v8", 0.42, 1.0, 1, "OUT", "IN", "VDD", "VDD")])
    with pytest.raises(ValueError, match="other kind"):
        rows.build("wrong", [wrong], ["IN", "OUT"])
    with pytest.raises(ValueError, match="empty"):
        rows.build("wrong", [rows.Region("n", [])], ["IN"])


def test_stage_plan_labels_every_port():
    from vernal_tick.blocks import osc_a_stage
    layout = osc_a_stage.layout()
    assert sorted(label.text for label in layout.labels) == ["IN", "OUT", "VDD", "VSS"]
    assert {label.layer for label in layout.labels} == {"metal3"}
    assert len(layout.devices) == 4
    assert layout.extent().width * layout.extent().height * geometry.UNIT_UM ** 2 < 1000


def test_unrouted_port():
    region = rows.Region("n", [mos.Mos("MN", "nfet_01v8", 0.42, 0.15, 1, "OUT", "IN", "VSS", "VSS")])
    with pytest.raises(ValueError, match="reaches no device"):
        rows.build("lonely", [region], ["IN", "OUT", "EN"])
