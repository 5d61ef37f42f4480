# ==============================================================================
# timestep.py  tran bench figures at two step caps
# ==============================================================================

import argparse
import dataclasses
import math
import pathlib
import re
import sys

from vernal_tick.studies import sweep
from vernal_tick.studies.sweep import Call
from vernal_tick.studies.values import Point, StudyError

STEPS_LINE = re.compile(r"^let steps(\s+)=\s*(\S+)[ \t]*$", re.MULTILINE)
BREAKS     = re.compile(r"^[ \t]*alter @vbreaks\[pwl\] = breaks[ \t]*$", re.MULTILINE)
COARSE     = 2000
FINE       = 4 * COARSE
LIMIT_PCT  = 1.0
FIGURES    = ("freq", "power")

# The Schmitt rival's deck makes its counted run again with breakpoints at
# the edges of OUT, spaced at a fixed share of the cap, so that they tighten
# with it. The deck of wake_osc must hold none.
REFINED = (sweep.SCHMITT.tran,)

# designs and points of the check, the Schmitt rival's at its stretch rows
CASES = (
    (sweep.OSC_A, Point(1.2, 27, "tt")),
    (sweep.OSC_A, Point(1.8, 60, "ff")),
    (sweep.OSC_A, Point(1.8, 0, "fs")),
    (sweep.SCHMITT, Point(1.8, 60, "ff")),
    (sweep.SCHMITT, Point(1.0, 27, "tt")),
    (sweep.SCHMITT, Point(1.2, 27, "tt")),
    (sweep.SCHMITT, Point(1.5, 27, "tt")),
    (sweep.SCHMITT, Point(1.8, 27, "tt")),
)


def write_bench(source, target, steps):
    """A tran deck with its step cap set to 1/steps of the period.

    The deck must hold one 'let steps' line, at the committed 2000, so that
    the coarse run is the deck that signoff runs, and the breakpoints at the
    edges of OUT where its name is in REFINED and nowhere else.
    """
    source = pathlib.Path(source)
    text = source.read_text()
    found = STEPS_LINE.findall(text)
    if len(found) != 1:
        raise StudyError(f"{source} holds {len(found)} 'let steps' lines, expected one")
    if found[0][1] != str(COARSE):
        raise StudyError(f"{source} caps its step at 1/{found[0][1]} of the period, expected 1/{COARSE}")
    wanted = 1 if source.stem in REFINED else 0
    breaks = len(BREAKS.findall(text))
    if breaks != wanted:
        raise StudyError(f"{source} sets the breakpoints at the edges of OUT {breaks} times, expected {wanted}")
    text = STEPS_LINE.sub(lambda match: f"let steps{match[1]}= {steps}", text)
    target = pathlib.Path(target)
    target.mkdir(parents=True, exist_ok=True)
    (target / source.name).write_text(text)


def calls(root, benches="benches"):
    """(design, steps, Call) of every case at both caps, each with a deck folder of its own."""
    root = pathlib.Path(root)
    found = []
    for steps in (COARSE, FINE):
        folder = root / f"steps_{steps}" / "benches"
        for bench in sorted({design.tran for design, _ in CASES}):
            write_bench(pathlib.Path(benches) / f"{bench}.sp", folder, steps)
        for design, point in CASES:
            name = f"{design.cell}_{point.corner}_{point.temp:g}c_{point.vdd:g}v"
            call = Call((design.tran,), point, root / f"steps_{steps}" / name,
                        variables=(("benches", str(folder)),))
            found.append((design, steps, call))
    return found


# ------------------------------------------------------------------------------
# Moves
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Move:
    design: str
    point: Point
    figure: str
    coarse: float
    fine: float

    @property
    def pct(self):
        return 100 * (self.fine - self.coarse) / self.coarse


