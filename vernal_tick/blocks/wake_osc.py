# ==============================================================================
# wake_osc.py  Osc A ring with its long-device buffer
# ==============================================================================

from vernal_tick.primitives import placement
from vernal_tick.primitives.geometry import UNIT_UM, Layout, units
from vernal_tick.primitives.rows import RoutingConflict
from vernal_tick.primitives.wiring import WIRE, Wiring

NAME     = "wake_osc"
CHILDREN = ("osc_a", "long_buffer")

# ------------------------------------------------------------------------------
# Pitches (um)
# ------------------------------------------------------------------------------

JOG_PITCH    = units(0.80)
BUFFER_GAP   = units(0.60)
PIN_MARGIN   = units(0.60)
BUFFER_SHIFT = units(4.00)
SHIFT_STEP   = units(0.05)


def layout(children):
    return block_layout(NAME, CHILDREN[0], children)


def block_layout(name, ring_name, children, buffer_name="long_buffer"):
    """The buffer above the ring, joined by metal4 jogs, with VDD, VSS and OUT brought to the block's edges.

    Every ring with its buffer is drawn here, with its own ring and buffer cells.
    The buffer's west edge is put on the ring's. Where one of its columns then
    lands too near a column of the ring to be jogged to, the buffer is moved
    the least distance east or west that routes.
    """
    ring, buffer = children[ring_name], children[buffer_name]
    last = None
    for shift in sorted(range(-BUFFER_SHIFT, BUFFER_SHIFT + 1, SHIFT_STEP), key=lambda shift: (abs(shift), shift)):
        try:
            return joined(name, ring, buffer, shift)
        except RoutingConflict as conflict:
            last = conflict
    raise RoutingConflict(f"{name}: no place of {buffer.name} within {BUFFER_SHIFT * UNIT_UM:g} um routes ({last})")


def joined(name, ring, buffer, shift):
    """The block with the buffer moved east by shift from the ring's west edge."""
    block = Layout(name)
    wires, fixed = Wiring(), []

    ring_at = placement.place(block, ring, "xring", 0, 0)
    rails = placement.ports(ring, ring_at)
    fixed += placement.shapes(ring, ring_at, {"OUT": "ring", "VDD": "VDD", "VSS": "VSS"})

    # jogs from the ring's output and rails to the buffer's columns, one level each
    levels = {"ring": rails["OUT"].y1 - WIRE // 2}
    levels["VDD"] = levels["ring"] + JOG_PITCH
    levels["VSS"] = levels["VDD"] + JOG_PITCH
    extent = buffer.extent()
    buffer_y = levels["VSS"] + WIRE // 2 + BUFFER_GAP + 2 * placement.HALO - extent.y0
    buffer_at = placement.place(block, buffer, "xbuf", ring.extent().x0 - extent.x0 + shift, buffer_y)
    columns = placement.ports(buffer, buffer_at)
    fixed += placement.shapes(buffer, buffer_at, {"IN": "ring", "OUT": "OUT", "VDD": "VDD", "VSS": "VSS"})

    jogs = {}
    for net, port in (("ring", "IN"), ("VDD", "VDD"), ("VSS", "VSS")):
        source, target, y = rails["OUT" if net == "ring" else net], columns[port], levels[net]
        if net != "ring":
            wires.vertical("metal3", source.xc, source.y1, y, net)
            wires.via3(source.xc, y, net)
        jogs[net] = wires.horizontal("metal4", y, source.xc, target.xc, net)
        wires.via3(target.xc, y, net)
        wires.vertical("metal3", target.xc, y, target.y0, net)

    return finish(block, wires, fixed, ring_at, buffer_at, columns["OUT"], rails, jogs["ring"])


def finish(block, wires, fixed, ring_at, top_at, out, rails, ring_jog):
    """OUT brought to the north edge and the supplies to the south edge, painted and labelled."""
    top = top_at.box.y1 + PIN_MARGIN
    bottom = ring_at.box.y0 - PIN_MARGIN
    pins = {"OUT": wires.vertical("metal3", out.xc, out.y1, top, "OUT")}
    for net in ("VDD", "VSS"):
        pins[net] = wires.vertical("metal3", rails[net].xc, bottom, rails[net].y0, net)

    wires.check(fixed)
    wires.paint(block, fixed)
    for net in ("VDD", "VSS", "OUT"):
        block.label(net, "metal3", pins[net])

    # The benches probe the buffer input by name. A plain label keeps that name
    # in an extraction that LVS could not match to the schematic.
    block.label("ring", "metal4", ring_jog, port=False)
    return block
