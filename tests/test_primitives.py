# ==============================================================================
# test_primitives.py  layout primitives and cell plans
# ==============================================================================

import dataclasses
import pathlib

import pytest

from vernal_tick import devices, magic
from vernal_tick.primitives import (device_column, floorplan, geometry, guard_rings, inverter_cell, latch_cell, mos,
                                    rows, schmitt_cell)
from vernal_tick.primitives.floorplan import Plan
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


def test_stack_gates_in_order():
    chain = device_column.stack("MSN", "nfet_01v8", 0.42, 17.5, ["N1", "N2", "N4"], "set_b", "VSS", "smid")
    assert [device.role for device in chain] == ["dummy", "active", "active", "active", "dummy"]
    assert [(d.d, d.g, d.s) for d in chain[1:-1]] == [("set_b", "N1", "smid1"), ("smid1", "N2", "smid2"),
                                                      ("smid2", "N4", "VSS")]


def test_empty_stack_refused():
    with pytest.raises(devices.SizeError):
        device_column.stack("MSN", "nfet_01v8", 0.42, 17.5, [], "set_b", "VSS")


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
        floorplan.build("wrong", [wrong], ["IN", "OUT"])
    with pytest.raises(ValueError, match="empty"):
        floorplan.build("wrong", [rows.Region("n", [])], ["IN"])


def test_unrouted_port():
    region = rows.Region("n", [mos.Mos("MN", "nfet_01v8", 0.42, 0.15, 1, "OUT", "IN", "VSS", "VSS")])
    with pytest.raises(ValueError, match="reaches no device"):
        floorplan.build("lonely", [region], ["IN", "OUT", "EN"])


# ==============================================================================
# rows, channels and spacing
# ==============================================================================

def _starve(nf):
    return starved("MSTARVE", "nfet_01v8", 10.0, 0.5, nf, drain="OUT", source="foot")


@pytest.mark.parametrize("nf, parts, counts", [(32, 2, [16, 16]), (33, 4, [9, 8, 8, 8]), (3, 4, [1, 1, 1]),
                                               (5, 1, [5])])
def test_split_keeps_every_finger(nf, parts, counts):
    pieces = rows.split(_starve(nf), parts)
    assert [piece.nf for piece in pieces] == counts
    assert len({piece.name for piece in pieces}) == len(pieces)
    assert all((piece.d, piece.g, piece.s, piece.w) == ("OUT", "VSS", "foot", 10.0) for piece in pieces)


@pytest.mark.parametrize("count", [0, rows.MAX_ROWS + 1, 2.0, True, None])
def test_row_count_refused(count):
    with pytest.raises(ValueError, match="rows"):
        rows.expand(rows.Region("n", [_starve(4)]), count)


def test_region_row_limit():
    region = rows.Region("n", [_starve(8)], max_rows=8)
    assert [d.nf for d in rows.expand(region, 8)] == [1] * 8
    with pytest.raises(ValueError, match="choose 1 to 8"):
        rows.expand(region, 9)
    assert len(list(floorplan.all_plans([region]))) == 8


def test_more_rows_than_devices():
    single = rows.Region("p", [always_on("MH", 2.0, 0.15, 1, drain="headp", source="VDD")])
    assert rows.expand(single, 2) is None
    assert [d.nf for d in rows.expand(rows.Region("n", [_starve(8)]), 4)] == [2, 2, 2, 2]


def test_channels_between_rows():
    column = device_column.column("MN", "nfet_01v8", 0.42, 5.0, 2, "OUT", "VSS", "IN")
    channels = rows.channel_nets([column[:2], column[2:]], "VSS")
    # the supply leaves the channels next to the ring and is shared between the rows
    assert channels == [["mid", "OUT"], ["IN", "VSS", "mid"], ["IN"]]


# ------------------------------------------------------------------------------
# dense rows
# ------------------------------------------------------------------------------

def _chain(count):
    return device_column.column("MN", "nfet_01v8", 0.42, 5.0, count, "OUT", "VSS", "IN")[1:-1]


def test_turned_faces_neighbours():
    row = _chain(3)
    nets = [nets for _, nets in rows.turned(row, snake=False)]
    assert all(west[-1] == east[0] for west, east in zip(nets, nets[1:]))
    assert {nets[0][0], nets[-1][-1]} == {"OUT", "VSS"}

    # a snake row runs the other way
    snake = rows.turned(row, snake=True)
    assert [device.name for device, _ in snake] == ["MN3", "MN2", "MN1"]
    assert all(west[1][-1] == east[1][0] for west, east in zip(snake, snake[1:]))


