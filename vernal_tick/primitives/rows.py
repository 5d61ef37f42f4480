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
    """Devices of one kind inside their own guard ring."""
    kind: str
    devices: list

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
    if not isinstance(rows, int) or isinstance(rows, bool) or not 1 <= rows <= MAX_ROWS:
        raise ValueError(f"{rows!r} rows: choose 1 to {MAX_ROWS}")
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
# Drawing one region
# ==============================================================================

def draw(region, rows, prints, tie_side="w", width=None):
    """Rows of devices bottom to top, each gate stub up and each source or drain stub down."""
    supply = region.supply
    channels = channel_nets(rows, supply)
    inner = max(row_width(row, prints) for row in rows) + 2 * RING_SIDE
    inner = max(inner, width or 0)

    # vertical plan
    track_y, row_y = [], []
    y = 0
    for index, nets in enumerate(channels):
        first = y + (RING_TRACK if index == 0 else GATE_ABOVE)
        track_y.append({net: first + k * TRACK_PITCH for k, net in enumerate(nets)})
        last = first + (max(len(nets), 1) - 1) * TRACK_PITCH
        if index < len(rows):
            row_y.append(last + ROW_BELOW)
            y = row_y[-1] + max(prints[d.key].box.height for d in rows[index])
        else:
            top = last + RING_TRACK
    ring = Rect(0, 0, inner, top)

    placed, shapes, terminals, stubs = [], [], [], {}
    for index, row in enumerate(rows):
        x = RING_SIDE
        for device in row:
            foot = prints[device.key]
            at = lambda rect: rect.moved(x, row_y[index])
            placed.append(Placed(device.name, mos.GENERATOR[device.model], device.parameters, foot.box, x,
                                 row_y[index]))
            columns = list(zip(foot.columns, [device.s, device.d] * len(foot.columns)))
            terminals += [(at(column), net) for column, net in columns]
            terminals += [(at(pad), device.g) for pad in foot.gates]

            for column, net in columns:
                column = at(column)
                if index == 0 and net == supply:
                    shapes.append(("metal1", Rect(column.xc - STUB // 2, ring.y0, column.xc + STUB // 2,
                                                  column.y0 + STUB // 2), net))
                    continue
                at_track = track_y[index][net]
                shapes.append(("metal1", Rect(column.xc - STUB // 2, at_track - VIA1 // 2 - VIA1_EXTEND,
                                              column.xc + STUB // 2, column.y0 + STUB // 2), net))
                stubs.setdefault((index, net), []).append(column.xc)
            for pad in foot.gates:
                pad = at(pad)
                if index == len(rows) - 1 and device.g == supply:
                    shapes.append(("metal1", Rect(pad.xc - STUB // 2, pad.y1 - STUB // 2, pad.xc + STUB // 2,
                                                  ring.y1), device.g))
                    continue
                at_track = track_y[index + 1][device.g]
                shapes.append(("metal1", Rect(pad.xc - STUB // 2, pad.y1 - STUB // 2,
                                              pad.xc + STUB // 2, at_track + VIA1 // 2 + VIA1_EXTEND), device.g))
                stubs.setdefault((index + 1, device.g), []).append(pad.xc)
            x += foot.box.width + DEVICE_GAP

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
                side = ring.x0 if tie_side == "w" else ring.x1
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
