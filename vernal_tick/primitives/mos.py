# ==============================================================================
# mos.py  MOS devices and their generator footprints
# ==============================================================================

import dataclasses
import json
import pathlib

from vernal_tick import devices, magic
from vernal_tick.primitives.geometry import Rect, bounds

GENERATOR = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}

# gate contacts on top only, no generator guard ring: the cell draws its own rings
DRAW_OPTIONS = {"guard": 0, "topc": 1, "botc": 0, "full_metal": 1}

IGNORED_LAYERS = {"checkpaint", "properties", "end", "labels"}


@dataclasses.dataclass(frozen=True)
class Mos:
    """One transistor: w is the width of one finger, as in Magic's generator."""
    name: str
    model: str
    w: float
    l: float
    nf: int
    d: str
    g: str
    s: str
    b: str
    role: str = "active"

    @property
    def kind(self):
        return "n" if self.model.startswith("nfet") else "p"

    @property
    def parameters(self):
        return {"w": f"{self.w:g}", "l": f"{self.l:g}", "nf": self.nf, "m": 1} | DRAW_OPTIONS

    @property
    def key(self):
        return f"{self.model}_w{self.w:g}_l{self.l:g}_nf{self.nf}"

    def nets(self):
        return {"d": self.d, "g": self.g, "s": self.s, "b": self.b}


@dataclasses.dataclass
class Footprint:
    """Terminal metal of a generated device, relative to the lower left of its box."""
    box: Rect
    diffusion: Rect
    gates: list
    columns: list

    @property
    def sources(self):
        return self.columns[0::2]

    @property
    def drains(self):
        return self.columns[1::2]

    def to_json(self):
        pack = lambda rect: [rect.x0, rect.y0, rect.x1, rect.y1]
        return {"box": pack(self.box), "diffusion": pack(self.diffusion),
                "gates": [pack(rect) for rect in self.gates], "columns": [pack(rect) for rect in self.columns]}

    @classmethod
    def from_json(cls, data):
        return cls(Rect(*data["box"]), Rect(*data["diffusion"]), [Rect(*r) for r in data["gates"]],
                   [Rect(*r) for r in data["columns"]])


# ------------------------------------------------------------------------------
# Parsing a generated cell
# ------------------------------------------------------------------------------

def read_mag(text):
    """Layers of a .mag file as {layer: [Rect]}."""
    layers, layer = {}, None
    for line in text.splitlines():
        if line.startswith("<< "):
            layer = line.strip("<> ").strip()
            continue
        if line.startswith("rect ") and layer and layer not in IGNORED_LAYERS:
            x0, y0, x1, y1 = map(int, line.split()[1:5])
            layers.setdefault(layer, []).append(Rect(x0, y0, x1, y1))
    return layers


def merge(rects):
    """Connected groups of touching rectangles, each as its bounding box."""
    groups = []
    for rect in rects:
        joined = [group for group in groups if any(rect.touches(other) for other in group)]
        merged = [rect]
        for group in joined:
            merged += group
            groups.remove(group)
        groups.append(merged)
    return [bounds(group) for group in groups]


def footprint_from_mag(text):
    layers = read_mag(text)
    if "metal1" not in layers:
        raise ValueError("generated device has no metal1")
    diffusion_layers = [name for name in ("ndiff", "pdiff", "ndiffc", "pdiffc", "nmos", "pmos") if name in layers]
    if not diffusion_layers:
        raise ValueError("generated device has no diffusion")
    box = bounds(rect for rects in layers.values() for rect in rects)
    diffusion = bounds(rect for name in diffusion_layers for rect in layers[name])

    gates, columns = [], []
    for group in merge(layers["metal1"]):
        if group.y0 >= diffusion.y1:
            gates.append(group)
        elif group.y0 >= diffusion.y0 - 40 and group.y1 <= diffusion.y1 + 40:
            columns.append(group)
        else:
            raise ValueError(f"metal1 group {group} is neither a gate pad nor a diffusion column")
    if not gates or len(columns) < 2:
        raise ValueError("generated device lacks gate pads or source and drain columns")
    gates.sort(key=lambda rect: rect.x0)
    columns.sort(key=lambda rect: rect.x0)

    shift = lambda rect: rect.moved(-box.x0, -box.y0)
    return Footprint(shift(box), shift(diffusion), [shift(r) for r in gates], [shift(r) for r in columns])


# ------------------------------------------------------------------------------
# Generator runs, cached
# ------------------------------------------------------------------------------

def footprints(mosfets, cache=pathlib.Path("build/footprints")):
    """Footprint of every device, running Magic once for the sizes not yet cached."""
    cache = pathlib.Path(cache)
    missing = {}
    for mos in mosfets:
        devices.validate(mos.model, mos.w, mos.l, mos.nf)
        if not (cache / f"{mos.key}.json").is_file():
            missing[mos.key] = mos

    if missing:
        folder = cache / "run"
        lines = []
        for index, mos in enumerate(missing.values()):
            values = " ".join(f"{key} {value}" for key, value in mos.parameters.items())
            lines += [f"load probe{index} -silent", "box values 0 0 0 0",
                      f"magic::gencell sky130::{GENERATOR[mos.model]} dev {values}",
                      f"set child [lindex [cellname list children probe{index}] 0]",
                      "load $child", f"save {mos.key}"]
        lines.append("puts VT_SCRIPT_DONE")
        magic.run("\n".join(lines), folder)
        for mos in missing.values():
            found = footprint_from_mag((folder / f"{mos.key}.mag").read_text())
            (cache / f"{mos.key}.json").write_text(json.dumps(found.to_json()))

    return {mos.key: Footprint.from_json(json.loads((cache / f"{mos.key}.json").read_text()))
            for mos in mosfets}