def test_strapped_nets_need_no_track():
    row = rows.turned(_chain(3), snake=False)
    assert rows.strapped([row]) == {"mid1", "mid2"}

    # a net split over two rows, or reaching a gate, keeps its track
    assert rows.strapped([row[:2], row[2:]]) == {"mid1"}
    gated = [(dataclasses.replace(device, g="mid2"), nets) for device, nets in row]
    assert rows.strapped([gated]) == {"mid1"}


def test_shared_slots():
    space = rows.SPACING["metal2"]
    spans = {"a": (0, 100), "b": (100 + space, 200), "c": (150, 300), "d": (400, 500)}
    assert rows.shared_slots(["a", "b", "c", "d"], spans) == {"a": 0, "b": 0, "c": 1, "d": 0}
    spans["b"] = (100 + space - 1, 200)
    assert rows.shared_slots(["a", "b"], spans) == {"a": 0, "b": 1}


def test_spacing_limit():
    space = rows.SPACING["metal2"]
    wire = Rect(0, 0, 100, 52)
    rows.check_spacing([(wire, "OUT"), (wire.moved(100 + space, 0), "IN")], "metal2")
    rows.check_spacing([(wire, "OUT"), (wire.moved(50, 0), "OUT")], "metal2")
    with pytest.raises(rows.RoutingConflict, match="too close"):
        rows.check_spacing([(wire, "OUT"), (wire.moved(100 + space - 1, 0), "IN")], "metal2")


def test_same_net_gap_must_be_filled():
    space = rows.SPACING["metal1"]
    lower, upper = Rect(0, 0, 52, 300), Rect(52 + space - 1, 250, 104 + space - 1, 600)
    with pytest.raises(rows.RoutingConflict):
        rows.check_spacing([(lower, "VSS"), (upper, "VSS")], "metal1")
    bridge = Rect(0, 250, 104 + space - 1, 300)
    rows.check_spacing([(lower, "VSS"), (upper, "VSS"), (bridge, "VSS")], "metal1")
    with pytest.raises(rows.RoutingConflict):
        rows.check_spacing([(lower, "VSS"), (upper, "VSS"), (bridge.grown(0, -1), "VSS")], "metal1")


def test_close_vias_share_one():
    limit = rows.VIA1 + rows.SPACING["metal1"]
    assert rows.via_groups([0, limit - 1, 3 * limit]) == [(0, limit - 1), (3 * limit, 3 * limit)]
    assert rows.via_groups([limit, 0]) == [(0, 0), (limit, limit)]


def test_offsets_lowest_first():
    west, east = Rect(0, 0, 1000, 2000), Rect(0, 0, 500, 1000)
    offsets = floorplan.offsets(west, east)
    assert offsets[0] == 500
    assert all(0 <= dy <= 1000 for dy in offsets[:20])


def test_tap_keeps_off_corners():
    region = rows.Region("n", [_starve(4)])
    ring = Rect(0, 0, 1000, 600)
    drawing = rows.Drawing(region, ring, [], [], [], [])
    assert floorplan.tap(drawing, -5000) == floorplan.TAP_CORNER
    assert floorplan.tap(drawing, 5000) == 1000 - floorplan.TAP_CORNER

    # a stub one unit too close to the pad moves the tap
    stub = Rect(140, 0, 192, 300)
    drawing = rows.Drawing(region, ring, [], [("metal1", stub, "VSS")], [], [])
    clear = 192 + rows.SPACING["metal1"] + rows.VIA1 // 2
    assert floorplan.tap(drawing, clear) == clear
    assert floorplan.tap(drawing, clear - 1) != clear - 1

    narrow = rows.Drawing(region, Rect(0, 0, 2 * floorplan.TAP_CORNER - 1, 600), [], [], [], [])
    with pytest.raises(rows.RoutingConflict, match="no room"):
        floorplan.tap(narrow, 0)


def test_long_cells_ranked_last():
    plan = Plan((1, 1))
    long = Rect(0, 0, 501, 100)
    squat = Rect(0, 0, 600, 120)
    assert floorplan.rank(squat, plan) < floorplan.rank(long, plan)
    assert floorplan.rank(Rect(0, 0, 500, 100), plan) < floorplan.rank(squat, plan)


# ==============================================================================
# plans
# ==============================================================================

STAGE = dict(pull_up=Size(0.42, 1.0), pull_down=Size(0.42, 0.15), header=Size(2.0, 0.15),
             starve=Size(10.0, 0.5, nf=8))


@pytest.mark.parametrize("plan, reason", [(Plan((1, 1), "diagonal"), "neither"), (Plan((1,)), "regions"),
                                          (Plan((1, 5)), "rows"), (Plan(("2", 1)), "rows")])
def test_plan_refused(no_magic, plan, reason):
    with pytest.raises(ValueError, match=reason):
        inverter_cell.layout("bad", **STAGE, plans=[plan])


