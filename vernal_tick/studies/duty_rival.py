# ==============================================================================
# duty_rival.py  latch rival on its schematic and its extracted netlist
# ==============================================================================

import argparse
import json
import pathlib
import sys

from vernal_tick import devices
from vernal_tick.sizing import runs
from vernal_tick.studies import duty, sweep
from vernal_tick.studies.duty import HOT, POINTS, TYPICAL, Attempt, label
from vernal_tick.studies.sweep import Call
from vernal_tick.studies.values import StudyError

CELL    = sweep.LATCH.cell
BENCHES = sweep.LATCH.benches
LATCH   = pathlib.Path("netlist/rise_latch.spice")
REPORT  = pathlib.Path("build/signoff/wake_osc/report.json")

SCHEMATIC = Attempt(f"{CELL} schematic", "netlist/wake_osc_latch.spice")
EXTRACTED = Attempt(f"{CELL} extracted", "netlist of signoff's extraction")

# rival rows and the binding rows of wake_osc whose figures they carry; the
# ring bench's frequency and power keep names of their own
BINDING = {
    "latch_freq":      ("freq_range", "freq_tt"),
    "latch_power":     ("power_tt", "power_ff_hot"),
    "latch_duty":      ("duty",),
    "latch_vol":       ("vol",),
    "latch_voh":       ("voh",),
    "latch_startup":   ("startup",),
    "latch_edges":     ("edges_per_period",),
    "latch_ring_low":  ("osc_a_ring_low",),
    "latch_ring_high": ("osc_a_ring_high",),
    "latch_ring_freq": ("ring_freq",),
    "latch_ring_power": ("ring_power",),
}


# ==============================================================================
# runs
# ==============================================================================

def renamed(rows):
    """{binding row: value} of the rival's rows at one point; rows of other blocks are refused."""
    found = {}
    for row, value in rows.items():
        if row not in BINDING:
            raise StudyError(f"row {row} is not one of the latch rival's")
        for binding in BINDING[row]:
            found[binding] = value
    return found


def run_rival(root, points=POINTS, processes=None):
    """{(attempt name, Point): {binding row: value}} of the rival on both netlists."""
    root = pathlib.Path(root)
    every = []
    for attempt, schematic in ((SCHEMATIC, True), (EXTRACTED, False)):
        folder = root / ("schematic" if schematic else "extracted")
        every += [(attempt, Call(BENCHES, point, folder / label(point), schematic=schematic)) for point in points]
    results = sweep.run_calls([call for _, call in every], processes=processes)
    return {(attempt.name, call.point): renamed(rows) for (attempt, call), rows in zip(every, results)}


def run_trips(root, points, processes=None):
    """{Point: trip in V} of the reset gate of the committed latch, from a DC sweep.

    The sweep holds no capacitance, so one trip serves both netlists.
    """
    if not LATCH.is_file():
        raise StudyError(f"no {LATCH}")
    library = devices.model_library()
    jobs = [duty.cell._job(pathlib.Path(root) / "trips" / label(point),
                           duty.trip_deck(LATCH, "latch", point, library), duty.cell.SWEEP_START_UP)
            for point in points]
    try:
        runs.run_all(jobs, processes)
    except runs.RunError as error:
        raise StudyError(str(error)) from None
    return {point: duty.read_trip(job.folder / duty.TRIP_FILE, point.vdd) for point, job in zip(points, jobs)}


