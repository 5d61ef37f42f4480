# ==============================================================================
# synthetic_gds.py  small GDS cells for the layout check's ring rules
# ==============================================================================
# Run by KLayout's Python: python3 synthetic_gds.py CASES.json FOLDER writes one
# GDS a case, each holding one cell named after the case.

import json
import pathlib
import sys

import klayout.db as kdb

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li1": (67, 20), "mcon": (67, 44), "metal1": (68, 20), "nsdm": (93, 44), "psdm": (94, 20)}

# widths of the ring's layers, um
WIDTH   = {"tap": 0.17, "implant": 0.42, "li1": 0.17, "metal1": 0.23}
CONTACT = 0.17
# contact rows start this far from each corner
END     = 0.35


def um(value):
    return round(value * 1000)


def rect(x0, y0, x1, y1):
    return kdb.Box(um(x0), um(y0), um(x1), um(y1))


def band(x0, size, width):
    """A square ring of the given width centred on the outline from (x0, x0) to (x0 + size, x0 + size)."""
    half = width / 2
    x1 = x0 + size
    return kdb.Region(rect(x0 - half, x0 - half, x1 + half, x1 + half)) - \
        kdb.Region(rect(x0 + half, x0 + half, x1 - half, x1 - half))


def ring(cell, layout, tap, x0, size, case):
    """Guard ring of tap kind p or n: tap, implant, li1, licon and mcon rows, metal1."""
    implant = "psdm" if tap == "p" else "nsdm"
    skip, gap = case.get("skip", []), case.get("gap")
    pitch = case.get("pitch", {})
    cut = kdb.Region()
    if gap:
        middle = x0 + size / 2
        cut = kdb.Region(rect(middle - gap / 2, x0 + size - 1, middle + gap / 2, x0 + size + 1))

    for name, key in (("tap", "tap"), (implant, "implant"), ("li1", "li1"), ("metal1", "metal1")):
        if name not in skip:
            cell.shapes(layout.layer(*LAYERS[name])).insert(band(x0, size, WIDTH[key]) - cut)

    for name in ("licon", "mcon"):
        if name in skip:
            continue
        step, along, spots = pitch.get(name, 0.5), END, []
        while along <= size - END + 1e-6:
            spots += [(x0 + along, x0), (x0 + along, x0 + size), (x0, x0 + along), (x0 + size, x0 + along)]
            along += step
        half = CONTACT / 2
        contacts = kdb.Region()
        for x, y in spots:
            contacts.insert(rect(x - half, y - half, x + half, y + half))
        cell.shapes(layout.layer(*LAYERS[name])).insert(contacts - cut)


def device(cell, layout, kind, centre):
    """One MOS of 2/0.5 um."""
    implant = "nsdm" if kind == "n" else "psdm"
    cell.shapes(layout.layer(*LAYERS["diff"])).insert(rect(centre - 1.0, centre - 1.0, centre + 1.0, centre + 1.0))
    cell.shapes(layout.layer(*LAYERS["poly"])).insert(rect(centre - 0.25, centre - 1.3, centre + 0.25, centre + 1.3))
    cell.shapes(layout.layer(*LAYERS[implant])).insert(rect(centre - 1.2, centre - 1.2, centre + 1.2, centre + 1.2))


def write(case, folder):
    """A device at the centre of a square of side size, in its rings from the inside out."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case["name"])
    kind, size = case.get("device", "n"), case.get("size", 8.0)
    tap = "p" if kind == "n" else "n"

    # each ring is a dict of the case's keys for that ring, from the inside out
    rings = case.get("rings", [{}])
    order = list(enumerate(rings))
    if case.get("outer_first"):
        order.reverse()
    for index, own in order:
        ring(cell, layout, tap, -2.0 * index, size + 4.0 * index, own)

    device(cell, layout, kind, size / 2)
    if kind == "p":
        reach = case.get("nwell", 2.0 * len(rings) + 0.5)
        cell.shapes(layout.layer(*LAYERS["nwell"])).insert(rect(-reach, -reach, size + reach, size + reach))
    layout.write(str(pathlib.Path(folder) / f"{case['name']}.gds"))


if __name__ == "__main__":
    for case in json.loads(pathlib.Path(sys.argv[1]).read_text()):
        write(case, sys.argv[2])
