# ==============================================================================
# test_blocks.py  MIM tile, block placement and wiring
# ==============================================================================

import pathlib

import pytest

from vernal_tick import build, magic
from vernal_tick.blocks import mim_tile as tile_cell
from vernal_tick.blocks import osc_a, osc_latch, wake_osc, wake_osc_latch
from vernal_tick.primitives import mim_tile, placement
from vernal_tick.primitives.geometry import Instance, Layout, Rect, units
from vernal_tick.primitives.rows import RoutingConflict
from vernal_tick.primitives.wiring import CAPM_TO_METAL3, WIRE, Wiring
from vernal_tick.sizing import design

FIXTURES = pathlib.Path(__file__).parent / "fixtures"
RINGS    = {"osc_a": "osc_a_stage", "osc_b": "osc_b_stage", "osc_noheader": "noheader_stage"}
BLOCKS   = {"wake_osc": ("osc_a", "long_buffer"), "wake_osc_b": ("osc_b", "long_buffer"),
            "wake_osc_noheader": ("osc_noheader", "long_buffer"), "wake_osc_schmitt": ("osc_a", "schmitt_buffer")}
RIVALS   = [*BLOCKS, "wake_osc_latch"]
GENERATED = (FIXTURES / "cap_mim_m3_1_w9.1_l9.1.mag").read_text()


@pytest.fixture(scope="module")
def cells():
    return {name: build.cell_layout(name, pathlib.Path("build")) for name in build.CELLS}


# ==============================================================================
# MIM tile
# ==============================================================================

def test_tile_footprint():
    found = mim_tile.footprint_from_mag(GENERATED)
    assert found.capm.width == units(9.1) and found.capm.height == units(9.1)
    assert found.top.touches(found.capm) and not found.bottom.touches(found.capm)
    assert found.plate.x0 <= found.capm.x0 - units(0.14) and found.plate.x1 >= found.bottom.x1


def test_tile_footprint_without_top_metal_fails():
    text = GENERATED.replace("<< metal4 >>", "<< metal5 >>")
    with pytest.raises(mim_tile.MimError, match="metal4"):
        mim_tile.footprint_from_mag(text)


def test_tile_footprint_with_stray_metal_fails():
    text = GENERATED.replace("<< metal4 >>\n", "<< metal4 >>\nrect 5000 5000 5100 5100\n")
    with pytest.raises(mim_tile.MimError, match="3 metal4 groups"):
        mim_tile.footprint_from_mag(text)


def test_tile_footprint_of_empty_file_fails():
    with pytest.raises(mim_tile.MimError):
        mim_tile.footprint_from_mag("")


@pytest.mark.parametrize("w, l", [(1.995, 9.1), (9.1, 30.005), (9.1025, 9.1)])
def test_tile_size_refused(w, l, monkeypatch, tmp_path):
    monkeypatch.setattr(magic, "run", lambda *a, **k: pytest.fail("Magic started for a refused size"))
    with pytest.raises(ValueError):
        mim_tile.footprint(w, l, tmp_path)


@pytest.mark.parametrize("w, l", [(2.0, 2.0), (30.0, 30.0)])
def test_tile_size_limits_accepted(w, l):
    mim_tile.check_size(w, l)


def test_tile_is_the_sizing_load(cells):
    tile = cells["mim_tile"]
    assert (design.LOAD.w, design.LOAD.l) == (tile_cell.W, tile_cell.L)
    assert tile.footprint.capm.width == units(design.LOAD.w)
    assert {(label.text, label.layer) for label in tile.labels} == {("TOP", "metal4"), ("VSS", "metal4")}


# ==============================================================================
# Wiring checks
# ==============================================================================

def two_wires(layer, space):
    wires = Wiring()
    wires.horizontal(layer, 0, 0, 1000, "a")
    wires.horizontal(layer, WIRE + space, 0, 1000, "b")
    return wires


@pytest.mark.parametrize("layer", ["metal3", "metal4"])
def test_wire_spacing(layer):
    two_wires(layer, units(0.30)).check()
    with pytest.raises(RoutingConflict):
        two_wires(layer, units(0.295)).check()


def test_via_pad_counts_on_both_metals():
    wires = Wiring()
    wires.via3(0, 0, "a")
    wires.vertical("metal4", WIRE + units(0.295), 0, 1000, "b")
    with pytest.raises(RoutingConflict):
        wires.check()


@pytest.mark.parametrize("space, fails", [(CAPM_TO_METAL3, False), (CAPM_TO_METAL3 - 1, True)])
def test_capm_spacing_to_other_metal3(space, fails):
    capm = Rect(0, 0, 1000, 1000)
    wires = Wiring()
    wires.wire("metal3", Rect(1000 + space, 0, 1000 + space + WIRE, 1000), "n1")
    if fails:
        with pytest.raises(RoutingConflict, match="capm.11"):
            wires.check(caps=[(capm, "VSS")])
    else:
        wires.check(caps=[(capm, "VSS")])