def read_area(path=REPORT, cell=CELL):
    """The cell's area and wiring from the figures of the last signoff run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"no {path}: run signoff with lvs and pex first")
    try:
        figures = json.loads(path.read_text())["figures"]
    except (ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{path}: no figures ({error})") from None
    found = []
    for name in (f"{cell}.area_um2", f"{cell}.wiring_fF"):
        value = figures.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise StudyError(f"{path} holds no figure {name}")
        found.append(float(value))
    return tuple(found)


# ==============================================================================
# figures
# ==============================================================================

def extremes(rows, row, points=sweep.CORNER_POINTS):
    """(least, its point) and (greatest, its point) of a row over the points that gave it.

    A range row (least, greatest) counts with both of its values.
    """
    found = []
    for point in points:
        value = rows[point].get(row)
        if value is None:
            continue
        found += [(item, point) for item in (value if isinstance(value, tuple) else (value,))]
    if not found:
        raise StudyError(f"no {row} at any point")
    return min(found, key=lambda item: item[0]), max(found, key=lambda item: item[0])


def figures(summary, rows, area=None):
    """[(figure, text)] of one netlist."""
    where = duty._where
    slowest, fastest = extremes(rows, "freq_range")
    worst_voh, _ = extremes(rows, "voh")
    _, start = extremes(rows, "startup")
    edges = extremes(rows, "edges_per_period", duty.POINTS)
    margin = summary.margin
    found = [
        ("Least duty", duty._duty(summary.duty_least)),
        ("Greatest duty", duty._duty(summary.duty_greatest)),
        ("Duty at tt, 27 C, 1.2 V", duty._figure(summary.duty_typical, "%", 3)),
        ("Frequency at tt, 27 C, 1.2 V", duty._figure(rows[TYPICAL].get("freq_tt"), "Hz")),
        ("Slowest frequency", f"{slowest[0]:.4g} Hz ({where(slowest[1])})"),
        ("Fastest frequency", f"{fastest[0]:.4g} Hz ({where(fastest[1])})"),
        ("Power at tt, 27 C, 1.2 V", duty._figure(summary.power_typical, "nW")),
        ("Power at ff, 60 C, 1.8 V", duty._figure(summary.power_hot, "nW")),
        ("Worst VOH", f"{worst_voh[0]:.2f} % ({where(worst_voh[1])})"),
        ("Longest start-up", f"{start[0]:.3f} periods ({where(start[1])})"),
        ("OUT rises per ring period", f"{edges[0][0]:g} to {edges[1][0]:g} at all {len(duty.POINTS)} points"),
        ("Worst swing margin at 1.8 V", "none" if margin is None else
         f"{1000 * margin[0]:.0f} mV ({where(margin[1])})"),
        ("Binding rows missed", duty._misses(summary)),
    ]
    found.append(("Area, wiring", "no layout" if area is None else f"{area[0]:.1f} um2, {area[1]:.0f} fF"))
    return found


def table(columns, source):
    """The rst table of the rival's figures, one column a netlist."""
    names = [name for name, _ in columns[0][1]]
    lines = [f"The rival ``{CELL}`` reads as below at the 20 corner points and at tt, 27 C, 1.2 V ({source}).",
             "", ".. list-table::", "   :header-rows: 1", "   :widths: 34 33 33", "", "   * - Figure"]
    lines += [f"     - {title}" for title, _ in columns]
    for index, name in enumerate(names):
        lines.append(f"   * - {name}")
        for _, found in columns:
            if found[index][0] != name:
                raise StudyError(f"column figures out of order at {name}")
            lines.append(f"     - {found[index][1]}")
    return "\n".join(lines) + "\n"


def write_document(text, path):
    pathlib.Path(path).write_text(".. generated by vernal_tick.studies.duty_rival (make duty-rival); do not edit\n\n"
                                  + text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vernal_tick.studies.duty_rival")
    parser.add_argument("--out", default="build/duty_rival")
    parser.add_argument("--doc", required=True)
    parser.add_argument("--source", required=True)
    arguments = parser.parse_args(argv)
    devices.MAX_PROCESSES = min(devices.MAX_PROCESSES, runs.default_processes())
    try:
        sweep.check_designs(designs=(sweep.LATCH,))
        area = read_area()
        found = run_rival(arguments.out)
        high = [point for point in sweep.CORNER_POINTS if point.vdd == 1.8]
        trips = run_trips(arguments.out, high)
        bounds = duty.limits()
        columns = []
        for attempt in (SCHEMATIC, EXTRACTED):
            rows = {point: values for (name, point), values in found.items() if name == attempt.name}
            named = {(attempt.name, point): trip for point, trip in trips.items()}
            summary = duty.summarize(attempt, rows, named, bounds)
            title = "Schematic" if attempt is SCHEMATIC else "Extracted"
            columns.append((title, figures(summary, rows, area if attempt is EXTRACTED else None)))
        text = table(columns, arguments.source)
    except StudyError as error:
        print(f"duty-rival: {error}", file=sys.stderr)
        return 1
    write_document(text, arguments.doc)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
