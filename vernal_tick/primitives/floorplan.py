# ==============================================================================
# floorplan.py  regions placed, joined on metal3 and labelled
# ==============================================================================

import dataclasses
import itertools

from vernal_tick.primitives import mos, rows
from vernal_tick.primitives.geometry import Layout, Rect, centred, units
from vernal_tick.primitives.rows import TRACK, VIA1, VIA1_EXTEND, RoutingConflict, check_spacing, metal, ordered

# ------------------------------------------------------------------------------
# Pitches and choice
# ------------------------------------------------------------------------------

REGION_GAP     = units(1.00)
VIA2           = units(0.30)
VIA2_M2_GROW   = units(0.05)
METAL3         = units(0.40)
VERTICAL_PITCH = units(0.80)
TAP_CORNER     = units(0.50)
TAP_STEP       = units(0.05)
OFFSET_STEP    = units(0.05)
OFFSET_MARGIN  = units(1.00)

# a cell more than five times as long as it is wide is kept only when no squarer plan routes
MAX_ASPECT = 5.0

ARRANGEMENTS = ("stacked", "beside")


@dataclasses.dataclass(frozen=True)
class Plan:
    """Rows of each region, and the regions stacked bottom to top or placed beside each other west to east."""
    rows: tuple
    arrangement: str = "stacked"


def all_plans(regions):
    arrangements = ARRANGEMENTS if len(regions) == 2 else ("stacked",)
    for arrangement in arrangements:
        for counts in itertools.product(*(range(1, region.max_rows + 1) for region in regions)):
            yield Plan(counts, arrangement)


def check_regions(name, regions):
    if not regions:
        raise ValueError(f"{name}: no regions")
    for region in regions:
        if not region.devices:
            raise ValueError(f"{name}: empty region")
        if any(device.kind != region.kind for device in region.devices):
            raise ValueError(f"{name}: a {region.kind} region holds a device of the other kind")


def check_plan(name, plan, count):
    if plan.arrangement not in ARRANGEMENTS:
        raise ValueError(f"{name}: arrangement {plan.arrangement!r} is neither stacked nor beside")
    if len(plan.rows) != count:
        raise ValueError(f"{name}: plan gives rows for {len(plan.rows)} regions, the cell has {count}")
    if plan.arrangement == "beside" and count != 2:
        raise ValueError(f"{name}: only two regions can be placed beside each other")


# ==============================================================================
# Choice of plan
# ==============================================================================

def build(name, regions, ports, cache="build/footprints", plans=None, dense=False):
    """The smallest layout over the plans that route, labelled on metal3.

    A dense cell draws its regions dense (rows.draw) and runs its metal3
    verticals over them instead of beside them (vertical_xs).
    """
    check_regions(name, regions)
    plans = list(all_plans(regions) if plans is None else plans)
    if not plans:
        raise ValueError(f"{name}: no plan to try")
    for plan in plans:
        check_plan(name, plan, len(regions))

    # every split device through the size checks and Magic before any drawing
    items = {}
    for plan in plans:
        for index, count in enumerate(plan.rows):
            if (index, count) not in items:
                items[index, count] = rows.expand(regions[index], count)
    devices = {device.key: device for found in items.values() if found for device in found}
    prints = mos.footprints(list(devices.values()), cache)
    groups = {key: rows.partition(found, key[1], prints) for key, found in items.items() if found}

    best, reasons = None, []
    for plan in plans:
        if any(items[index, count] is None for index, count in enumerate(plan.rows)):
            reasons.append(f"{plan}: more rows than devices")
            continue
        try:
            layout = assemble(name, regions, ports, plan, groups, prints, dense)
            layout.plan = plan
        except RoutingConflict as conflict:
            reasons.append(f"{plan}: {conflict}")
            continue
        score = rank(layout.extent(), plan)
        if best is None or score < best[0]:
            best = (score, layout)
    if best is None:
        raise RoutingConflict(f"{name}: no plan routes; " + "; ".join(reasons[:3]))
    return best[1]


def rank(box, plan):
    """Sort key of a routed plan: squat enough first, then smallest, then fewest rows, then stacked."""
    aspect = max(box.width, box.height) / min(box.width, box.height)
    return aspect > MAX_ASPECT, box.width * box.height, sum(plan.rows), plan.arrangement != "stacked"


# ==============================================================================
# One plan
# ==============================================================================

