# ==============================================================================
# sweep.py  signoff sim calls over supply, one folder each
# ==============================================================================

import concurrent.futures
import dataclasses
import pathlib
import re
import subprocess

from vernal_tick.sizing import runs
from vernal_tick.studies import values
from vernal_tick.studies.values import Point, StudyError

CONFIG    = "signoff/wake_osc.toml"
TEMP      = 27
CORNER    = "tt"
SUPPLIES  = tuple(round(1.0 + 0.1 * step, 1) for step in range(9))
CALL_TIMEOUT_S = 3600

# the 20 corner points of the specification's vol, voh and startup rows
CORNERS       = ("tt", "ss", "ff", "sf", "fs")
CORNER_POINTS = tuple(Point(vdd, temp, corner) for corner in CORNERS for temp in (0, 60) for vdd in (1.0, 1.8))

# signoff sim exits 1 where a binding row of wake_osc is missed off its own
# conditions (power_tt at 1.8 V), which is no failure of the call
MISSED_ROW = re.compile(r"^row \w+, missed(?: on the schematic)?: ", re.MULTILINE)
CLOSING    = "Not a sign-off."

FIGURES      = ("freq", "power", "vol", "voh")
RING_FIGURES = ("freq", "power", "low", "high")


@dataclasses.dataclass(frozen=True)
class Design:
    """A block of the studies, its two benches and the rows that carry their figures.

    edges and start name the rows of OUT rises per ring period and of
    start-up, where the block has them.
    """
    cell: str
    title: str
    tran: str
    ring: str
    rows: dict
    ring_rows: dict
    edges: str | None = None
    start: str | None = None

    @property
    def benches(self):
        return (self.tran, self.ring)


OSC_A = Design("wake_osc", "Osc A", "tran", "ring",
               dict(freq="freq_tt", power="power_tt", vol="vol", voh="voh"),
               {figure: f"osc_a_ring_{figure}" for figure in RING_FIGURES},
               edges="edges_per_period", start="startup")
OSC_B = Design("wake_osc_b", "Osc B", "tran_b", "ring_b",
               {figure: f"osc_b_{figure}" for figure in FIGURES},
               {figure: f"osc_b_ring_{figure}" for figure in RING_FIGURES})
NOHEADER = Design("wake_osc_noheader", "Osc A without header", "tran_noheader", "ring_noheader",
                  {figure: f"noheader_{figure}" for figure in FIGURES},
                  {figure: f"noheader_ring_{figure}" for figure in RING_FIGURES})
SCHMITT = Design("wake_osc_schmitt", "Osc A with Schmitt trigger", "tran_schmitt", "ring_schmitt",
                 {figure: f"schmitt_{figure}" for figure in FIGURES},
                 {figure: f"schmitt_ring_{figure}" for figure in RING_FIGURES},
                 edges="schmitt_edges", start="schmitt_startup")

LATCH = Design("wake_osc_latch", "Osc A with rise latch", "tran_latch", "ring_latch",
               {figure: f"latch_{figure}" for figure in FIGURES},
               {figure: f"latch_ring_{figure}" for figure in RING_FIGURES},
               edges="latch_edges", start="latch_startup")

# sections 1 and 2, the buffer study, and every design of make study; the
# latch rival is run by make duty-rival alone
DESIGNS = (OSC_A, OSC_B, NOHEADER)
BUFFERS = (OSC_A, SCHMITT)
ALL     = (OSC_A, OSC_B, NOHEADER, SCHMITT)

# rows printed as least and greatest
RANGE_ROWS = tuple(design.edges for design in ALL + (LATCH,) if design.edges)

BENCH_FIGURES = {"freq": "freq_hz", "power": "power_nw", "vol": "vol_pct", "voh": "voh_pct"}
EXTRA_FIGURES = {"edges": "edges_per_period", "start": "start_periods"}
RING_BENCH_FIGURES = {"freq": "ring_freq_hz", "power": "ring_power_nw", "low": "ring_low_v", "high": "ring_high_v"}


def check_designs(config=CONFIG, designs=DESIGNS):
    """Every row that a design reads exists in the configuration with the figure of its bench."""
    rows = values.config_rows(config)
    for design in designs:
        wanted = {design.rows[name]: f"{design.tran}.{BENCH_FIGURES[name]}" for name in FIGURES}
        wanted.update({design.ring_rows[name]: f"{design.ring}.{RING_BENCH_FIGURES[name]}" for name in RING_FIGURES})
        wanted.update({getattr(design, name): f"{design.tran}.{figure}" for name, figure in EXTRA_FIGURES.items()
                       if getattr(design, name)})
        for row, figure in wanted.items():
            if row not in rows:
                raise StudyError(f"{config} has no row {row} for {design.cell}")
            if rows[row] != figure:
                raise StudyError(f"{config}: row {row} reads {rows[row]}, expected {figure}")


# ------------------------------------------------------------------------------
# Calls
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Call:
    benches: tuple
    point: Point
    folder: pathlib.Path
    schematic: bool = False
    variables: tuple = ()
    at: tuple = ()

    @property
    def netlist(self):
        return "schematic" if self.schematic else "layout"


