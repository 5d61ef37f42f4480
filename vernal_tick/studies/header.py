# ==============================================================================
# header.py  schematic sweep of the always-on header width
# ==============================================================================

import pathlib
import re

from vernal_tick.studies import sweep, values
from vernal_tick.studies.sweep import Call
from vernal_tick.studies.values import Point, StudyError

WIDTHS   = (None, 0.42, 1.0, 2.0, 4.0, 8.0)
SUPPLIES = (1.2, 1.8)
STAGE    = "osc_a_stage"
HEADER   = re.compile(r"^(XMHEAD\s.*\bL=0\.15\s+W=)(\S+)(\s)", re.MULTILINE)


def label(width):
    return "none" if width is None else f"{width:g} um"


def stage_blocks(text):
    """Spans of every osc_a_stage subckt in a netlist file."""
    spans = []
    for match in re.finditer(rf"^\.subckt {STAGE}\b.*?^\.ends\b", text, re.MULTILINE | re.DOTALL):
        spans.append(match.span())
    return spans


def with_header(text, width):
    """A netlist with the header of every osc_a_stage copy set to width um."""
    pieces, last, count = [], 0, 0
    for start, end in stage_blocks(text):
        block, changed = HEADER.subn(lambda match: f"{match[1]}{width:g}{match[3]}", text[start:end])
        if changed != 1:
            raise StudyError(f"an {STAGE} copy holds {changed} headers of L 0.15 um, expected one")
        pieces += [text[last:start], block]
        last, count = end, count + 1
    return "".join(pieces + [text[last:]]), count


def copy_netlists(source, target, change, cell):
    """Every netlist of source into target through change(text) -> (text, copies changed); the copies in all.

    A folder without netlists, or without a copy of cell, is an error.
    """
    source, target = pathlib.Path(source), pathlib.Path(target)
    files = sorted(source.glob("*.spice"))
    if not files:
        raise StudyError(f"no netlists in {source}")
    target.mkdir(parents=True, exist_ok=True)
    changed = 0
    for path in files:
        text, count = change(path.read_text())
        (target / path.name).write_text(text)
        changed += count
    if not changed:
        raise StudyError(f"no {cell} in {source}")
    return changed


def write_netlists(source, target, width):
    """Every netlist of source into target, with the header width changed wherever the stage is defined."""
    return copy_netlists(source, target, lambda text: with_header(text, width), STAGE)


def calls(root, source="netlist"):
    """One call a width and supply; without a header, the header-less rival's bench on its schematic."""
    root = pathlib.Path(root)
    found = []
    for width in WIDTHS:
        name = "none" if width is None else f"w_{width:g}"
        variables = ()
        benches = (sweep.NOHEADER.tran,) if width is None else (sweep.OSC_A.tran,)
        if width is not None:
            folder = root / name / "netlist"
            write_netlists(source, folder, width)
            variables = (("netlists", str(folder)),)
        for vdd in SUPPLIES:
            found.append((width, Call(benches, Point(vdd), root / name / f"vdd_{vdd:g}", True, variables)))
    return found


def run(root, source="netlist", config=sweep.CONFIG, processes=None):
    """{(width, vdd): {freq, power} or None} of the header sweep."""
    planned = calls(root, source)
    results = sweep.run_calls([call for _, call in planned], config, processes)
    found = {}
    for (width, call), rows in zip(planned, results):
        design = sweep.NOHEADER if width is None else sweep.OSC_A
        figures = {name: rows[design.rows[name]] for name in ("freq", "power") if design.rows[name] in rows}
        if len(figures) == 1:
            raise StudyError(f"{label(width)} at {call.point.where}: only {sorted(figures)} printed")
        values.check_run(call.folder, design.tran, "tran", call.point, figures)
        found[width, call.point.vdd] = figures or None
    return found
