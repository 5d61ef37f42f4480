#!/usr/bin/env python3
# ==============================================================================
# latch_schematics.py  xschem views of the rise latch rival
# ==============================================================================
"""Writes rise_latch, osc_latch and wake_osc_latch (.sch and .sym) into xschem/.

The latch devices are taken from vernal_tick.primitives.latch_cell, the
layout's own list, so that the schematic and the layout hold the same
dummies. Run from the project's root: python3 xschem/latch_schematics.py
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from vernal_tick.blocks import osc_latch, rise_latch  # noqa: E402
from vernal_tick.primitives import latch_cell  # noqa: E402

FOLDER  = pathlib.Path(__file__).resolve().parent
VERSION = "v {xschem version=3.4.7 file_version=1.2}"
BLANK   = ["G {}", "K {}", "V {}", "S {}", "E {}"]
WRITER  = "written by xschem/latch_schematics.py"

# device pins relative to the symbol origin: gate west, body east, drain and source north and south
PINS = {"nfet_01v8": {"g": (-20, 0), "b": (20, 0), "d": (20, -30), "s": (20, 30)},
        "pfet_01v8": {"g": (-20, 0), "b": (20, 0), "d": (20, 30), "s": (20, -30)}}
STUB = {"g": (-40, 0), "b": (40, 0), "d": (0, None), "s": (0, None)}

COLUMN_PITCH = 440
ROW_PITCH    = 160
PER_COLUMN   = 10

JUNCTIONS = """ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""


class Sheet:
    """Wires, labels and instances of one schematic."""

    def __init__(self, title):
        self.lines = [VERSION] + BLANK + [f"T {{{title}}} 80 -1960 0 0 0.4 0.4 {{}}"]
        self.labels = 0

    def text(self, text, x, y):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.3 0.3 {{}}")

    def wire(self, x0, y0, x1, y1, net):
        self.lines.append(f"N {x0} {y0} {x1} {y1} {{lab={net}}}")

    def label(self, x, y, net, east=True):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if east else 0} "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def pin(self, kind, x, y, net, index):
        flip = 0 if kind == "opin" else 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 {flip} {{name=p{index} lab={net}}}")

    def device(self, mos, x, y):
        for terminal, (dx, dy) in PINS[mos.model].items():
            net = getattr(mos, terminal)
            px, py = x + dx, y + dy
            if terminal in ("g", "b"):
                end = px + STUB[terminal][0]
                self.wire(min(px, end), py, max(px, end), py, net)
                self.label(end, py, net, east=terminal == "b")
            else:
                end = py + (-30 if dy < 0 else 30)
                self.wire(px, min(py, end), px, max(py, end), net)
                self.label(px, end, net)
        self.lines.append(f"C {{sky130_fd_pr/{mos.model}.sym}} {x} {y} 0 0 {{name={mos.name}\nL={mos.l:g}\n"
                          f"W={mos.w:g}\nnf={mos.nf}\nmult=1\n{JUNCTIONS}\nmodel={mos.model}\nspiceprefix=X\n}}")

    def instance(self, symbol, x, y, name, nets):
        """A cell symbol with a label on each pin, pins as (name, dx, dy)."""
        for pin, dx, dy, net in nets:
            self.label(x + dx, y + dy, net, east=dx >= 0)
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name}}}")

    def write(self, name):
        (FOLDER / f"{name}.sch").write_text("\n".join(self.lines) + "\n")


def symbol(name, west, east, supplies_first=False, north="VDD", south="VSS"):
    """A box symbol: west pins from the top, east pins, and one supply pin on each of north and south.

    The pins are listed west, east, then the supplies, or with supplies_first
    the supplies first, which sets the port order of the netlist.
    """
    height = 40 * max(len(west), len(east), 1) + 40
    top = -height // 2
    lines = [VERSION, "G {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -60 {top} 60 {top} {{}}", f"L 4 60 {top} 60 {-top} {{}}",
             f"L 4 60 {-top} -60 {-top} {{}}", f"L 4 -60 {-top} -60 {top} {{}}",
             f"L 4 0 {top - 20} 0 {top} {{}}", f"L 4 0 {-top} 0 {-top + 20} {{}}"]
    pins, texts = [], []
    for index, pin in enumerate(west):
        y = top + 40 + 40 * index
        lines.append(f"L 4 -80 {y} -60 {y} {{}}")
        pins.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={pin} dir=in}}")
        texts.append(f"T {{{pin}}} -55 {y - 6.25} 0 0 0.2 0.2 {{}}")
    for index, pin in enumerate(east):
        y = top + 40 + 40 * index
        lines.append(f"L 4 60 {y} 80 {y} {{}}")
        pins.append(f"B 5 77.5 {y - 2.5} 82.5 {y + 2.5} {{name={pin} dir=out}}")
        texts.append(f"T {{{pin}}} 55 {y - 6.25} 0 1 0.2 0.2 {{}}")
    supplies = [f"B 5 -2.5 {top - 22.5} 2.5 {top - 17.5} {{name={north} dir=inout}}",
                f"B 5 -2.5 {-top + 17.5} 2.5 {-top + 22.5} {{name={south} dir=inout}}"]
    pins = supplies + pins if supplies_first else pins + supplies
    texts += [f"T {{{north}}} 0 {top + 2.5} 0 0 0.2 0.2 {{hcenter=true}}",
              f"T {{{south}}} 0 {-top - 15} 0 0 0.2 0.2 {{hcenter=true}}",
              f"T {{@symname}} 0 {top - 40} 0 0 0.2 0.2 {{hcenter=true}}",
              f"T {{@name}} 62.5 {top - 17.5} 0 0 0.2 0.2 {{}}"]
    (FOLDER / f"{name}.sym").write_text("\n".join(lines + pins + texts) + "\n")
    pin_at = {pin: (-80, top + 40 + 40 * index) for index, pin in enumerate(west)}
    pin_at |= {pin: (80, top + 40 + 40 * index) for index, pin in enumerate(east)}
    pin_at |= {north: (0, top - 20), south: (0, -top + 20)}
    return pin_at


