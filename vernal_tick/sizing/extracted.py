# ==============================================================================
# extracted.py  sizing model beside the extracted tran figures
# ==============================================================================

import argparse
import itertools
import math
import pathlib
import re
import sys
import tomllib

from vernal_tick.sizing import design as sizes, grid
from vernal_tick.sizing.decks import Point

LIMITS  = pathlib.Path("signoff/wake_osc.limits.toml")

# the model must follow the extracted block this closely in frequency and power
BAND    = 0.10
BENCH   = "tran"
RUNS    = pathlib.Path("build/signoff/wake_osc/spec") / BENCH


class ExtractedError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Points of the binding tran rows
# ------------------------------------------------------------------------------

def _values(entry, key, default):
    value = entry.get(key, default)
    return list(value) if isinstance(value, list) else [value]


def read_limits(path=LIMITS):
    """The locked limits and their corners by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ExtractedError(f"no {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ExtractedError(f"{path}: {error}") from None
    corners = {entry["name"]: entry for entry in data.get("corner", [])}
    if not corners:
        raise ExtractedError(f"{path} names no corner")
    return data, corners


def row_points(row, corners):
    """Every corner, supply and temperature at which one row is judged."""
    at = row.get("at", {})
    unknown = set(at) - {"vdd", "temp"}
    if unknown:
        raise ExtractedError(f"row {row.get('name')} varies {', '.join(sorted(unknown))}")
    found = []
    for name in row.get("corners", list(corners)):
        if name not in corners:
            raise ExtractedError(f"row {row.get('name')} names the unknown corner {name}")
        corner = corners[name]
        for vdd, temp in itertools.product(_values(at, "vdd", corner["vdd"]), _values(at, "temp", corner["temp"])):
            point = Point(corner["process"], float(temp), float(vdd))
            if point not in found:
                found.append(point)
    return found


def tran_points(path=LIMITS):
    """Every corner, supply and temperature at which a binding row reads the tran bench."""
    data, corners = read_limits(path)
    found = []
    for row in data.get("spec", []):
        if row.get("stretch") or not str(row.get("figure", "")).startswith(f"{BENCH}."):
            continue
        found += [point for point in row_points(row, corners) if point not in found]
    if not found:
        raise ExtractedError(f"{path} has no binding row on the {BENCH} bench")
    return found


# ------------------------------------------------------------------------------
# Figures of a signoff run
# ------------------------------------------------------------------------------

RUN_FOLDER = re.compile(r"^(tt|ss|ff|sf|fs)_temp_(-?[\d.]+)_vdd_([\d.]+)$")
FIGURE     = re.compile(r"^(\w+) = (\S+)\s*$")
NEEDED     = ("freq_hz", "power_nw")


def read_runs(folder, points):
    """{Point: {figure: value}} from the run logs that signoff leaves for each point of the bench."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise ExtractedError(f"no {folder}: run signoff first")
    found = {}
    for run in sorted(folder.iterdir()):
        match = RUN_FOLDER.match(run.name)
        if match:
            found[Point(match[1], float(match[2]), float(match[3]))] = read_log(run / "run.log")
    missing = [grid.where(point) for point in points if point not in found]
    if missing:
        raise ExtractedError(f"no run of the {BENCH} bench at {', '.join(missing)}")
    return {point: found[point] for point in points}


def read_log(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ExtractedError(f"no {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in NEEDED:
            continue
        if match[1] in figures:
            raise ExtractedError(f"{path}: {match[1]} printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise ExtractedError(f"{path}: unreadable {match[1]} {match[2]!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise ExtractedError(f"{path}: {match[1]} = {value} is no figure")
        figures[match[1]] = value
    lost = [name for name in NEEDED if name not in figures]
    if lost:
        raise ExtractedError(f"{path}: no {', '.join(lost)} printed")
    return figures


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def inside(model_value, extracted_value):
    """Whether a model figure lies within the band of the extracted one; no figure is outside."""
    if model_value is None:
        return False
    return abs(model_value / extracted_value - 1) <= BAND + 1e-12


def compare(rows, runs, points):
    """Lines of the table, one a point, with a point outside the band marked as a miss."""
    lines = []
    for point in points:
        predicted = grid.find(rows, point).prediction
        frequency, power = runs[point]["freq_hz"], runs[point]["power_nw"]
        model_f = predicted.frequency
        model_p = predicted.power.get("total_nw")
        lines.append([grid.where(point),
                      "-" if model_f is None else f"{model_f:.4g}", f"{frequency:.4g}",
                      "-" if model_f is None else f"{model_f / frequency:.3f}",
                      "-" if model_p is None else f"{model_p:.4g}", f"{power:.4g}",
                      "-" if model_p is None else f"{model_p / power:.3f}",
                      f"{predicted.gain:.1f}", "-" if predicted.margin is None else f"{predicted.margin * 1e3:.0f}",
                      ", ".join(predicted.flags) or "none",
                      "inside" if inside(model_f, frequency) and inside(model_p, power) else "miss"])
    return lines


def write_doc(path, lines, source):
    text = [".. written by python3 -m vernal_tick.sizing.extracted (make sizing-extracted); do not edit", ""]
    text += grid.rst_table(f"The model's prediction is set beside the extracted figures of {source} at the "
                           "binding points of the tran bench below (ratio model/extracted, gain of one stage at "
                           "its trip point, swing margin in mV).",
                           ["point", "model Hz", "extracted Hz", "ratio", "model nW", "extracted nW", "ratio",
                            "gain", "margin", "flags", f"within {BAND:.0%}"], lines)
    misses = [line[0] for line in lines if line[-1] == "miss"]
    text += [f"{len(lines) - len(misses)} of {len(lines)} points lie within {BAND:.0%} of the extracted block in "
             "frequency and power" + (f", and the others are listed misses ({'; '.join(misses)})." if misses else "."), ""]
    pathlib.Path(path).write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vernal_tick.sizing.extracted")
    parser.add_argument("--out", default="build/sizing/extracted", type=pathlib.Path)
    parser.add_argument("--runs", default=RUNS, type=pathlib.Path)
    parser.add_argument("--limits", default=LIMITS, type=pathlib.Path)
    parser.add_argument("--processes", type=int, default=None)
    parser.add_argument("--doc", type=pathlib.Path)
    parser.add_argument("--source", default="the last signoff run", help="the run named in the table's title")
    args = parser.parse_args(argv)

    points = tran_points(args.limits)
    runs = read_runs(args.runs, points)
    rows = grid.evaluate(sizes.centred(), points, args.out, args.processes)
    lines = compare(rows, runs, points)
    for line in lines:
        print("  ".join(line))
    if args.doc:
        write_doc(args.doc, lines, args.source)
        print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
