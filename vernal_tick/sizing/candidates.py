# ==============================================================================
# candidates.py  candidate sizes run through the sizing grid
# ==============================================================================

import argparse
import dataclasses
import pathlib
import sys

from vernal_tick.primitives.inverter_cell import Size
from vernal_tick.sizing import design as sizes, grid


def _variant(fingers=28, switch_l=1.0, buffer_p=(1, 17.5), buffer_n=(2, 17.5), load=9.1):
    centred = sizes.centred()
    return dataclasses.replace(
        centred,
        pull_up=Size(w=0.42, l=switch_l),
        starve=Size(w=10.0, l=0.5, nf=fingers),
        buffer_up=Size(w=0.42, l=buffer_p[1], series=buffer_p[0], column=True),
        buffer_down=Size(w=0.42, l=buffer_n[1], series=buffer_n[0], column=True),
        load=sizes.Mim(load, load))


# name, sizes
CANDIDATES = (
    ("start",            _variant(fingers=32, buffer_p=(1, 3.3), buffer_n=(2, 3.3), load=5.5)),
    ("buffer 10",        _variant(fingers=32, buffer_p=(1, 10.0), buffer_n=(2, 10.0), load=6.5)),
    ("buffer 12",        _variant(fingers=32, buffer_p=(1, 12.0), buffer_n=(2, 12.0), load=7.5)),
    ("buffer 15",        _variant(fingers=32, buffer_p=(1, 15.0), buffer_n=(2, 15.0), load=8.5)),
    ("40 fingers",       _variant(fingers=40, buffer_p=(1, 15.0), buffer_n=(2, 15.0), load=8.5)),
    ("28 fingers",       _variant(buffer_p=(1, 15.0), buffer_n=(2, 15.0), load=8.5)),
    ("switch 0.5",       _variant(fingers=32, switch_l=0.5, buffer_p=(1, 15.0), buffer_n=(2, 15.0), load=8.5)),
    ("switch 1.5",       _variant(fingers=32, switch_l=1.5, buffer_p=(1, 15.0), buffer_n=(2, 15.0), load=8.5)),
    ("stacked buffer",   _variant(fingers=32, buffer_p=(2, 9.0), buffer_n=(3, 12.0), load=9.5)),
    ("high trip",        _variant(buffer_p=(1, 15.0), buffer_n=(3, 15.0), load=10.0)),
    ("buffer 17",        _variant(buffer_p=(1, 17.0), buffer_n=(2, 17.0), load=9.0)),
    ("buffer 18",        _variant(buffer_p=(1, 18.0), buffer_n=(2, 18.0), load=9.25)),
    ("29 fingers",       _variant(fingers=29, buffer_p=(1, 18.0), buffer_n=(2, 18.0), load=9.25)),
    ("switch N 0.5",     dataclasses.replace(_variant(), pull_down=Size(w=0.42, l=0.5))),
    ("centred",          sizes.centred()),
)


def summary(name, design, rows, parts):
    def figure(point, key):
        row = grid.find(rows, point)
        return row.prediction.frequency if key == "f" else row.prediction.power.get("total_nw")

    slowest = grid.worst(rows, lambda row: row.prediction.frequency)
    margin = grid.worst(rows, lambda row: row.prediction.margin)
    return [name, design.label(), f"{figure(grid.TYPICAL, 'f'):.3g}",
            f"{slowest.prediction.frequency:.3g}", f"{figure(grid.TYPICAL, 'p'):.3g}",
            f"{figure(grid.FAST_HOT, 'p'):.3g}",
            f"{margin.prediction.margin * 1000:.0f}" if margin.prediction.margin is not None else "-",
            f"{parts['total_um2']:.0f}"]


HEADER = ["candidate", "sizes", "tt Hz", "slowest Hz", "tt nW", "ff hot nW", "margin mV", "area um2"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vernal_tick.sizing.candidates")
    parser.add_argument("--out", default="build/sizing/candidates", type=pathlib.Path)
    parser.add_argument("--processes", type=int, default=None)
    parser.add_argument("--doc", type=pathlib.Path)
    parser.add_argument("--source", default="an unnamed run", help="the run named in the document")
    args = parser.parse_args(argv)

    lines = []
    for index, (name, design) in enumerate(CANDIDATES):
        rows = grid.evaluate(design, grid.points(), args.out / f"candidate_{index}", args.processes)
        lines.append(summary(name, design, rows, grid.area(design)))
        print("  ".join(lines[-1]), flush=True)

    if args.doc:
        text = [".. written by python3 -m vernal_tick.sizing.candidates (make sizing-candidates); do not edit", "",
                f"Table of {args.source}.", ""]
        text += grid.rst_table("The candidates gave the figures below (slowest point and worst margin over the grid).",
                          HEADER, lines)
        args.doc.write_text("\n".join(text))
        print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