def assemble(name, regions, ports, plan, partitions, prints, dense=False):
    groups = [partitions[index, count] for index, count in enumerate(plan.rows)]

    # nets that leave a region keep their tracks
    keep = []
    for index, region in enumerate(regions):
        others = {net for other in regions[:index] + regions[index + 1:] for device in other.devices
                  for net in device.nets().values()}
        keep.append(set(ports) | others)

    # ring widths and the shift of each region across
    widest = [max(rows.row_width(row, prints) for row in group) + 2 * rows.RING_SIDE for group in groups]
    if plan.arrangement == "stacked":
        shifts = [0] * len(regions)
        width = max(widest)
    else:
        shifts = [0, widest[0] + REGION_GAP]
        width = None

    # a dense cell's verticals go in first, so that the tracks take their slots around them
    xs, spans = None, [None] * len(regions)
    if dense:
        arranged = [rows.arrange(region, group, prints, True, kept)
                    for region, group, kept in zip(regions, groups, keep)]
        xs = vertical_xs(regions, arranged, shifts, ports, (0, max(map(sum, zip(shifts, widest)))))
        reach = VIA2 // 2 + VIA2_M2_GROW
        spans = [{net: (x - reach - shift, x + reach - shift) for net, x in xs.items()} for shift in shifts]

    if plan.arrangement == "stacked":
        drawings, base = [], 0
        for region, group, kept, span in zip(regions, groups, keep, spans):
            drawing = rows.draw(region, group, prints, "w", width, dense, kept, span).moved(0, base)
            drawings.append(drawing)
            base = drawing.ring.y1 + REGION_GAP
        return route(name, drawings, ports, width + VERTICAL_PITCH, xs)

    west = rows.draw(regions[0], groups[0], prints, "w", dense=dense, keep=keep[0], verticals=spans[0])
    east = rows.draw(regions[1], groups[1], prints, "e", dense=dense, keep=keep[1], verticals=spans[1])
    east = east.moved(shifts[1], 0)
    x_first = east.ring.x0 + VERTICAL_PITCH // 2
    last = None
    for dy in offsets(west.extent, east.extent):
        try:
            return route(name, [west, east.moved(0, dy)], ports, x_first, xs)
        except RoutingConflict as conflict:
            last = conflict
    raise RoutingConflict(f"no offset of the east region routes ({last})")


def offsets(west, east):
    """Offsets of the east region, those that keep the cell lowest and most centred first."""
    low = west.y0 - east.y1 - OFFSET_MARGIN
    high = west.y1 - east.y0 + OFFSET_MARGIN
    centre = (west.y0 + west.y1 - east.y0 - east.y1) // 2

    def rank(dy):
        height = max(west.y1, east.y1 + dy) - min(west.y0, east.y0 + dy)
        return height, abs(dy - centre)
    return sorted(range(low, high + 1, OFFSET_STEP), key=rank)


def tap(drawing, xv):
    """Where a vertical taps the south side of a ring: under it if the stubs there allow, else nearby.

    Via1 is wider than the ring's metal1, so it gets its own pad, which must
    merge with a stub or keep clear of it. The corners are avoided.
    """
    ring = drawing.ring
    side = Rect(ring.x0, ring.y0 - VIA1, ring.x1, ring.y0 + VIA1).grown(rows.SPACING["metal1"])
    near = [(rect, net) for rect, net in metal(drawing.shapes, "metal1") + drawing.terminals if rect.touches(side)]
    low, high = ring.x0 + TAP_CORNER, ring.x1 - TAP_CORNER
    start = min(max(xv, low), high)
    for step in itertools.chain.from_iterable((k, -k) for k in itertools.count()):
        x = start + step * TAP_STEP
        if abs(x - start) > high - low:
            break
        if not low <= x <= high:
            continue
        pad = centred(x, ring.y0, VIA1, VIA1 + 2 * VIA1_EXTEND)
        try:
            check_spacing(near + [(pad, drawing.region.supply)], "metal1")
        except RoutingConflict:
            continue
        return x
    raise RoutingConflict(f"no room to tap the ring {ring}")