def test_beside_needs_two_regions(no_magic):
    region = rows.Region("n", [_starve(4)])
    with pytest.raises(ValueError, match="two regions"):
        floorplan.build("one", [region], ["OUT"], plans=[Plan((1,), "beside")])
    with pytest.raises(ValueError, match="no plan"):
        floorplan.build("one", [region], ["OUT"], plans=[])


def _inside(inner, outer):
    return outer.x0 <= inner.x0 and outer.y0 <= inner.y0 and inner.x1 <= outer.x1 and inner.y1 <= outer.y1


def assert_devices_in_their_rings(layout):
    """Every PMOS inside the one n-well, every NMOS inside the p-taps and clear of the well."""
    wells = [rect for layer, rect in layout.shapes if layer == "nwell"]
    taps = geometry.bounds(rect for layer, rect in layout.shapes if layer == "psubdiff")
    assert len(wells) == 1
    for device in layout.devices:
        box = Rect(device.x, device.y, device.x + device.box.width, device.y + device.box.height)
        if device.generator.endswith("pfet_01v8"):
            assert _inside(box, wells[0])
        else:
            assert _inside(box, taps) and not box.touches(wells[0])


@pytest.mark.parametrize("plan", [Plan((1, 1)), Plan((2, 2)), Plan((1, 2), "beside"), Plan((3, 1), "beside")])
def test_plans_keep_rings_and_ports(plan):
    layout = inverter_cell.layout("stage", **STAGE, plans=[plan])
    assert layout.plan == plan
    assert sorted(label.text for label in layout.labels) == ["IN", "OUT", "VDD", "VSS"]
    assert {label.layer for label in layout.labels} == {"metal3"}
    assert sum(d.parameters["nf"] for d in layout.devices if d.name.startswith("MSTARVE")) == 8

    assert_devices_in_their_rings(layout)


def test_dense_cell_keeps_rings_and_ports():
    from vernal_tick.blocks import schmitt_buffer as cell
    sizes = (cell.OUTER_UP, cell.INNER_UP, cell.INNER_DOWN, cell.OUTER_DOWN, cell.FEEDBACK_UP, cell.FEEDBACK_DOWN)
    plan = Plan((7, 7))
    layout = schmitt_cell.layout("schmitt", *sizes, plans=[plan])
    assert layout.plan == plan
    expected = {device.name for region in schmitt_cell.regions(*sizes) for device in region.devices}
    assert {device.name for device in layout.devices} == expected

    # ports on metal3 over the cell, each on its own x
    labels = {label.text: label for label in layout.labels}
    assert sorted(labels) == ["IN", "OUT", "VDD", "VSS"] and {label.layer for label in labels.values()} == {"metal3"}
    box = layout.extent()
    xs = sorted(label.rect.xc for label in labels.values())
    assert box.x0 < xs[0] and xs[-1] < box.x1
    assert all(b - a >= floorplan.VERTICAL_PITCH for a, b in zip(xs, xs[1:]))

    assert_devices_in_their_rings(layout)


def test_latch_cell_keeps_rings_ports_and_dummies():
    from vernal_tick.blocks import rise_latch as cell
    layout = cell.layout()
    assert layout.plan == cell.PLANS[0]
    regions = latch_cell.regions(cell.SENSE_UP, cell.SENSE_DOWN, cell.LATCH)
    assert {device.name for device in layout.devices} == {d.name for region in regions for d in region.devices}
    long = [d for region in regions for d in region.devices if d.l >= 2]
    dummies = [d for d in long if d.role == "dummy"]
    assert (len(long), len(dummies)) == (24, 14)

    labels = {label.text: label for label in layout.labels}
    assert sorted(labels) == sorted(latch_cell.PORTS) and {label.layer for label in labels.values()} == {"metal3"}
    xs = sorted(label.rect.xc for label in labels.values())
    assert all(b - a >= floorplan.VERTICAL_PITCH for a, b in zip(xs, xs[1:]))

    assert_devices_in_their_rings(layout)


def test_stage_chooses_smallest_plan():
    from vernal_tick.blocks import osc_a_stage
    chosen = osc_a_stage.layout()
    assert sorted(label.text for label in chosen.labels) == ["IN", "OUT", "VDD", "VSS"]
    box = chosen.extent()
    for plan in [Plan((1, 1)), Plan((2, 1)), Plan((1, 1), "beside")]:
        other = inverter_cell.layout("stage", osc_a_stage.PULL_UP, osc_a_stage.PULL_DOWN, header=osc_a_stage.HEADER,
                                     starve=osc_a_stage.STARVE, plans=[plan]).extent()
        assert box.width * box.height <= other.width * other.height
