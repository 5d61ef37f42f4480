# ==============================================================================
# osc_a.py  five-stage Osc A ring with its MIM loads
# ==============================================================================

from vernal_tick.primitives import placement
from vernal_tick.primitives.geometry import Layout, units
from vernal_tick.primitives.wiring import Wiring

NAME     = "osc_a"
CHILDREN = ("osc_a_stage", "mim_tile")
STAGES   = 5
LOADED   = 4

# ------------------------------------------------------------------------------
# Pitches (um)
# ------------------------------------------------------------------------------

STAGE_GAP   = units(1.00)
TILE_WEST   = units(1.00)
STRAP_ABOVE = units(0.70)
STRAP_LOW   = units(1.00)
RETURN_EAST = units(1.00)
END_MARGIN  = units(1.00)
TAP_WEST    = units(1.00)
TAP_PITCH   = units(0.80)


def node(k):
    """Ring node driven by stage k, 1 to 5; stage 5 drives the port."""
    return "OUT" if k == STAGES else f"n{k}"


def layout(children):
    return ring_layout(NAME, CHILDREN[0], children)


def ring_layout(name, stage_name, children, strapped=None, taps=False):
    """Stages stacked from the south, each of the first four under a MIM tile.

    Every ring of the library is drawn here, with its own stage cell. Each
    tile loads the output of the stage under it, or the stage's input where
    strapped[k - 1] names node k - 1. With taps, nodes 1 to 4 rise on metal4
    west of the ring to its north edge, where each is a port.
    """
    strapped = strapped or [node(k) for k in range(1, LOADED + 1)]
    for k, net in enumerate(strapped, start=1):
        feeding = node(STAGES if k == 1 else k - 1)
        if net not in (node(k), feeding):
            raise ValueError(f"{name}: the tile over stage {k} can load {node(k)} or {feeding}, not {net}")
    stage, tile = children[stage_name], children["mim_tile"]
    ring = Layout(name)
    wires, fixed, caps = Wiring(), [], []

    extent = stage.extent()
    pitch = extent.height + STAGE_GAP + 2 * placement.HALO
    stages, columns = [], []
    for k in range(1, STAGES + 1):
        nets = {"IN": node(STAGES if k == 1 else k - 1), "OUT": node(k), "VDD": "VDD", "VSS": "VSS"}
        instance = placement.place(ring, stage, f"x{k}", 0, (k - 1) * pitch)
        stages.append(instance)
        columns.append(placement.ports(stage, instance))
        fixed += placement.shapes(stage, instance, nets)

    # loads over the starved devices of stages 1 to 4
    tile_x = extent.x0 + TILE_WEST
    tile_y = (extent.y0 + extent.y1 - tile.footprint.box.height) // 2
    for k in range(1, LOADED + 1):
        instance = placement.place(ring, tile, f"xc{k}", tile_x, tile_y + (k - 1) * pitch)
        loaded = strapped[k - 1]
        found, cap = placement.tile_shapes(tile, instance, loaded, "VSS")
        fixed += found
        caps.append(cap)

        out = columns[k - 1]["OUT" if loaded == node(k) else "IN"]
        top = tile.footprint.top.moved(instance.x, instance.y)
        bottom = tile.footprint.bottom.moved(instance.x, instance.y)
        strap_y = instance.y + tile.footprint.box.height + STRAP_ABOVE
        wires.vertical("metal4", top.xc, top.y1 - units(0.4), strap_y, loaded)
        wires.horizontal("metal4", strap_y, top.xc, out.xc, loaded)
        wires.via3(out.xc, strap_y, loaded)

        vss = columns[k - 1]["VSS"]
        low_y = instance.y + STRAP_LOW
        wires.horizontal("metal4", low_y, bottom.xc, vss.xc, "VSS")
        wires.via3(vss.xc, low_y, "VSS")

    # chain: each output rises into the gap above its stage and steps west to the next input
    gaps = []
    for k in range(1, STAGES):
        out, following = columns[k - 1]["OUT"], columns[k]["IN"]
        gap_y = stages[k - 1].y + extent.y1 + placement.HALO + STAGE_GAP // 2
        wires.vertical("metal3", out.xc, out.y1, gap_y, node(k))
        wires.horizontal("metal3", gap_y, following.xc, out.xc, node(k))
        wires.vertical("metal3", following.xc, gap_y, following.y0, node(k))
        gaps.append((gap_y, following.xc))

    # return from stage 5 over the east side to the input of stage 1
    last_out, first_in = columns[-1]["OUT"], columns[0]["IN"]
    top_y = stages[-1].y + extent.y1 + placement.HALO + END_MARGIN
    bottom_y = extent.y0 - placement.HALO - END_MARGIN
    return_x = extent.x1 + RETURN_EAST
    riser = wires.vertical("metal3", last_out.xc, last_out.y1, top_y, "OUT")
    wires.via3(last_out.xc, top_y, "OUT")
    wires.horizontal("metal4", top_y, last_out.xc, return_x, "OUT")
    wires.vertical("metal4", return_x, bottom_y, top_y, "OUT")
    wires.horizontal("metal4", bottom_y, first_in.xc, return_x, "OUT")
    wires.via3(first_in.xc, bottom_y, "OUT")
    wires.vertical("metal3", first_in.xc, bottom_y, first_in.y0, "OUT")

    # supplies: every stage's own column joined into one from end to end
    rails = {}
    for net in ("VDD", "VSS"):
        x = columns[0][net].xc
        rails[net] = wires.vertical("metal3", x, bottom_y, top_y, net)

    # taps: node k runs west along its gap on metal3 to its own metal4 riser,
    # node 1 innermost, so that each riser's jog above the ring crosses none
    risers = {}
    if taps:
        for k, (gap_y, start_x) in enumerate(gaps, start=1):
            x = extent.x0 - placement.HALO - TAP_WEST - (k - 1) * TAP_PITCH
            wires.horizontal("metal3", gap_y, x, start_x, node(k))
            wires.via3(x, gap_y, node(k))
            risers[node(k)] = wires.vertical("metal4", x, gap_y, top_y, node(k))

    wires.check(fixed, caps)
    wires.paint(ring, fixed)
    ring.label("OUT", "metal3", riser)
    for net, rail in rails.items():
        ring.label(net, "metal3", rail)
    for net, tap in risers.items():
        ring.label(net, "metal4", tap)
    return ring
