# ==============================================================================
# rows.py  device rows inside a guard ring, channel-routed
# ==============================================================================

import dataclasses
import itertools

from vernal_tick.primitives import guard_rings, mos
from vernal_tick.primitives.geometry import Layout, Placed, Rect, bounds, centred, units

# ------------------------------------------------------------------------------
# Pitches
# ------------------------------------------------------------------------------

DEVICE_GAP  = units(0.40)
RING_SIDE   = units(0.45)
RING_TRACK  = units(0.50)
GATE_ABOVE  = units(0.50)
ROW_BELOW   = units(0.63)
STUB        = units(0.26)
VIA1        = units(0.26)
VIA1_EXTEND = units(0.03)
TRACK       = units(0.26)
TRACK_PITCH = units(0.50)
TRACK_END   = units(0.10)
SPACING     = {"metal1": units(0.14), "metal2": units(0.14), "metal3": units(0.30), "metal4": units(0.30)}

MAX_ROWS = 4


class RoutingConflict(ValueError):
    pass


@dataclasses.dataclass
class Region:
    """Devices of one kind inside their own guard ring, in at most max_rows rows."""
    kind: str
    devices: list
    max_rows: int = MAX_ROWS

    @property
    def supply(self):
        return "VSS" if self.kind == "n" else "VDD"