# ==============================================================================
# cells
# ==============================================================================

def write_latch():
    sheet = Sheet(f"Rise latch: NAND set and reset gates on the ring nodes, NAND latch and output inverter; {WRITER}")
    regions = latch_cell.regions(rise_latch.SENSE_UP, rise_latch.SENSE_DOWN, rise_latch.LATCH)
    column = 0
    for region in regions:
        for start in range(0, len(region.devices), PER_COLUMN):
            x = 400 + COLUMN_PITCH * column
            sheet.text(f"{'NMOS' if region.kind == 'n' else 'PMOS'} {start // PER_COLUMN + 1}", x - 60, -1840)
            for row, mos in enumerate(region.devices[start:start + PER_COLUMN]):
                sheet.device(mos, x, -1720 + ROW_PITCH * row)
            column += 1
    for index, net in enumerate(latch_cell.PORTS, start=1):
        kind = "opin" if net == "OUT" else "iopin" if net in ("VDD", "VSS") else "ipin"
        sheet.pin(kind, 100 if kind != "opin" else 200, -1720 + 60 * index, net, index)
    sheet.write(rise_latch.NAME)
    symbol(rise_latch.NAME, ["N1", "N2", "N3", "N4", "N5"], ["OUT"])


def write_ring():
    sheet = Sheet(f"Osc A ring with nodes 1 to 4 brought out, tiles on nodes 1, 2, 2 and 4; {WRITER}")
    stage_pins = {"IN": (-80, 0), "OUT": (80, 0), "VDD": (0, -60), "VSS": (0, 60)}
    tile_pins = {"TOP": (0, -50), "VSS": (0, 50)}
    nodes = ["n1", "n2", "n3", "n4", "OUT"]
    for k in range(1, 6):
        x = 240 * k
        nets = {"IN": nodes[k - 2], "OUT": nodes[k - 1], "VDD": "VDD", "VSS": "VSS"}
        sheet.instance("osc_a_stage", x, -1000, f"x{k}",
                       [(pin, dx, dy, nets[pin]) for pin, (dx, dy) in stage_pins.items()])
    for k, net in enumerate(osc_latch.STRAPPED, start=1):
        sheet.instance("mim_tile", 240 * k + 120, -800, f"xc{k}",
                       [(pin, dx, dy, net if pin == "TOP" else "VSS") for pin, (dx, dy) in tile_pins.items()])
    for index, net in enumerate(["n1", "n2", "n3", "n4", "OUT", "VDD", "VSS"], start=1):
        kind = "iopin" if net in ("VDD", "VSS") else "opin"
        sheet.pin(kind, 100 if kind != "opin" else 1500, -1600 + 60 * index, net, index)
    sheet.write(osc_latch.NAME)
    symbol(osc_latch.NAME, [], ["n1", "n2", "n3", "n4", "OUT"])


def write_block():
    sheet = Sheet(f"Wake oscillator rival: Osc A read by the rise latch; {WRITER}")
    ring_pins = symbol_pins(osc_latch.NAME)
    latch_pins = symbol_pins(rise_latch.NAME)
    ring_nets = {"n1": "n1", "n2": "n2", "n3": "n3", "n4": "n4", "OUT": "ring", "VDD": "VDD", "VSS": "VSS"}
    latch_nets = {"N1": "n1", "N2": "n2", "N3": "n3", "N4": "n4", "N5": "ring", "OUT": "OUT", "VDD": "VDD",
                  "VSS": "VSS"}
    sheet.instance("osc_latch", 300, -1000, "xring",
                   [(pin, dx, dy, ring_nets[pin]) for pin, (dx, dy) in ring_pins.items()])
    sheet.instance("rise_latch", 700, -1000, "xlatch",
                   [(pin, dx, dy, latch_nets[pin]) for pin, (dx, dy) in latch_pins.items()])
    for index, net in enumerate(["VDD", "VSS", "OUT"], start=1):
        kind = "opin" if net == "OUT" else "iopin"
        sheet.pin(kind, 100 if kind != "opin" else 1000, -1600 + 60 * index, net, index)
    sheet.write("wake_osc_latch")
    symbol("wake_osc_latch", [], ["OUT"], supplies_first=True)


def symbol_pins(name):
    """Pin name to its place on a written symbol."""
    found = {}
    for line in (FOLDER / f"{name}.sym").read_text().splitlines():
        if line.startswith("B 5 "):
            x0, y0, x1, y1 = map(float, line.split()[2:6])
            pin = line.split("name=")[1].split()[0].rstrip("}")
            found[pin] = (round((x0 + x1) / 2), round((y0 + y1) / 2))
    return found


if __name__ == "__main__":
    write_latch()
    write_ring()
    write_block()
