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

# signoff sim exits 1 where a binding row of wake_osc is missed off its own
# conditions (power_tt at 1.8 V), which is no failure of the call
MISSED_ROW = re.compile(r"^row \w+, missed(?: on the schematic)?: ", re.MULTILINE)
CLOSING    = "Not a sign-off."

FIGURES      = ("freq", "power", "vol", "voh")
RING_FIGURES = ("freq", "power", "low", "high")


@dataclasses.dataclass(frozen=True)
class Design:
    """A block of the studies, its two benches and the rows that carry their figures."""
    cell: str
    title: str
    tran: str
    ring: str
    rows: dict
    ring_rows: dict

    @property
    def benches(self):
        return (self.tran, self.ring)


OSC_A = Design("wake_osc", "Osc A", "tran", "ring",
               dict(freq="freq_tt", power="power_tt", vol="vol", voh="voh"),
               {figure: f"osc_a_ring_{figure}" for figure in RING_FIGURES})
OSC_B = Design("wake_osc_b", "Osc B", "tran_b", "ring_b",
               {figure: f"osc_b_{figure}" for figure in FIGURES},
               {figure: f"osc_b_ring_{figure}" for figure in RING_FIGURES})
NOHEADER = Design("wake_osc_noheader", "Osc A without header", "tran_noheader", "ring_noheader",
                  {figure: f"noheader_{figure}" for figure in FIGURES},
                  {figure: f"noheader_ring_{figure}" for figure in RING_FIGURES})
DESIGNS = (OSC_A, OSC_B, NOHEADER)

BENCH_FIGURES = {"freq": "freq_hz", "power": "power_nw", "vol": "vol_pct", "voh": "voh_pct"}
RING_BENCH_FIGURES = {"freq": "ring_freq_hz", "power": "ring_power_nw", "low": "ring_low_v", "high": "ring_high_v"}


def check_designs(config=CONFIG, designs=DESIGNS):
    """Every row that a design reads exists in the configuration with the figure of its bench."""
    rows = values.config_rows(config)
    for design in designs:
        wanted = {design.rows[name]: f"{design.tran}.{BENCH_FIGURES[name]}" for name in FIGURES}
        wanted.update({design.ring_rows[name]: f"{design.ring}.{RING_BENCH_FIGURES[name]}" for name in RING_FIGURES})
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
    if call.schematic:
        words.append("--schematic")
    for name, value in call.variables:
        words += ["-D", f"{name}={value}"]
    return words


def run_call(call, config=CONFIG):
    """{row: value} at the call's point, after every bench's log was read."""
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
    return values.read_values(folder / "spec" / "values.csv", [call.point], call.netlist)[call.point]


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


def reading(design, rows, folder, point):
    """The design's figures at a point, with each bench's log read to tell no figure from a broken run."""
    out = {name: rows[design.rows[name]] for name in FIGURES if design.rows[name] in rows}
    ring = {name: rows[design.ring_rows[name]] for name in RING_FIGURES if design.ring_rows[name] in rows}
    for figures, names, bench, kind in ((out, FIGURES, design.tran, "tran"),
                                        (ring, RING_FIGURES, design.ring, "ring")):
        if figures and len(figures) != len(names):
            lost = [name for name in names if name not in figures]
            raise StudyError(f"{design.cell} at {point.where}: {bench} gave {sorted(figures)} without {lost}")
        values.check_run(folder, bench, kind, point, figures)
    return Reading(out or None, ring or None)


def supply_sweep(root, designs=DESIGNS, supplies=SUPPLIES, config=CONFIG, processes=None):
    """{(cell, vdd): Reading} of every design over supply, one signoff sim call a supply."""
    benches = tuple(bench for design in designs for bench in design.benches)
    calls = [Call(benches, Point(vdd), pathlib.Path(root) / f"vdd_{vdd:g}") for vdd in supplies]
    results = run_calls(calls, config, processes)
    found = {}
    for call, rows in zip(calls, results):
        for design in designs:
            found[design.cell, call.point.vdd] = reading(design, rows, call.folder, call.point)
    return found, calls