def vertical_xs(regions, arranged, shifts, ports, across):
    """The x of each metal3 vertical of a dense cell, where it stretches its tracks least.

    Every vertical keeps its own x over the whole cell, at least the vertical
    pitch from the others, because a block reaches a port's vertical from
    the cell's edge.
    """
    spans = {}
    for region, found, shift in zip(regions, arranged, shifts):
        spans.setdefault(region.supply, [])
        for (_, net), xs in found.stubs.items():
            if net != region.supply:
                spans.setdefault(net, []).append((min(xs) + shift - VIA1 // 2 - rows.TRACK_END,
                                                  max(xs) + shift + VIA1 // 2 + rows.TRACK_END))
    rings = {region.supply for region in regions}
    wanted = ordered([net for net in ports if net in spans] +
                     [net for net, own in spans.items() if len(own) + (net in rings) > 1])

    reach = VIA2 // 2 + VIA2_M2_GROW
    start, stop = across[0] + METAL3, across[1] - METAL3
    chosen = {}
    for net in wanted:
        own = spans[net]
        centre = (min(x0 for x0, _ in own) + max(x1 for _, x1 in own)) // 2 if own else (start + stop) // 2
        stretch = lambda x: sum(max(0, x0 - x + reach) + max(0, x + reach - x1) for x0, x1 in own)
        for x in sorted(range(start, stop + 1, OFFSET_STEP), key=lambda x: (stretch(x), abs(x - centre))):
            if all(abs(x - other) >= VERTICAL_PITCH for other in chosen.values()):
                chosen[net] = x
                break
        else:
            raise RoutingConflict(f"no room over the cell for the vertical of {net}")
    return chosen


def route(name, drawings, ports, x_first, xs=None):
    """Join every port, and every net left in more than one piece, by a metal3 vertical.

    The verticals stand side by side from x_first east, or at the x that xs gives for each net.
    """
    drawings = [dataclasses.replace(d, tracks=[dataclasses.replace(t) for t in d.tracks]) for d in drawings]
    pieces = {}
    for drawing in drawings:
        pieces.setdefault(drawing.region.supply, []).append(drawing)
    for drawing in drawings:
        for track in drawing.tracks:
            if not track.tied:
                pieces.setdefault(track.net, []).append(track)

    nets = ordered(list(ports) + [net for net, own in pieces.items() if len(own) > 1])
    shapes, columns = [], []
    reach = VIA2 // 2 + VIA2_M2_GROW
    for index, net in enumerate(nets):
        if net not in pieces:
            raise ValueError(f"{name}: port {net} reaches no device")
        xv = x_first + index * VERTICAL_PITCH if xs is None else xs[net]
        ys = []
        for piece in pieces[net]:
            if isinstance(piece, rows.Drawing):
                y = piece.ring.y0
                x_tap = tap(piece, xv)
                shapes.append(("metal1", centred(x_tap, y, VIA1, VIA1 + 2 * VIA1_EXTEND), net))
                shapes.append(("via1", centred(x_tap, y, VIA1, VIA1), net))
                shapes.append(("metal2", Rect(min(x_tap, xv) - reach, y - TRACK // 2, max(x_tap, xv) + reach,
                                              y + TRACK // 2), net))
            else:
                y = piece.y
                piece.x0, piece.x1 = min(piece.x0, xv - reach), max(piece.x1, xv + reach)
            shapes.append(("metal2", centred(xv, y, 2 * reach, VIA2), net))
            shapes.append(("via2", centred(xv, y, VIA2, VIA2), net))
            ys.append(y)
        y0 = min(ys) - METAL3 // 2
        column = Rect(xv - METAL3 // 2, y0, xv + METAL3 // 2, max(max(ys) + METAL3 // 2, y0 + 2 * METAL3))
        columns.append((net, column))

    # spacing on the shared layers
    tracks = [("metal2", t.rect, t.net) for d in drawings for t in d.tracks]
    own = [shape for d in drawings for shape in d.shapes if shape[0] in ("via1", "metal2")]
    check_spacing(metal(tracks + own + shapes, "metal2"), "metal2")
    check_spacing([(rect, net) for net, rect in columns], "metal3")
    wires = [shape for d in drawings for shape in d.shapes] + shapes
    check_spacing(metal(wires, "metal1") + [t for d in drawings for t in d.terminals], "metal1")

    layout = Layout(name)
    for drawing in drawings:
        for placed in drawing.placed:
            layout.place(placed)
    for layer, rect, _ in [shape for d in drawings for shape in d.shapes] + tracks + shapes:
        layout.paint(layer, rect)
    for net, column in columns:
        layout.paint("metal3", column)
        if net in ports:
            layout.label(net, "metal3", column)
    return layout
