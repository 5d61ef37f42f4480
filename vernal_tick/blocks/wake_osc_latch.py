# ==============================================================================
# wake_osc_latch.py  Osc A ring read by the rise latch
# ==============================================================================

from vernal_tick.blocks import wake_osc
from vernal_tick.primitives import placement
from vernal_tick.primitives.geometry import UNIT_UM, Layout
from vernal_tick.primitives.rows import RoutingConflict
from vernal_tick.primitives.wiring import WIRE, Wiring

NAME     = "wake_osc_latch"
CHILDREN = ("osc_latch", "rise_latch")

# latch port of each ring net, in the order of the jog levels from the ring up;
# the taps of nodes 1 to 4 rise west of the ring, node 1 innermost, so node 1
# takes the lowest of their levels and no jog crosses a tap still rising
JOGS = (("ring", "N5"), ("VDD", "VDD"), ("VSS", "VSS"), ("n1", "N1"), ("n2", "N2"), ("n3", "N3"), ("n4", "N4"))


def layout(children):
    ring, latch = children[CHILDREN[0]], children[CHILDREN[1]]
    last = None
    for shift in sorted(range(-wake_osc.BUFFER_SHIFT, wake_osc.BUFFER_SHIFT + 1, wake_osc.SHIFT_STEP),
                        key=lambda shift: (abs(shift), shift)):
        try:
            return joined(NAME, ring, latch, shift)
        except RoutingConflict as conflict:
            last = conflict
    raise RoutingConflict(f"{NAME}: no place of {latch.name} within {wake_osc.BUFFER_SHIFT * UNIT_UM:g} um "
                          f"routes ({last})")


def joined(name, ring, latch, shift):
    """The block with the latch above the ring, moved east by shift from the ring's west edge."""
    block = Layout(name)
    wires, fixed = Wiring(), []

    ring_at = placement.place(block, ring, "xring", 0, 0)
    sources = placement.ports(ring, ring_at)
    sources["ring"] = sources.pop("OUT")
    fixed += placement.shapes(ring, ring_at, {"OUT": "ring", "VDD": "VDD", "VSS": "VSS", "n1": "n1", "n2": "n2",
                                              "n3": "n3", "n4": "n4"})

    # jog levels from the ring's output up
    levels, y = {}, sources["ring"].y1 - WIRE // 2
    for net, _ in JOGS:
        levels[net] = y
        y += wake_osc.JOG_PITCH
    extent = latch.extent()
    latch_y = y - wake_osc.JOG_PITCH + WIRE // 2 + wake_osc.BUFFER_GAP + 2 * placement.HALO - extent.y0
    latch_at = placement.place(block, latch, "xlatch", ring.extent().x0 - extent.x0 + shift, latch_y)
    columns = placement.ports(latch, latch_at)
    nets = {port: net for net, port in JOGS} | {"OUT": "OUT"}
    fixed += placement.shapes(latch, latch_at, nets)

    # jogs: metal3 rails and metal4 taps rise to their level, then metal4 runs to the latch's column
    jogs = {}
    for net, port in JOGS:
        source, target, level = sources[net], columns[port], levels[net]
        if net in ("VDD", "VSS"):
            wires.vertical("metal3", source.xc, source.y1, level, net)
            wires.via3(source.xc, level, net)
        elif net != "ring":
            wires.vertical("metal4", source.xc, source.y1, level, net)
        jogs[net] = wires.horizontal("metal4", level, source.xc, target.xc, net)
        wires.via3(target.xc, level, net)
        wires.vertical("metal3", target.xc, level, target.y0, net)

    return wake_osc.finish(block, wires, fixed, ring_at, latch_at, columns["OUT"], sources, jogs["ring"])
