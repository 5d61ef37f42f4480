# ==============================================================================
# geometry.py  rectangles, layouts and their Magic Tcl
# ==============================================================================

import dataclasses

# Magic's sky130A grid with magscale 1 2: one internal unit is 5 nm
UNIT_UM = 0.005


CONTACTS = {"viali", "via1", "via2", "via3", "psubdiffcont", "nsubdiffcont", "polycont", "mimcapcontact"}


def units(um):
    value = round(um / UNIT_UM)
    if abs(value * UNIT_UM - um) > 1e-6:
        raise ValueError(f"{um} um is off the 5 nm grid")
    return value


@dataclasses.dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted rectangle {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def xc(self):
        return (self.x0 + self.x1) // 2

    @property
    def yc(self):
        return (self.y0 + self.y1) // 2

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def touches(self, other):
        return not (self.x1 < other.x0 or other.x1 < self.x0 or self.y1 < other.y0 or other.y1 < self.y0)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


def bounds(rects):
    rects = list(rects)
    if not rects:
        raise ValueError("no rectangles")
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


def centred(xc, yc, width, height):
    return Rect(xc - width // 2, yc - height // 2, xc - width // 2 + width, yc - height // 2 + height)


@dataclasses.dataclass
class Placed:
    """A generator device with the lower left of its bounding box at (x, y)."""
    name: str
    generator: str
    parameters: dict
    box: Rect
    x: int
    y: int


@dataclasses.dataclass
class Instance:
    """A built cell placed with its origin at (x, y), unrotated."""
    cell: str
    name: str
    x: int
    y: int
    extent: Rect

    @property
    def box(self):
        return self.extent.moved(self.x, self.y)


@dataclasses.dataclass
class Label:
    text: str
    layer: str
    rect: Rect
    port: int = None


class Layout:
    def __init__(self, name):
        self.name = name
        self.plan = None
        self.shapes = []
        self.devices = []
        self.instances = []
        self.labels = []

    def paint(self, layer, rect):
        self.shapes.append((layer, rect))

    def place(self, placed):
        self.devices.append(placed)

    def use(self, instance):
        self.instances.append(instance)

    def label(self, text, layer, rect, port=True):
        """A port, or with port=False a plain label that only names the net under it."""
        number = len(self.ports()) + 1 if port else None
        self.labels.append(Label(text, layer, rect, number))

    def ports(self):
        return [label for label in self.labels if label.port is not None]

    def extent(self):
        rects = [rect for _, rect in self.shapes]
        rects += [Rect(d.x, d.y, d.x + d.box.width, d.y + d.box.height) for d in self.devices]
        rects += [instance.box for instance in self.instances]
        return bounds(rects)

    # --------------------------------------------------------------------------
    # Magic Tcl
    # --------------------------------------------------------------------------

    def tcl(self, gds, paths=()):
        lines = [f"# written by vernal_tick.primitives.geometry for {self.name}",
                 "drc off", "snap internal"]
        lines += [f"addpath {path}" for path in paths]
        lines.append(f"load {self.name} -silent")

        for instance in self.instances:
            lines += ["box values 0 0 0 0",
                      f"getcell {instance.cell} child 0 0 parent {instance.x} {instance.y}",
                      f"identify {instance.name}"]

        for device in self.devices:
            values = " ".join(f"{key} {value}" for key, value in device.parameters.items())
            lines += [f"box values {device.x} {device.y} {device.x} {device.y}",
                      f"magic::gencell sky130::{device.generator} {device.name} {values}"]

        # wires first: a contact painted early could be cut by a later wire
        for layer, rect in sorted(self.shapes, key=lambda shape: shape[0] in CONTACTS):
            lines += [f"box values {rect.x0} {rect.y0} {rect.x1} {rect.y1}", f"paint {layer}"]

        for label in self.labels:
            rect = label.rect
            lines += [f"box values {rect.x0} {rect.y0} {rect.x1} {rect.y1}",
                      f"label {label.text} FreeSans 0.2um 0 0 0 c {label.layer}"]
            if label.port is None:
                continue
            lines += [f"port make {label.port}",
                      "port use signal" if label.text not in ("VDD", "VSS") else
                      f"port use {'power' if label.text == 'VDD' else 'ground'}",
                      "port class inout"]

        # A block saves itself alone: writeall would write the placed cells back into their own
        # folders, and Magic writes them on a coarser grid than their generators drew them.
        if self.instances and self.devices:
            raise ValueError(f"{self.name}: a block places built cells or generates devices, not both")
        lines += ["select top cell", f"save {self.name}" if self.instances else "writeall force",
                  f"gds write {gds}", "puts VT_SCRIPT_DONE"]
        return "\n".join(lines)