def command(call, config=CONFIG):
    """The signoff sim command of one call.

    Temperature, corner and sample count are pinned, because a call without
    them runs every temperature of each row and its mismatch samples.
    """
    words = ["signoff", "sim", str(config), *call.benches,
             "--corner", call.point.corner,
             "--at", f"temp={call.point.temp:g}",
             "--at", f"vdd={call.point.vdd:g}",
             "--samples", "0", "-j", "1", "--out", str(call.folder)]
    for name, value in call.at:
        words += ["--at", f"{name}={value}"]
    if call.schematic:
        words.append("--schematic")
    for name, value in call.variables:
        words += ["-D", f"{name}={value}"]
    return words


def run_signoff(call, config=CONFIG):
    """Run one signoff sim call; StudyError where it broke or did not close."""
    folder = pathlib.Path(call.folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(command(call, config), capture_output=True, text=True, timeout=CALL_TIMEOUT_S,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise StudyError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{folder}: signoff sim gave no result within {CALL_TIMEOUT_S} s") from None
    (folder.parent / f"{folder.name}.out").write_text(done.stdout + done.stderr)
    closed = done.stdout.strip().splitlines()[-1:] and done.stdout.strip().splitlines()[-1].startswith(CLOSING)
    if not closed or done.returncode not in (0, 1) or (done.returncode == 1 and not MISSED_ROW.search(done.stdout)):
        raise StudyError(f"{folder}: signoff sim exited {done.returncode}: {(done.stdout + done.stderr).strip()[-500:]}")


def run_call(call, config=CONFIG):
    """{row: value} at the call's point, after every bench's log was read."""
    run_signoff(call, config)
    return values.read_values(pathlib.Path(call.folder) / "spec" / "values.csv", [call.point], call.netlist,
                              ranges=RANGE_ROWS)[call.point]


def run_calls(calls, config=CONFIG, processes=None):
    """The results of the calls in their order, run side by side."""
    if processes is None:
        processes = runs.default_processes()
    with concurrent.futures.ThreadPoolExecutor(processes) as pool:
        return list(pool.map(lambda call: run_call(call, config), calls))


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Reading:
    """One design at one point: OUT figures and ring figures, each None where the bench printed none."""
    out: dict | None
    ring: dict | None


def out_figures(design, rows, folder, point):
    """The tran bench's figures of a design at a point, or None where it printed none.

    Where the design has edges and start rows, they join the figures; edges
    is None where the bench said that the ring gave no whole period.
    """
    out = {name: rows[design.rows[name]] for name in FIGURES if design.rows[name] in rows}
    if out and len(out) != len(FIGURES):
        lost = [name for name in FIGURES if name not in out]
        raise StudyError(f"{design.cell} at {point.where}: {design.tran} gave {sorted(out)} without {lost}")
    if not values.check_run(folder, design.tran, "tran", point, out):
        for name in EXTRA_FIGURES:
            row = getattr(design, name)
            if row and row in rows:
                raise StudyError(f"{design.cell} at {point.where}: {row} without the bench's other figures")
        return None
    if design.start:
        if design.start not in rows:
            raise StudyError(f"{design.cell} at {point.where}: {design.tran} gave no {design.start}")
        out["start"] = rows[design.start]
    if design.edges:
        out["edges"] = rows.get(design.edges)
        values.check_edges(folder, design.tran, point, out["edges"] is not None)
    return out


def reading(design, rows, folder, point):
    """The design's figures at a point, with each bench's log read to tell no figure from a broken run."""
    out = out_figures(design, rows, folder, point)
    ring = {name: rows[design.ring_rows[name]] for name in RING_FIGURES if design.ring_rows[name] in rows}
    if ring and len(ring) != len(RING_FIGURES):
        lost = [name for name in RING_FIGURES if name not in ring]
        raise StudyError(f"{design.cell} at {point.where}: {design.ring} gave {sorted(ring)} without {lost}")
    values.check_run(folder, design.ring, "ring", point, ring)
    return Reading(out, ring or None)


def supply_sweep(root, designs=ALL, supplies=SUPPLIES, config=CONFIG, processes=None):
    """{(cell, vdd): Reading} of every design over supply, one signoff sim call a supply."""
    benches = tuple(bench for design in designs for bench in design.benches)
    calls = [Call(benches, Point(vdd), pathlib.Path(root) / f"vdd_{vdd:g}") for vdd in supplies]
    results = run_calls(calls, config, processes)
    found = {}
    for call, rows in zip(calls, results):
        for design in designs:
            found[design.cell, call.point.vdd] = reading(design, rows, call.folder, call.point)
    return found, calls


def corner_sweep(root, designs=BUFFERS, points=CORNER_POINTS, config=CONFIG, processes=None):
    """{(cell, Point): OUT figures or None} of the designs' tran benches at the corner points, a call each."""
    benches = tuple(design.tran for design in designs)
    calls = [Call(benches, point, pathlib.Path(root) / f"{point.corner}_{point.temp:g}c_{point.vdd:g}v")
             for point in points]
    results = run_calls(calls, config, processes)
    return {(design.cell, call.point): out_figures(design, rows, call.folder, call.point)
            for call, rows in zip(calls, results) for design in designs}