@dataclasses.dataclass
class Track:
    net: str
    y: int
    x0: int
    x1: int
    tied: bool = False

    @property
    def rect(self):
        return Rect(self.x0, self.y - TRACK // 2, self.x1, self.y + TRACK // 2)

    def moved(self, dx, dy):
        return Track(self.net, self.y + dy, self.x0 + dx, self.x1 + dx, self.tied)


@dataclasses.dataclass
class Drawing:
    """One region: its ring, placed devices, tracks, and wires tagged with their nets."""
    region: Region
    ring: Rect
    placed: list
    shapes: list
    tracks: list
    terminals: list

    @property
    def extent(self):
        rects = [rect for _, rect, _ in self.shapes]
        rects += [Rect(d.x, d.y, d.x + d.box.width, d.y + d.box.height) for d in self.placed]
        return bounds(rects)

    def moved(self, dx, dy):
        placed = [dataclasses.replace(d, x=d.x + dx, y=d.y + dy) for d in self.placed]
        shapes = [(layer, rect.moved(dx, dy), net) for layer, rect, net in self.shapes]
        return Drawing(self.region, self.ring.moved(dx, dy), placed, shapes,
                       [track.moved(dx, dy) for track in self.tracks],
                       [(rect.moved(dx, dy), net) for rect, net in self.terminals])


def ordered(nets):
    return list(dict.fromkeys(nets))


# ==============================================================================
# Rows
# ==============================================================================

def split(device, parts):
    """A multi-finger device as parallel devices of nearly equal finger counts."""
    parts = min(parts, device.nf)
    if parts == 1:
        return [device]
    counts = [device.nf // parts + (index < device.nf % parts) for index in range(parts)]
    return [dataclasses.replace(device, name=f"{device.name}_{index + 1}", nf=count)
            for index, count in enumerate(counts)]


def expand(region, rows):
    """Devices of a region for a plan of so many rows, or None where the rows cannot all be filled."""
    if not isinstance(rows, int) or isinstance(rows, bool) or not 1 <= rows <= region.max_rows:
        raise ValueError(f"{rows!r} rows: choose 1 to {region.max_rows}")
    if rows == 1:
        return list(region.devices)
    items = [part for device in region.devices for part in split(device, rows)]
    return items if len(items) >= rows else None


def row_width(devices, prints):
    return sum(prints[d.key].box.width for d in devices) + DEVICE_GAP * (len(devices) - 1)


def partition(items, rows, prints):
    """Items in order, cut into rows so that the widest row is as narrow as it can be."""
    best = None
    for cuts in itertools.combinations(range(1, len(items)), rows - 1):
        edges = (0,) + cuts + (len(items),)
        groups = [items[a:b] for a, b in zip(edges, edges[1:])]
        widest = max(row_width(group, prints) for group in groups)
        if best is None or widest < best[0]:
            best = (widest, groups)
    return best[1]


def channel_nets(rows, supply):
    """Nets of each channel, bottom to top: channel k lies below row k, the last one above the top row.

    Supply terminals next to the ring run straight to it. Nets of the row below
    come first, so that no stub from above crosses one from below.
    """
    channels = []
    for index in range(len(rows) + 1):
        lower = ordered(d.g for d in rows[index - 1]) if index > 0 else []
        upper = ordered(net for d in rows[index] for net in (d.s, d.d)) if index < len(rows) else []
        if index == 0:
            upper = [net for net in upper if net != supply]
        if index == len(rows):
            lower = [net for net in lower if net != supply]
        both = [net for net in lower if net in upper]
        channels.append([net for net in lower if net not in both] + both +
                        [net for net in upper if net not in both])
    return channels


def via_groups(xs):
    """Stubs on one track, as runs whose vias would sit closer than the spacing; each run gets one via."""
    groups = []
    for x in sorted(xs):
        if groups and x - groups[-1][1] < VIA1 + SPACING["metal1"]:
            groups[-1][1] = x
        else:
            groups.append([x, x])
    return [tuple(group) for group in groups]


# ==============================================================================
# Dense rows
# ==============================================================================

def turned(row, snake):
    """Devices of a row west to east with the nets of their columns, each turned to face a neighbour.

    A device faces its west neighbour on a shared net, or failing that its east
    neighbour. A snake row is laid out east to west.
    """
    order = row[::-1] if snake else list(row)
    found = []
    for index, device in enumerate(order):
        count = device.nf + 1
        plain = ([device.s, device.d] * count)[:count]
        options = [plain, plain[::-1]]
        west = found[-1][1][-1] if found else None
        east = {order[index + 1].s, order[index + 1].d} if index + 1 < len(order) else set()
        nets = (next((option for option in options if option[0] == west), None) or
                next((option for option in options if option[-1] in east), plain))
        found.append((device, nets))
    return found


def strapped(turned_rows):
    """Nets that reach no gate and whose columns the straps between neighbours join into one."""
    gated = {device.g for row in turned_rows for device, _ in row}
    columns, straps = {}, {}
    for row_index, row in enumerate(turned_rows):
        for position, (_, nets) in enumerate(row):
            for column, net in enumerate(nets):
                columns.setdefault(net, []).append((row_index, position, column))
        for position, ((_, west), (_, east)) in enumerate(zip(row, row[1:])):
            if west[-1] == east[0]:
                straps.setdefault(west[-1], []).append(((row_index, position, len(west) - 1),
                                                        (row_index, position + 1, 0)))

    found = set()
    for net, terminals in columns.items():
        if net in gated or net not in straps:
            continue
        joined, grown = {terminals[0]}, True
        while grown:
            grown = False
            for pair in straps[net]:
                if len(joined & set(pair)) == 1:
                    joined |= set(pair)
                    grown = True
        if joined >= set(terminals):
            found.add(net)
    return found


def shared_slots(nets, spans):
    """Slot of each net of a channel, counted up from the lowest track.

    A net goes just above the highest earlier net whose span comes near its
    own, so tracks that overlap keep the channel's order and the others share.
    """
    space = SPACING["metal2"]
    slots = {}
    for net in nets:
        x0, x1 = spans[net]
        near = [slots[other] for other in slots
                if spans[other][0] < x1 + space and x0 < spans[other][1] + space]
        slots[net] = max(near) + 1 if near else 0
    return slots


# ==============================================================================
# Drawing one region
# ==============================================================================

@dataclasses.dataclass
class Arrangement:
    """Devices of each row west to east as (device, column nets, x), with the channels.

    stubs holds the stub xs of each (channel, net), and local the nets that need no track.
    """
    rows: list
    channels: list
    stubs: dict
    local: set


def arrange(region, rows, prints, dense=False, keep=()):
    """Where the devices and stubs of a region go across, before its height is known.

    A dense region turns its devices to face their neighbours and lays every
    other row out as a snake. A net that the straps alone join needs no track,
    unless it is in keep.
    """
    supply = region.supply
    channels = channel_nets(rows, supply)
    if dense:
        turned_rows = [turned(row, index % 2 == 1) for index, row in enumerate(rows)]
        local = strapped(turned_rows) - set(keep) - {supply}
        channels = [[net for net in nets if net not in local] for nets in channels]
    else:
        turned_rows = [[(device, [device.s, device.d] * len(prints[device.key].columns)) for device in row]
                       for row in rows]
        local = set()

    placed_rows, stubs = [], {}
    for index, row in enumerate(turned_rows):
        x, found = RING_SIDE, []
        for device, nets in row:
            foot = prints[device.key]
            found.append((device, nets, x))
            for column, net in zip(foot.columns, nets):
                if net not in local and not (index == 0 and net == supply):
                    stubs.setdefault((index, net), []).append(x + column.xc)
            for pad in foot.gates:
                if not (index == len(rows) - 1 and device.g == supply):
                    stubs.setdefault((index + 1, device.g), []).append(x + pad.xc)
            x += foot.box.width + DEVICE_GAP
        placed_rows.append(found)
    return Arrangement(placed_rows, channels, stubs, local)


def draw(region, rows, prints, tie_side="w", width=None, dense=False, keep=(), verticals=None):
    """Rows of devices bottom to top, each gate stub up and each source or drain stub down.

    A dense region joins facing columns of one net by a strap, ties each
    supply track to the nearer side of its ring, and lets tracks that keep
    apart share a slot. verticals gives, for a net, the metal2 span (x0, x1)
    that its tracks will be stretched over to meet its vertical.
    """
    supply = region.supply
    inner = max(row_width(row, prints) for row in rows) + 2 * RING_SIDE
    inner = max(inner, width or 0)
    arranged = arrange(region, rows, prints, dense, keep)
    channels, stubs = arranged.channels, arranged.stubs

    def tie(xs):
        if dense:
            return 0 if min(xs) < inner - max(xs) else inner
        return 0 if tie_side == "w" else inner

    # track slots
    slots = []
    for index, nets in enumerate(channels):
        if not dense:
            slots.append({net: k for k, net in enumerate(nets)})
            continue
        spans = {}
        for net in nets:
            xs = stubs[index, net] + ([tie(stubs[index, net])] if net == supply else [])
            x0, x1 = min(xs) - VIA1 // 2 - TRACK_END, max(xs) + VIA1 // 2 + TRACK_END
            if net != supply and net in (verticals or {}):
                x0, x1 = min(x0, verticals[net][0]), max(x1, verticals[net][1])
            spans[net] = x0, x1
        slots.append(shared_slots(nets, spans))

    # vertical plan
    track_y, row_y = [], []
    y = 0
    for index, nets in enumerate(channels):
        first = y + (RING_TRACK if index == 0 else GATE_ABOVE)
        track_y.append({net: first + slots[index][net] * TRACK_PITCH for net in nets})
        last = first + max(slots[index].values(), default=0) * TRACK_PITCH
        if index < len(rows):
            row_y.append(last + ROW_BELOW)
            y = row_y[-1] + max(prints[d.key].box.height for d in rows[index])
        else:
            top = last + RING_TRACK
    ring = Rect(0, 0, inner, top)

    placed, shapes, terminals = [], [], []
    for index, row in enumerate(arranged.rows):
        for position, (device, nets, x) in enumerate(row):
            foot = prints[device.key]
            at = lambda rect: rect.moved(x, row_y[index])
            placed.append(Placed(device.name, mos.GENERATOR[device.model], device.parameters, foot.box, x,
                                 row_y[index]))
            columns = list(zip(foot.columns, nets))
            terminals += [(at(column), net) for column, net in columns]
            terminals += [(at(pad), device.g) for pad in foot.gates]

            # strap to the west neighbour's facing column
            if dense and position > 0 and row[position - 1][1][-1] == nets[0]:
                west_device, _, west_x = row[position - 1]
                west = prints[west_device.key].columns[-1].moved(west_x, row_y[index])
                east = at(columns[0][0])
                y0, y1 = max(west.y0, east.y0), min(west.y1, east.y1)
                if y1 > y0:
                    shapes.append(("metal1", Rect(west.x0, y0, east.x1, y1), nets[0]))
                elif nets[0] in arranged.local:
                    raise RoutingConflict(f"{device.name} and {west_device.name} share {nets[0]} on columns "
                                          "that a strap cannot join")

            for column, net in columns:
                column = at(column)
                if net in arranged.local:
                    continue
                if index == 0 and net == supply:
                    shapes.append(("metal1", Rect(column.xc - STUB // 2, ring.y0, column.xc + STUB // 2,
                                                  column.y0 + STUB // 2), net))
                    continue
                at_track = track_y[index][net]
                shapes.append(("metal1", Rect(column.xc - STUB // 2, at_track - VIA1 // 2 - VIA1_EXTEND,
                                              column.xc + STUB // 2, column.y0 + STUB // 2), net))
            for pad in foot.gates:
                pad = at(pad)
                if index == len(rows) - 1 and device.g == supply:
                    shapes.append(("metal1", Rect(pad.xc - STUB // 2, pad.y1 - STUB // 2, pad.xc + STUB // 2,
                                                  ring.y1), device.g))
                    continue
                at_track = track_y[index + 1][device.g]
                shapes.append(("metal1", Rect(pad.xc - STUB // 2, pad.y1 - STUB // 2,
                                              pad.xc + STUB // 2, at_track + VIA1 // 2 + VIA1_EXTEND), device.g))

    # tracks, with supply tracks between rows tied to the ring
    tracks = []
    for index, nets in enumerate(track_y):
        for net, y in nets.items():
            xs = sorted(stubs[index, net])
            track = Track(net, y, xs[0] - VIA1 // 2 - TRACK_END, xs[-1] + VIA1 // 2 + TRACK_END)
            for x0, x1 in via_groups(xs):
                shapes.append(("via1", Rect(x0 - VIA1 // 2, y - VIA1 // 2, x1 + VIA1 // 2, y + VIA1 // 2), net))
                if x1 > x0:
                    shapes.append(("metal1", Rect(x0 - STUB // 2, y - VIA1 // 2 - VIA1_EXTEND, x1 + STUB // 2,
                                                  y + VIA1 // 2 + VIA1_EXTEND), net))
            if net == supply:
                side = tie(xs)
                track.x0 = min(track.x0, side - VIA1 // 2 - TRACK_END)
                track.x1 = max(track.x1, side + VIA1 // 2 + TRACK_END)
                track.tied = True
                shapes.append(("via1", centred(side, y, VIA1, VIA1 + 2 * VIA1_EXTEND), net))
            tracks.append(track)

    ring_layout = Layout("ring")
    guard_rings.draw(ring_layout, region.kind, ring)
    shapes += [(layer, rect, supply) for layer, rect in ring_layout.shapes]

    drawing = Drawing(region, ring, placed, shapes, tracks, terminals)
    check_spacing(metal(drawing.shapes, "metal1") + terminals, "metal1")
    return drawing


def metal(shapes, layer):
    """Shapes that carry the given metal, vias included, as (rect, net)."""
    vias = {"metal1": ("via1",), "metal2": ("via1", "via2"), "metal3": ("via2", "via3"), "metal4": ("via3",)}[layer]
    return [(rect, net) for name, rect, net in shapes if name == layer or name in vias]


# ==============================================================================
# Spacing
# ==============================================================================

def gap(rect, other):
    """The rectangle between two shapes that do not touch."""
    xs = sorted([rect.x0, rect.x1, other.x0, other.x1])
    ys = sorted([rect.y0, rect.y1, other.y0, other.y1])
    return Rect(xs[1], ys[1], xs[2], ys[2])


def check_spacing(shapes, layer):
    """Raise RoutingConflict where two shapes come closer than the layer's spacing.

    Shapes of one net may touch. Where they stand apart by less than the
    spacing, a third shape of that net must fill the gap, or the merged metal
    would hold a notch.
    """
    space = SPACING[layer]
    items = sorted(shapes, key=lambda item: item[0].x0)
    for index, (rect, net) in enumerate(items):
        for other, other_net in items[index + 1:]:
            if other.x0 >= rect.x1 + space:
                break
            if not rect.grown(space - 1).touches(other):
                continue
            if net == other_net:
                if rect.touches(other):
                    continue
                between = gap(rect, other)
                if any(fill_net == net and _contains(fill, between) for fill, fill_net in items):
                    continue
            raise RoutingConflict(f"{layer} of {net} at {rect} is too close to {other_net} at {other}")


def _contains(outer, inner):
    return outer.x0 <= inner.x0 and outer.y0 <= inner.y0 and inner.x1 <= outer.x1 and inner.y1 <= outer.y1
