# ==============================================================================
# rows.py  device rows inside guard rings, channel-routed
# ==============================================================================

import dataclasses

from vernal_tick.primitives import guard_rings, mos
from vernal_tick.primitives.geometry import Layout, Placed, Rect, centred, units

# ------------------------------------------------------------------------------
# Pitches
# ------------------------------------------------------------------------------

DEVICE_GAP    = units(0.40)
RING_CLEAR    = units(0.60)
REGION_GAP    = units(1.50)
STUB          = units(0.26)
VIA1          = units(0.26)
VIA1_EXTEND   = units(0.03)
TRACK         = units(0.26)
TRACK_PITCH   = units(0.50)
TRACK_END     = units(0.10)
VIA2          = units(0.30)
VIA2_M2_GROW  = units(0.05)
METAL3        = units(0.40)
VERTICAL_PITCH = units(0.80)


@dataclasses.dataclass
class Region:
    """One row of devices of one kind, inside its own guard ring."""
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


def ordered(nets):
    return list(dict.fromkeys(nets))


def build(name, regions, ports, cache="build/footprints"):
    """Draw the regions bottom to top, route every net, and label the ports on metal3."""
    for region in regions:
        if any(device.kind != region.kind for device in region.devices):
            raise ValueError(f"{name}: a {region.kind} region holds a device of the other kind")
        if not region.devices:
            raise ValueError(f"{name}: empty region")
    prints = mos.footprints([device for region in regions for device in region.devices], cache)
    layout = Layout(name)

    # widths set by the widest row, so that the rings line up
    widths = [sum(prints[d.key].box.width for d in region.devices) + DEVICE_GAP * (len(region.devices) - 1)
              for region in regions]
    inner = max(widths) + 2 * RING_CLEAR
    tracks = []
    base = 0

    for region in regions:
        sd_nets = ordered([region.supply] + [net for d in region.devices for net in (d.s, d.d)])
        gate_nets = ordered(d.g for d in region.devices)

        # vertical plan of the region
        sd_y = [base + RING_CLEAR + k * TRACK_PITCH for k in range(len(sd_nets))]
        row_y = sd_y[-1] + TRACK_PITCH + TRACK // 2
        row_top = row_y + max(prints[d.key].box.height for d in region.devices)
        gate_y = [row_top + TRACK_PITCH + k * TRACK_PITCH for k in range(len(gate_nets))]
        top = gate_y[-1] + RING_CLEAR
        ring = Rect(0, base, inner, top)
        guard_rings.draw(layout, region.kind, ring)

        stubs = {net: [] for net in sd_nets + gate_nets}
        x = RING_CLEAR
        for device in region.devices:
            foot = prints[device.key]
            layout.place(Placed(device.name, mos.GENERATOR[device.model], device.parameters, foot.box, x, row_y))
            for column, net in zip(foot.columns, [device.s, device.d] * len(foot.columns)):
                column = column.moved(x, row_y)
                y = sd_y[sd_nets.index(net)]
                layout.paint("metal1", Rect(column.xc - STUB // 2, y - VIA1 // 2 - VIA1_EXTEND,
                                            column.xc + STUB // 2, column.y0 + STUB // 2))
                layout.paint("via1", centred(column.xc, y, VIA1, VIA1))
                stubs[net].append(("sd", column.xc))
            for pad in foot.gates:
                pad = pad.moved(x, row_y)
                y = gate_y[gate_nets.index(device.g)]
                layout.paint("metal1", Rect(pad.xc - STUB // 2, pad.y1 - STUB // 2,
                                            pad.xc + STUB // 2, y + VIA1 // 2 + VIA1_EXTEND))
                layout.paint("via1", centred(pad.xc, y, VIA1, VIA1))
                stubs[device.g].append(("gate", pad.xc))
            x += foot.box.width + DEVICE_GAP

        for channel, nets, ys in (("sd", sd_nets, sd_y), ("gate", gate_nets, gate_y)):
            for net, y in zip(nets, ys):
                xs = [xc for kind, xc in stubs[net] if kind == channel]
                x0 = min(xs, default=inner) - VIA1 // 2 - TRACK_END
                x1 = max(xs, default=0) + VIA1 // 2 + TRACK_END
                tracks.append(Track(net, y, x0, x1))

        # ring tied to the supply track at its west side
        supply = next(t for t in tracks if t.net == region.supply and t.y == sd_y[0])
        supply.x0 = -VIA1 // 2 - TRACK_END
        layout.paint("via1", centred(0, sd_y[0], VIA1, VIA1 + 2 * VIA1_EXTEND))
        base = top + REGION_GAP

    # metal3 verticals east of the rings, one per port or per net that spans channels
    vertical_nets = ordered([net for net in ports] +
                            [t.net for t in tracks if sum(u.net == t.net for u in tracks) > 1])
    x_first = inner + RING_CLEAR + METAL3
    for index, net in enumerate(vertical_nets):
        own = [t for t in tracks if t.net == net]
        if not own:
            raise ValueError(f"{name}: port {net} reaches no device")
        xv = x_first + index * VERTICAL_PITCH
        for track in own:
            track.x1 = max(track.x1, xv + VIA2 // 2)
            layout.paint("metal2", centred(xv, track.y, VIA2, VIA2 + 2 * VIA2_M2_GROW))
            layout.paint("via2", centred(xv, track.y, VIA2, VIA2))
        y0 = min(t.y for t in own) - METAL3 // 2
        y1 = max(t.y for t in own) + METAL3 // 2
        column = Rect(xv - METAL3 // 2, y0, xv + METAL3 // 2, max(y1, y0 + 2 * METAL3))
        layout.paint("metal3", column)
        if net in ports:
            layout.label(net, "metal3", column)

    for track in tracks:
        layout.paint("metal2", Rect(track.x0, track.y - TRACK // 2, track.x1, track.y + TRACK // 2))

    missing = [net for net in ports if net not in vertical_nets]
    if missing:
        raise ValueError(f"{name}: ports {missing} have no metal")
    return layout