def moves(readings):
    """Moves of each figure from the coarse cap to the fine one, in the order of CASES.

    readings maps (design cell, Point, steps) to the tran bench's OUT figures;
    a case without figures at either cap, or a figure that is no positive
    number, is an error.
    """
    found = []
    for design, point in CASES:
        pair = [readings.get((design.cell, point, steps)) for steps in (COARSE, FINE)]
        for steps, figures in zip((COARSE, FINE), pair):
            if not figures:
                raise StudyError(f"{design.cell} at {point.where}: no tran figures at 1/{steps} of the period")
        for figure in FIGURES:
            coarse, fine = (figures.get(figure) for figures in pair)
            for value in (coarse, fine):
                if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                    raise StudyError(f"{design.cell} at {point.where}: {figure} {value!r} is no figure")
            found.append(Move(design.cell, point, figure, coarse, fine))
    return found


def over(found, limit=LIMIT_PCT):
    """The moves of limit % or more."""
    return [move for move in found if abs(move.pct) >= limit]


def largest(found, figure):
    """The move of a figure that is largest in size."""
    chosen = [move for move in found if move.figure == figure]
    if not chosen:
        raise StudyError(f"no move of {figure}")
    return max(chosen, key=lambda move: abs(move.pct))


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

UNITS = {"freq": ("Hz", 5), "power": ("nW", 5)}


def table(found, source):
    """The reStructuredText of the check, for inclusion in doc/wake_osc.rst."""
    lines = [".. written by python3 -m vernal_tick.studies.timestep (make timestep); do not edit", "",
             f"The tran bench was run through signoff sim on the extracted netlists with its step capped at "
             f"1/{COARSE} and at 1/{FINE} of the period ({source}). The Schmitt rival's deck placed its "
             f"breakpoints at the edges of OUT at the same share of each cap. The runs gave the figures below.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 20 20 12 16 16 16", "",
             "   * - Block", "     - Point", "     - Figure",
             f"     - 1/{COARSE}", f"     - 1/{FINE}", "     - Move"]
    for move in found:
        unit, digits = UNITS[move.figure]
        lines += [f"   * - ``{move.design}``", f"     - {move.point.corner}, {move.point.temp:g} C, {move.point.vdd:g} V",
                  f"     - {move.figure}", f"     - {move.coarse:.{digits}g} {unit}",
                  f"     - {move.fine:.{digits}g} {unit}", f"     - {move.pct:+.3f} %"]
    freq, power = largest(found, "freq"), largest(found, "power")
    failed = over(found)
    lines += ["", f"The largest moves are {freq.pct:+.3f} % in frequency ({freq.design}, {freq.point.where}) and "
                  f"{power.pct:+.3f} % in power ({power.design}, {power.point.where})."]
    if failed:
        lines.append(f"{len(failed)} of {len(found)} figures moved by {LIMIT_PCT:g} % or more, so the cap of "
                     f"1/{COARSE} is too coarse.")
    else:
        lines.append(f"Every figure moved by less than {LIMIT_PCT:g} %, so the cap of 1/{COARSE} stands.")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(root, config=sweep.CONFIG, processes=None):
    planned = calls(root)
    results = sweep.run_calls([call for _, _, call in planned], config, processes)
    return {(design.cell, call.point, steps): sweep.out_figures(design, rows, call.folder, call.point)
            for (design, steps, call), rows in zip(planned, results)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vernal_tick.studies.timestep")
    parser.add_argument("--out", default="build/timestep", type=pathlib.Path)
    parser.add_argument("--doc", type=pathlib.Path)
    parser.add_argument("--source", default="this run", help="the run named in the document")
    parser.add_argument("--processes", type=int, default=None)
    args = parser.parse_args(argv)
    try:
        found = moves(run(args.out, processes=args.processes))
    except StudyError as error:
        print(f"timestep: {error}", file=sys.stderr)
        return 1
    text = table(found, args.source)
    print(text)
    if args.doc:
        args.doc.write_text(text)
    return 1 if over(found) else 0


if __name__ == "__main__":
    sys.exit(main())
