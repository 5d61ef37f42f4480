# ==============================================================================
# integration.py  extra OUT edges against the integration method
# ==============================================================================

import pathlib
import re

from vernal_tick.studies import header, sweep
from vernal_tick.studies.sweep import Call
from vernal_tick.studies.values import Point, StudyError

# the Schmitt trigger of the plan's review: every device 0.42/5 um, no columns
REVIEW_W_UM = 0.42
REVIEW_L_UM = 5
POINTS      = (Point(1.0, 0, "fs"), Point(1.2), Point(1.8, 0, "fs"), Point(1.8, 60, "ff"))
METHODS     = ("gear", "trap")
GEAR_LINE   = re.compile(r"^\.option method=gear[ \t]*\n", re.MULTILINE)
CELL        = "schmitt_buffer"

DEVICES = (
    ("XMP1", "pmid IN VDD VDD", "pfet"),
    ("XMP2", "OUT IN pmid VDD", "pfet"),
    ("XMN2", "OUT IN nmid VSS", "nfet"),
    ("XMN1", "nmid IN VSS VSS", "nfet"),
    ("XMPF", "VSS OUT pmid VDD", "pfet"),
    ("XMNF", "VDD OUT nmid VSS", "nfet"),
)


def review_cell():
    """The review's Schmitt trigger under the name and ports of the built cell."""
    lines = ["** the review's Schmitt trigger, written by vernal_tick/studies/integration.py",
             f".subckt {CELL} IN OUT VDD VSS"]
    for name, nets, kind in DEVICES:
        lines.append(f"{name} {nets} sky130_fd_pr__{kind}_01v8 L={REVIEW_L_UM:g} W={REVIEW_W_UM:g} nf=1 "
                     f"ad={REVIEW_W_UM * 0.29:g} as={REVIEW_W_UM * 0.29:g} "
                     f"pd={2 * (REVIEW_W_UM + 0.29):g} ps={2 * (REVIEW_W_UM + 0.29):g}")
    return "\n".join(lines + [".ends", ""])


def write_netlists(source, target):
    """The committed netlists with schmitt_buffer replaced, wherever it is defined, by the review's cell."""
    pattern = re.compile(rf"^\.subckt {CELL}\b.*?^\.ends\b[^\n]*\n?", re.MULTILINE | re.DOTALL)
    return header.copy_netlists(source, target, lambda text: pattern.subn(lambda match: review_cell(), text), CELL)


def write_bench(source, target, method):
    """The Schmitt rival's tran deck, with Gear integration or, without its option line, the trapezoidal rule."""
    text = pathlib.Path(source).read_text()
    if len(GEAR_LINE.findall(text)) != 1:
        raise StudyError(f"{source} holds no single '.option method=gear' line")
    if method == "trap":
        text = GEAR_LINE.sub("", text)
    elif method != "gear":
        raise StudyError(f"integration method {method!r}: choose gear or trap")
    target = pathlib.Path(target)
    target.mkdir(parents=True, exist_ok=True)
    (target / pathlib.Path(source).name).write_text(text)


def calls(root, netlists="netlist", benches="benches"):
    root = pathlib.Path(root)
    folder = root / "netlist"
    write_netlists(netlists, folder)
    found = []
    for method in METHODS:
        bench_folder = root / method / "benches"
        write_bench(pathlib.Path(benches) / f"{sweep.SCHMITT.tran}.sp", bench_folder, method)
        variables = (("netlists", str(folder)), ("benches", str(bench_folder)))
        for point in POINTS:
            name = f"{point.corner}_{point.temp:g}c_{point.vdd:g}v"
            found.append((method, Call((sweep.SCHMITT.tran,), point, root / method / name, True, variables)))
    return found


def run(root, config=sweep.CONFIG, processes=None):
    """{(method, Point): OUT figures or None} of the review's Schmitt trigger on the schematic."""
    planned = calls(root)
    results = sweep.run_calls([call for _, call in planned], config, processes)
    return {(method, call.point): sweep.out_figures(sweep.SCHMITT, rows, call.folder, call.point)
            for (method, call), rows in zip(planned, results)}
