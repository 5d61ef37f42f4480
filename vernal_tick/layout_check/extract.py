# ==============================================================================
# extract.py  devices, nets and guard rings of a GDS cell
# ==============================================================================

import dataclasses

import klayout.db as kdb

from vernal_tick.layout_check.columns import Device
from vernal_tick.layout_check.report import RING

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li1": (67, 20), "mcon": (67, 44), "metal1": (68, 20), "via": (68, 44), "metal2": (69, 20),
          "via2": (69, 44), "metal3": (70, 20), "via3": (70, 44), "metal4": (71, 20), "via4": (71, 44),
          "metal5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20)}

# free layer for the substrate under the cell
SUBSTRATE = (236, 0)

# every point of a ring lies this near (um) a contact, so a ring may run 2 um
# without one, which passes the rows that stop short of its corners
CONTACT_REACH_UM = 1.0


class ReadError(Exception):
    pass


@dataclasses.dataclass
class Cell:
    name: str
    devices: list
    rings: dict
    shapes: int


def read(path, name):
    """The devices of cell name in a GDS, flattened, with their nets and the state of their rings."""
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ReadError(f"{path} could not be read: {str(error).splitlines()[0]}") from None
    top = layout.cell(name)
    if top is None:
        raise ReadError(f"{path} holds no cell named {name}")
    top.flatten(-1, True)
    shapes = sum(top.shapes(index).size() for index in layout.layer_indexes())
    top.shapes(layout.layer(*SUBSTRATE)).insert(top.bbox().enlarged(1000, 1000))

    devices, regions = _devices(layout, top)
    known = {}
    rings = {index: _ring_problems(device, regions, layout.dbu, known) for index, device in enumerate(devices)}
    return Cell(name, devices, rings, shapes)


# ------------------------------------------------------------------------------
# Devices and nets
# ------------------------------------------------------------------------------

def _devices(layout, top):
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1
    drawn = {name: l2n.make_layer(layout.layer(*pair), name) for name, pair in LAYERS.items()}
    chip = l2n.make_layer(layout.layer(*SUBSTRATE), "chip")

    # a device's kind comes from its implant, so that a PMOS drawn outside
    # n-well is still read as one and fails its ring
    nwell, diff, tap, poly = drawn["nwell"], drawn["diff"], drawn["tap"], drawn["poly"]
    substrate = chip - nwell
    pdiff, ndiff = diff & drawn["psdm"], diff & drawn["nsdm"]
    pgate, ngate = pdiff & poly, ndiff & poly
    psd, nsd = pdiff - pgate, ndiff - ngate
    ptap = (tap & drawn["psdm"]) - nwell
    ntap = tap & drawn["nsdm"]

    # a via3 over a MIM lands on its top plate, not on the metal3 under it
    via3 = drawn["via3"] - drawn["capm"]

    l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("pfet"), {"SD": psd, "G": pgate, "P": poly, "W": nwell})
    l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("nfet"), {"SD": nsd, "G": ngate, "P": poly, "W": substrate})

    stack = [substrate, nwell, psd, nsd, ptap, ntap, poly] + \
            [drawn[name] for name in ("licon", "li1", "mcon", "metal1", "via", "metal2", "via2", "metal3")] + \
            [via3] + [drawn[name] for name in ("metal4", "via4", "metal5")]
    for region in stack:
        l2n.connect(region)
    joins = [(substrate, ptap), (nwell, ntap), (psd, drawn["licon"]), (nsd, drawn["licon"]),
             (ptap, drawn["licon"]), (ntap, drawn["licon"]), (poly, drawn["licon"]),
             (drawn["licon"], drawn["li1"]), (drawn["li1"], drawn["mcon"]), (drawn["mcon"], drawn["metal1"]),
             (drawn["metal1"], drawn["via"]), (drawn["via"], drawn["metal2"]), (drawn["metal2"], drawn["via2"]),
             (drawn["via2"], drawn["metal3"]), (drawn["metal3"], via3), (via3, drawn["metal4"]),
             (drawn["metal4"], drawn["via4"]), (drawn["via4"], drawn["metal5"])]
    for first, second in joins:
        l2n.connect(first, second)
    l2n.extract_netlist()

    flat = lambda region: kdb.Region(list(region.each()))
    gates = list(flat(pgate + ngate).merged().each())
    circuit = l2n.netlist().circuit_by_name(top.name)
    devices = []
    for device in ([] if circuit is None else circuit.each_device()):
        kind = device.device_class().name
        nets = {}
        for terminal in device.device_class().terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            nets[terminal.name.lower()] = "" if net is None else net.expanded_name()
        centre = device.trans.disp
        point = kdb.Point(round(centre.x / layout.dbu), round(centre.y / layout.dbu))
        box = next((gate.bbox() for gate in gates if gate.inside(point)), None)
        if box is None:
            raise ReadError(f"{top.name}: no gate found under the {kind} at ({centre.x:.3f}, {centre.y:.3f}) um")
        um = [box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu]
        devices.append(Device(kind, device.parameter("W"), device.parameter("L"), tuple(um),
                              nets["s"], nets["g"], nets["d"], nets["b"]))

    regions = {"p-tap": flat(ptap).merged(), "n-tap": flat(ntap).merged(), "nwell": flat(nwell).merged(),
               "licon": flat(drawn["licon"]), "li1": flat(drawn["li1"]), "mcon": flat(drawn["mcon"]),
               "metal1": flat(drawn["metal1"])}
    return devices, regions


# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

def _hull(polygon):
    return kdb.Polygon(list(polygon.each_point_hull()))


def _closed_around(region, point):
    """A polygon of region that encloses point in one of its holes."""
    around = [polygon for polygon in region.each() if _hull(polygon).inside(point) and not polygon.inside(point)]
    return min(around, key=lambda polygon: _hull(polygon).area(), default=None)


def _ring_problems(device, regions, dbu, known):
    """What is missing of the ring that must enclose the device, as a list of words; empty when closed.

    The answer for a ring is kept in known, keyed by the ring and the point's
    hole, because every gate inside one ring shares it.
    """
    x, y = device.centre
    point = kdb.Point(round(x / dbu), round(y / dbu))
    ring = _closed_around(regions[RING[device.kind]], point)
    if ring is None:
        return ["diffusion"]
    hole = next(index for index in range(ring.holes())
                if kdb.Polygon(list(ring.each_point_hole(index))).inside(point))
    key = (device.kind, str(ring), hole)
    if key in known:
        return known[key]

    band = kdb.Region(ring)
    problems = []
    for layer in ("li1", "metal1"):
        if _closed_around((regions[layer] & band).merged(), point) is None:
            problems.append(layer)
    reach = round(CONTACT_REACH_UM / dbu)
    for layer in ("licon", "mcon"):
        if not (band - (regions[layer] & band).sized(reach)).is_empty():
            problems.append(f"{layer} gap")
    if device.kind == "pfet" and not (kdb.Region(_hull(ring)) - regions["nwell"]).is_empty():
        problems.append("n-well")
    known[key] = problems
    return problems