def test_capm_spacing_spares_the_bottom_plate_net():
    wires = Wiring()
    wires.wire("metal3", Rect(1010, 0, 1090, 1000), "VSS")
    wires.check(caps=[(Rect(0, 0, 1000, 1000), "VSS")])


# ==============================================================================
# Blocks
# ==============================================================================

def test_block_saves_only_itself():
    block = Layout("blk")
    block.use(Instance("child", "x1", 100, 200, Rect(0, 0, 50, 50)))
    script = block.tcl("blk.gds", ["/some/child"])
    assert "addpath /some/child" in script
    assert "getcell child child 0 0 parent 100 200" in script and "identify x1" in script
    assert "save blk" in script and "writeall" not in script
    assert block.extent() == Rect(100, 200, 150, 250)


def test_block_with_devices_refused():
    from vernal_tick.primitives.geometry import Placed
    block = Layout("blk")
    block.use(Instance("child", "x1", 0, 0, Rect(0, 0, 50, 50)))
    block.place(Placed("C1", "sky130_fd_pr__cap_mim_m3_1", {}, Rect(0, 0, 10, 10), 0, 0))
    with pytest.raises(ValueError, match="not both"):
        block.tcl("blk.gds")


def test_children_built_first():
    assert build.descendants("wake_osc") == ["osc_a_stage", "mim_tile", "osc_a", "long_buffer"]
    assert build.descendants("wake_osc_b") == ["osc_b_stage", "mim_tile", "osc_b", "long_buffer"]
    assert build.descendants("wake_osc_noheader") == ["noheader_stage", "mim_tile", "osc_noheader", "long_buffer"]
    assert build.descendants("wake_osc_schmitt") == ["osc_a_stage", "mim_tile", "osc_a", "schmitt_buffer"]
    assert build.descendants("wake_osc_latch") == ["osc_a_stage", "mim_tile", "osc_latch", "rise_latch"]
    order = build.CELLS
    for name in build.CELLS:
        for child in build.descendants(name):
            assert order.index(child) < order.index(name)


def test_block_needs_built_children(tmp_path):
    with pytest.raises(magic.MagicError, match="not built yet"):
        build.build_cell("osc_a", tmp_path)


@pytest.mark.parametrize("name", RINGS)
def test_ring_loads_four_nodes(cells, name):
    ring = cells[name]
    stages = [i for i in ring.instances if i.cell == RINGS[name]]
    tiles = [i for i in ring.instances if i.cell == "mim_tile"]
    assert len(stages) == osc_a.STAGES and len(tiles) == osc_a.LOADED
    for k, stage in enumerate(sorted(stages, key=lambda i: i.y), start=1):
        over = [tile for tile in tiles if tile.box.touches(stage.box)]
        assert len(over) == (1 if k <= osc_a.LOADED else 0), f"stage {k}"


@pytest.mark.parametrize("name", RINGS)
def test_ring_nodes_reach_their_loads(cells, name):
    """Each tile's top plate is wired on metal4 to the stage output it loads."""
    ring = cells[name]
    tiles = sorted((i for i in ring.instances if i.cell == "mim_tile"), key=lambda i: i.y)
    for k, tile in enumerate(tiles, start=1):
        top = cells["mim_tile"].footprint.top.moved(tile.x, tile.y)
        nets = {net for layer, rect, net in ring.netted if layer == "metal4" and rect.touches(top)}
        assert nets == {osc_a.node(k)}


@pytest.mark.parametrize("name", [*RINGS, *RIVALS])
def test_ports_on_metal(cells, name):
    layout = cells[name]
    assert {label.text for label in layout.ports()} == {"OUT", "VDD", "VSS"}
    for label in layout.labels:
        assert any(layer == label.layer and rect == label.rect for layer, rect in layout.shapes), label


@pytest.mark.parametrize("name", RIVALS)
def test_ring_node_labelled(cells, name):
    block = cells[name]
    ring = [label for label in block.labels if label.text == "ring"]
    assert len(ring) == 1 and ring[0].port is None and ring[0].layer == "metal4"
    assert ("metal4", ring[0].rect, "ring") in block.netted


@pytest.mark.parametrize("name", RIVALS)
def test_block_pins_at_edges(cells, name):
    block = cells[name]
    box = block.extent()
    pins = {label.text: label.rect for label in block.ports()}
    assert pins["OUT"].y1 == box.y1
    assert pins["VDD"].y0 == box.y0 and pins["VSS"].y0 == box.y0


@pytest.mark.parametrize("name", RIVALS)
def test_block_area_estimate(cells, name):
    box = cells[name].extent()
    assert box.width * box.height * (0.005 ** 2) < design.AREA_LIMIT_UM2


@pytest.mark.parametrize("name", BLOCKS)
def test_rival_placed_as_wake_osc(cells, name):
    """The rivals come from the same block code, so their instances sit where wake_osc's do.

    The header-less ring is narrower, and the Schmitt buffer has its own extent, so only
    the parts of wake_osc's size are compared.
    """
    own = {i.name: (i.cell, i.x, i.y) for i in cells["wake_osc"].instances}
    rival = {i.name: (i.cell, i.x, i.y) for i in cells[name].instances}
    ring, buffer = BLOCKS[name]
    assert sorted(rival) == sorted(own)
    assert (rival["xring"][0], rival["xbuf"][0]) == (ring, buffer)
    if ring != "osc_noheader":
        assert rival["xring"][1:] == own["xring"][1:]
        if buffer == "long_buffer":
            assert rival["xbuf"][1:] == own["xbuf"][1:]


