# ==============================================================================
# mim_tile.py  MIM load tile with its bottom plate on VSS
# ==============================================================================

import dataclasses
import json
import pathlib

from vernal_tick import magic
from vernal_tick.primitives.geometry import Layout, Placed, Rect, bounds, centred, units
from vernal_tick.primitives.mos import merge, read_mag

GENERATOR = "sky130_fd_pr__cap_mim_m3_1"
MODEL     = "cap_mim_m3_1"

# generator limits of one plate side, um
SIDE_MIN  = 2.0
SIDE_MAX  = 30.0

LABEL = units(0.30)


class MimError(ValueError):
    pass


@dataclasses.dataclass
class Footprint:
    """Plates of a generated MIM, relative to the lower left of its box."""
    box: Rect
    capm: Rect
    plate: Rect
    top: Rect
    bottom: Rect

    def to_json(self):
        return {name: [rect.x0, rect.y0, rect.x1, rect.y1] for name, rect in vars(self).items()}

    @classmethod
    def from_json(cls, data):
        return cls(**{field.name: Rect(*data[field.name]) for field in dataclasses.fields(cls)})


def check_size(w, l):
    for name, side in (("w", w), ("l", l)):
        if not SIDE_MIN <= side <= SIDE_MAX:
            raise MimError(f"MIM {name} = {side} um is outside {SIDE_MIN} to {SIDE_MAX} um")
        units(side)


def key(w, l):
    return f"{MODEL}_w{w:g}_l{l:g}"


# ------------------------------------------------------------------------------
# Parsing a generated cell
# ------------------------------------------------------------------------------

def footprint_from_mag(text):
    layers = read_mag(text)
    for layer in ("metal3", "metal4", "mimcap"):
        if layer not in layers:
            raise MimError(f"generated MIM has no {layer}")
    box = bounds(rect for rects in layers.values() for rect in rects)
    capm = bounds(layers["mimcap"])
    plate = bounds(layers["metal3"])

    # the metal4 over the cap is the top plate; the strip beside it reaches the bottom plate
    groups = merge(layers["metal4"])
    top = [group for group in groups if group.touches(capm.grown(-1))]
    bottom = [group for group in groups if not group.touches(capm)]
    if len(top) != 1 or len(bottom) != 1 or len(groups) != 2:
        raise MimError(f"generated MIM has {len(groups)} metal4 groups, not one top plate and one strip")

    shift = lambda rect: rect.moved(-box.x0, -box.y0)
    return Footprint(shift(box), shift(capm), shift(plate), shift(top[0]), shift(bottom[0]))


def footprint(w, l, cache=pathlib.Path("build/footprints")):
    """Footprint of one MIM size, running Magic once for a size not yet cached."""
    check_size(w, l)
    cache = pathlib.Path(cache)
    name = key(w, l)
    path = cache / f"{name}.json"
    if not path.is_file():
        folder = cache / "run_mim"
        magic.run("\n".join(["load probe -silent", "box values 0 0 0 0",
                             f"magic::gencell sky130::{GENERATOR} dev w {w:g} l {l:g}",
                             "set child [lindex [cellname list children probe] 0]",
                             "load $child", f"save {name}", "puts VT_SCRIPT_DONE"]), folder)
        found = footprint_from_mag((folder / f"{name}.mag").read_text())
        path.write_text(json.dumps(found.to_json()))
    return Footprint.from_json(json.loads(path.read_text()))


# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------

def layout(name, w, l, cache="build/footprints"):
    """The MIM alone, with TOP labelled on its top plate and VSS on the strip to its bottom plate."""
    found = footprint(w, l, cache)
    tile = Layout(name)
    tile.place(Placed("C1", GENERATOR, {"w": f"{w:g}", "l": f"{l:g}"}, found.box, 0, 0))
    tile.label("TOP", "metal4", centred(found.top.xc, found.top.yc, LABEL, LABEL))
    tile.label("VSS", "metal4", centred(found.bottom.xc, found.bottom.yc, found.bottom.width, LABEL))
    tile.footprint = found
    return tile
