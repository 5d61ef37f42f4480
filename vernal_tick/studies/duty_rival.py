# ==============================================================================
# duty_rival.py  latch rival on its schematic and its extracted netlist
# ==============================================================================

import argparse
import json
import pathlib
import sys

import numpy as np

from vernal_tick import devices
from vernal_tick.sizing import runs
from vernal_tick.studies import duty, sweep, values
from vernal_tick.studies.duty import POINTS, TYPICAL, Attempt, label
from vernal_tick.studies.sweep import Call
from vernal_tick.studies.values import StudyError

CELL    = sweep.LATCH.cell
BENCHES = sweep.LATCH.benches
DECKS   = pathlib.Path("benches")
LATCH   = pathlib.Path("netlist/rise_latch.spice")
REPORT  = pathlib.Path("build/signoff/wake_osc/report.json")

# ring nodes as the block's nets, which the extraction keeps
NODE_NETS = ("xdut.n1", "xdut.n2", "xdut.n3", "xdut.n4", "xdut.ring")

SCHEMATIC = Attempt(f"{CELL} schematic", "netlist/wake_osc_latch.spice")
EXTRACTED = Attempt(f"{CELL} extracted", "netlist of signoff's extraction")

# rival rows and the binding rows of wake_osc whose figures they carry; the
# ring bench's frequency and power keep names of their own
BINDING = {
    "latch_freq":       ("freq_range", "freq_tt"),
    "latch_power":      ("power_tt", "power_ff_hot"),
    "latch_duty":       ("duty",),
    "latch_vol":        ("vol",),
    "latch_voh":        ("voh",),
    "latch_startup":    ("startup",),
    "latch_edges":      ("edges_per_period",),
    "latch_ring_low":   ("osc_a_ring_low",),
    "latch_ring_high":  ("osc_a_ring_high",),
    "latch_ring_freq":  ("ring_freq",),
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
    """{(attempt name, Point): {binding row: value}} of the rival on both netlists, with the gating levels.

    The tran deck also writes the ring nodes after its figures, and each
    point's rows gain the levels of nodes 3 and 4 at the rises of nodes 1
    and 2 (gate_n3, gate_n4).
    """
    root = pathlib.Path(root)
    benches = duty.node_bench(DECKS, root / "node_benches", sweep.LATCH.tran, NODE_NETS)
    every = []
    for attempt, schematic in ((SCHEMATIC, True), (EXTRACTED, False)):
        folder = root / ("schematic" if schematic else "extracted")
        every += [(attempt, Call(BENCHES, point, folder / label(point), schematic=schematic,
                                 variables=(("benches", str(benches)),))) for point in points]
    results = sweep.run_calls([call for _, call in every], processes=processes)
    found = {}
    for (attempt, call), rows in zip(every, results):
        log, _ = values.run_log(call.folder, sweep.LATCH.tran, call.point)
        found[attempt.name, call.point] = renamed(rows) | gating_levels(log.parent / duty.NODES_FILE, call.point.vdd)
    return found


def run_trips(root, points, senses=("latch", "latch_n3", "latch_n4"), processes=None):
    """{(sense, Point): trip in V} of the latch's gate inputs, from DC sweeps of the committed cell.

    latch is node 5 at the reset gate, latch_n3 and latch_n4 the gating inputs.
    The sweeps hold no capacitance, so one trip serves both netlists.
    """
    if not LATCH.is_file():
        raise StudyError(f"no {LATCH}")
    library = devices.model_library()
    keys = [(sense, point) for sense in senses for point in points]
    jobs = [duty.cell._job(pathlib.Path(root) / "trips" / sense / label(point),
                           duty.trip_deck(LATCH, sense, point, library), duty.cell.SWEEP_START_UP)
            for sense, point in keys]
    try:
        runs.run_all(jobs, processes)
    except runs.RunError as error:
        raise StudyError(str(error)) from None
    return {key: duty.read_trip(job.folder / duty.TRIP_FILE, key[1].vdd) for key, job in zip(keys, jobs)}


# ==============================================================================
# gating
# ==============================================================================

def gating_levels(path, vdd):
    """{gate_n3, gate_n4}: node 3 at the rise of node 1, and node 4 at the rise of node 2, through VDD/2.

    Both are read in the last whole period of OUT. Node 1 rises within a
    small part of a period of OUT's rise, before it or, where the set gate
    trips under VDD/2, after it.
    """
    data = duty.load_table(path, "the node bench wrote no waveforms")
    if data.shape[1] != 2 * (1 + len(NODE_NETS)) or not np.all(np.isfinite(data)):
        raise StudyError(f"{path}: {data.shape[1]} columns or a value that is no number, "
                         f"expected {2 * (1 + len(NODE_NETS))} columns")
    time, out = data[:, 0], data[:, 1]
    nodes = [data[:, 3 + 2 * index] for index in range(len(NODE_NETS))]
    half = vdd / 2

    rises = duty.crossings(time, out, half, True)
    if len(rises) < 3:
        raise StudyError(f"{path}: fewer than three rises of OUT")
    start, end = rises[-3], rises[-2]

    def rise(node, after, before):
        found = duty.crossings(time, nodes[node], half, True)
        found = found[(found > after) & (found <= before)]
        if len(found) != 1:
            raise StudyError(f"{path}: node {node + 1} rises {len(found)} times in the last whole period of OUT")
        return float(found[0])

    period = end - start
    first = rise(0, end - period / 2, end + period / 2)
    second = rise(1, start, end)
    level = lambda node, at: float(np.interp(at, time, nodes[node]))
    return {"gate_n3": level(2, first), "gate_n4": level(3, second)}


def gating_margins(rows, trips, points=POINTS):
    """((least reset margin, its point), (least set margin, its point)): each gate's input trip less the level."""
    found = []
    for row, sense in (("gate_n3", "latch_n3"), ("gate_n4", "latch_n4")):
        margins = []
        for point in points:
            level, trip = rows[point].get(row), trips.get((sense, point))
            if level is None or trip is None:
                raise StudyError(f"no {row} or {sense} trip at {point.where}")
            margins.append((trip - level, point))
        found.append(min(margins, key=lambda item: item[0]))
    return tuple(found)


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


def spread(least, greatest, unit, digits, count):
    """The least with its point, or one value at every point where the least equals the greatest."""
    if least[0] == greatest[0]:
        return f"{least[0]:.{digits}f}{unit} at all {count} points"
    return f"{least[0]:.{digits}f}{unit} ({duty._where(least[1])})"


def figures(summary, rows, gating, area=None):
    """[(figure, text)] of one netlist; gating is the pair of least gating margins."""
    where = duty._where
    slowest, fastest = extremes(rows, "freq_range")
    voh = extremes(rows, "voh")
    _, start = extremes(rows, "startup")
    edges = extremes(rows, "edges_per_period", duty.POINTS)
    margin = summary.margin
    corners = len(sweep.CORNER_POINTS)
    found = [
        ("Least duty", duty._duty(summary.duty_least)),
        ("Greatest duty", duty._duty(summary.duty_greatest)),
        ("Duty at tt, 27 C, 1.2 V", duty._figure(summary.duty_typical, "%", 3)),
        ("Frequency at tt, 27 C, 1.2 V", duty._figure(rows[TYPICAL].get("freq_tt"), "Hz")),
        ("Slowest frequency", f"{slowest[0]:.4g} Hz ({where(slowest[1])})"),
        ("Fastest frequency", f"{fastest[0]:.4g} Hz ({where(fastest[1])})"),
        ("Power at tt, 27 C, 1.2 V", duty._figure(summary.power_typical, "nW")),
        ("Power at ff, 60 C, 1.8 V", duty._figure(summary.power_hot, "nW")),
        ("Worst VOH", spread(*voh, " %", 2, corners)),
        ("Longest start-up", f"{start[0]:.3f} periods ({where(start[1])})"),
        ("OUT rises per ring period", spread(*edges, "", 0, len(duty.POINTS)) if edges[0][0] == edges[1][0] else
         f"{edges[0][0]:g} ({where(edges[0][1])}) to {edges[1][0]:g} ({where(edges[1][1])})"),
        ("Worst swing margin at 1.8 V", "none" if margin is None else
         f"{1000 * margin[0]:.0f} mV ({where(margin[1])})"),
        ("Least margin of node 3 at the rise of node 1", f"{1000 * gating[0][0]:.0f} mV ({where(gating[0][1])})"),
        ("Least margin of node 4 at the rise of node 2", f"{1000 * gating[1][0]:.0f} mV ({where(gating[1][1])})"),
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
        trips = run_trips(arguments.out, POINTS)
        bounds = duty.limits()
        columns = []
        for attempt in (SCHEMATIC, EXTRACTED):
            rows = {point: found[name, point] for name, point in found if name == attempt.name}
            named = {(attempt.name, point): trip for (sense, point), trip in trips.items() if sense == "latch"}
            summary = duty.summarize(attempt, rows, named, bounds)
            title = "Schematic" if attempt is SCHEMATIC else "Extracted"
            columns.append((title, figures(summary, rows, gating_margins(rows, trips),
                                           area if attempt is EXTRACTED else None)))
        text = table(columns, arguments.source)
    except StudyError as error:
        print(f"duty-rival: {error}", file=sys.stderr)
        return 1
    write_document(text, arguments.doc)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