@pytest.mark.parametrize("name", BLOCKS)
def test_buffer_above_ring(cells, name):
    """The buffer's west edge is on the ring's, unless it had to move to be jogged to."""
    block = {i.name: i for i in cells[name].instances}
    ring, buffer = block["xring"].box, block["xbuf"].box
    assert buffer.y0 >= ring.y1 + 2 * placement.HALO
    if BLOCKS[name][1] == "long_buffer":
        assert buffer.x0 == ring.x0
    else:
        assert abs(buffer.x0 - ring.x0) <= wake_osc.BUFFER_SHIFT


def test_close_jog_refused(cells, monkeypatch):
    monkeypatch.setattr(wake_osc, "JOG_PITCH", units(0.65))
    with pytest.raises(RoutingConflict):
        wake_osc.layout({"osc_a": cells["osc_a"], "long_buffer": cells["long_buffer"]})


# ------------------------------------------------------------------------------
# Latch rival
# ------------------------------------------------------------------------------

def test_latch_ring_tiles_where_strapped(cells):
    """The tile over stage 3 loads node 2, its input, and the others their stage's output."""
    ring = cells["osc_latch"]
    tiles = sorted((i for i in ring.instances if i.cell == "mim_tile"), key=lambda i: i.y)
    assert len(tiles) == osc_a.LOADED
    for k, tile in enumerate(tiles, start=1):
        top = cells["mim_tile"].footprint.top.moved(tile.x, tile.y)
        nets = {net for layer, rect, net in ring.netted if layer == "metal4" and rect.touches(top)}
        assert nets == {osc_latch.STRAPPED[k - 1]}, f"tile {k}"


def test_latch_ring_taps_reach_the_north_edge(cells):
    ring = cells["osc_latch"]
    ports = {label.text: label for label in ring.ports()}
    assert set(ports) == {"n1", "n2", "n3", "n4", "OUT", "VDD", "VSS"}
    top = ports["OUT"].rect.y1 - WIRE // 2
    xs = []
    for node in ("n1", "n2", "n3", "n4"):
        assert ports[node].layer == "metal4"
        assert ports[node].rect.y1 == top + WIRE // 2
        assert ("metal4", ports[node].rect, node) in ring.netted
        xs.append(ports[node].rect.xc)
    assert xs == sorted(xs, reverse=True), "node 1 is not the innermost tap"
    assert max(xs) < min(i.box.x0 for i in ring.instances)


@pytest.mark.parametrize("strapped, message", [(("n1", "n2", "n1", "n4"), "load n3 or n2, not n1"),
                                               (("n0", "n2", "n2", "n4"), "load n1 or OUT, not n0")])
def test_tile_strapped_off_its_stage_refused(cells, strapped, message):
    with pytest.raises(ValueError, match=message):
        osc_a.ring_layout("bad", "osc_a_stage", cells, strapped=strapped)


def test_osc_a_keeps_its_own_loads(cells):
    again = osc_a.ring_layout("osc_a", "osc_a_stage", cells, strapped=[osc_a.node(k) for k in range(1, 5)])
    assert sorted(map(str, again.shapes)) == sorted(map(str, cells["osc_a"].shapes))
    assert {label.text for label in cells["osc_a"].labels} == {"OUT", "VDD", "VSS"}


def test_latch_block_reaches_every_input(cells):
    """Each ring net ends in a via3 on the latch port column it feeds."""
    block = cells["wake_osc_latch"]
    latch = next(i for i in block.instances if i.cell == "rise_latch")
    columns = placement.ports(cells["rise_latch"], latch)
    for net, port in wake_osc_latch.JOGS:
        column = columns[port]
        vias = [rect for layer, rect, found in block.netted if layer == "via3" and found == net
                and column.x0 <= rect.xc <= column.x1]
        assert vias, f"{net} reaches no via3 under {port}"
        joined = [rect for layer, rect, found in block.netted if layer == "metal3" and found == net
                  and rect.touches(column)]
        assert joined, f"{net} does not meet the column of {port}"


def test_latch_above_ring(cells):
    block = {i.name: i for i in cells["wake_osc_latch"].instances}
    assert block["xlatch"].box.y0 >= block["xring"].box.y1 + 2 * placement.HALO


def test_netted_shapes_renamed(cells):
    ring = cells["osc_a"]
    instance = Instance("osc_a", "xring", 0, 0, ring.extent())
    found = placement.shapes(ring, instance, {"OUT": "ring", "VDD": "VDD", "VSS": "VSS"})
    nets = {net for _, _, net in found}
    assert "ring" in nets and "OUT" not in nets and "xring:n1" in nets
