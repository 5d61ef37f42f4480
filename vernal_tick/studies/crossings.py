# ==============================================================================
# crossings.py  capacitor and resistor corners beside transistor corners
# ==============================================================================

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import sys
import time

from vernal_tick.sizing import runs
from vernal_tick.sizing.grid import rst_table
from vernal_tick.studies import document, duty, sweep, values
from vernal_tick.studies.figures import NO_FULL_SWING, NO_OSCILLATION
from vernal_tick.studies.sweep import Call
from vernal_tick.studies.values import Point, StudyError

CONFIG   = pathlib.Path("signoff/crossings.toml")
LIMITS   = pathlib.Path("signoff/wake_osc.limits.toml")
PROJECT  = pathlib.Path("signoff/wake_osc.toml")
RAMP_ROW = "startup_slow_ramp_fs"
TILE     = pathlib.Path("netlist/mim_tile.spice")
DESIGNS  = (sweep.OSC_A, sweep.OSC_B, sweep.NOHEADER, sweep.SCHMITT, sweep.LATCH)
TYPICAL  = duty.TYPICAL
RAMP_S   = "1"
TIMING_FILE = "seconds.txt"
# the MIM tile read by the keys bench must equal the kit's formula this closely
TILE_AGREEMENT = 0.005
SWING_LEAST_V  = duty.MARGIN_LEAST_V

TRAN_FIGURES = ("freq_hz", "power_nw", "vol_pct", "voh_pct", "duty_pct", "start_periods")
RING_FIGURES = ("ring_freq_hz", "ring_power_nw", "ring_low_v", "ring_high_v")
KEY_FIGURES  = ("mim_ff", "starved_pa", "pull_up_na")
TRIP_FIGURE  = "buffer_trip_v"
EDGES        = "edges_per_period"

# figure of each binding row of the tran bench
ROW_FIGURES = {"freq_tt": "freq_hz", "freq_range": "freq_hz", "power_tt": "power_nw",
               "power_ff_hot": "power_nw", "vol": "vol_pct", "voh": "voh_pct",
               "startup": "start_periods", EDGES: EDGES}
ROW_UNITS   = {"freq_hz": "Hz", "power_nw": "nW", "vol_pct": "%", "voh_pct": "%",
               "start_periods": "periods", EDGES: "rises"}

# kit parameters of the MIM capacitor, one file for each cap key
CAP_FILES = {"typical": "parameters_cap_nom.spice", "high": "parameters_cap_high.spice",
             "low": "parameters_cap_low.spice"}
CAP_PARAM = r"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}"


# ==============================================================================
# crossings
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class Crossing:
    point: Point
    process: str
    cap: str
    why: str

    @property
    def typical(self):
        """The same transistor corner, supply and temperature with the kit's typical passives."""
        return Point(self.point.vdd, self.point.temp, self.process)


# corner of crossings.toml, temperature, supply, and what the crossing stands for
PLAN = (
    ("fs_cap_high", 0, 1.0, "slowest frequency"),
    ("ss_cap_high", 0, 1.0, "slowest frequency"),
    ("sf_cap_low", 60, 1.8, "fastest frequency, hot power"),
    ("ff_cap_low", 60, 1.8, "fastest frequency, hot power"),
    ("fs_cap_high", 0, 1.8, "least settled VOH"),
    ("fs_cap_low", 0, 1.8, "least settled VOH"),
    ("ff_cap_low", 60, 1.0, "fast and hot at low supply"),
    ("sf_cap_low", 60, 1.0, "fast and hot at low supply"),
    ("tt_cap_high", 27, 1.2, "typical point"),
    ("tt_cap_low", 27, 1.2, "typical point"),
)


def crossings(config=CONFIG, plan=PLAN):
    """The plan's crossings, each with the transistor corner and cap key that the configuration gives it.

    A corner missing from the configuration, one whose res and cap keys
    differ, or one of typical passives is an error.
    """
    corners = values.config_entries(config, "corner")
    found = []
    for name, temp, vdd, why in plan:
        corner = corners.get(name)
        if corner is None:
            raise StudyError(f"{config} has no corner {name}")
        res, cap = corner.get("res"), corner.get("cap")
        if cap not in ("high", "low") or res != cap:
            raise StudyError(f"{config}: corner {name} has res {res} and cap {cap}, expected both high or both low")
        found.append(Crossing(Point(vdd, temp, name), corner["process"], cap, why))
    return found


# ==============================================================================
# logs
# ==============================================================================

def bench_log(folder, bench, point):
    """The run log of a bench in a call of one pinned point."""
    runs_folder = pathlib.Path(folder) / "spec" / bench
    found = [run for run in (sorted(runs_folder.iterdir()) if runs_folder.is_dir() else [])
             if run.name.startswith(f"{point.corner}_")]
    if len(found) != 1:
        raise StudyError(f"{runs_folder}: {len(found)} run folders of corner {point.corner}, expected one")
    log = found[0] / "run.log"
    if not log.is_file():
        raise StudyError(f"no {log}: the {bench} bench did not finish at {point.where}")
    return log


def log_figures(log):
    """{name: [values]} of the 'name = number' lines of a run log, in order; a value that is no number fails."""
    found = {}
    for number, line in enumerate(pathlib.Path(log).read_text(errors="replace").splitlines(), start=1):
        match = values.FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise StudyError(f"{log}:{number}: {match[1]} = {match[2]!r} is no number") from None
        if not math.isfinite(value):
            raise StudyError(f"{log}:{number}: {match[1]} = {match[2]} is no figure")
        found.setdefault(match[1], []).append(value)
    return found


def single(found, names, log):
    """{name: value} of figures printed once each; a missing or repeated figure fails."""
    picked = {}
    for name in names:
        if len(found.get(name, [])) != 1:
            raise StudyError(f"{log}: {name} printed {len(found.get(name, []))} times, expected once")
        picked[name] = found[name][0]
    return picked


def bench_figures(folder, bench, point, kind):
    """(log, {name: [values]}, log text) of a tran or ring bench, or None where it said it printed none."""
    log = bench_log(folder, bench, point)
    found = log_figures(log)
    text = log.read_text(errors="replace")
    said_none = values.NO_FIGURES[kind] in text
    if not found:
        if not said_none:
            raise StudyError(f"{log}: neither figures nor the bench's no-figures line; the run is undecided")
        return None
    if said_none:
        raise StudyError(f"{log}: figures and the no-figures line both printed")
    return log, found, text


def tran_figures(folder, bench, point):
    """OUT figures of a tran bench, with edges as (least, greatest) or None; None where it printed none."""
    printed = bench_figures(folder, bench, point, "tran")
    if printed is None:
        return None
    log, found, text = printed
    out = single(found, TRAN_FIGURES, log)
    edges = found.get(EDGES, [])
    if edges:
        if len(edges) != 2:
            raise StudyError(f"{log}: {EDGES} printed {len(edges)} times, expected least and greatest")
        if values.NO_EDGES in text:
            raise StudyError(f"{log}: {EDGES} and the line saying it was not printed both found")
        out[EDGES] = (min(edges), max(edges))
    else:
        if values.NO_EDGES not in text:
            raise StudyError(f"{log}: OUT figures without {EDGES} or the bench's line saying why")
        out[EDGES] = None
    return out


def ring_figures(folder, bench, point):
    """Ring figures of a ring bench, None where it said the node did not oscillate."""
    printed = bench_figures(folder, bench, point, "ring")
    return None if printed is None else single(printed[1], RING_FIGURES, printed[0])


def plain_figures(folder, bench, point, names):
    log = bench_log(folder, bench, point)
    return single(log_figures(log), names, log)


# ==============================================================================
# runs
# ==============================================================================

@dataclasses.dataclass
class Results:
    blocks: dict       # (cell, Point) -> {"tran": dict | None, "ring": dict | None}
    trips: dict        # Point -> buffer trip in V
    keys: dict         # Point -> keys bench figures
    ramp: tuple        # (Point, tran figures or None) of the 1 s ramp
    seconds: float
    calls: int


def run_all(calls, config, processes):
    with concurrent.futures.ThreadPoolExecutor(processes) as pool:
        list(pool.map(lambda call: sweep.run_signoff(call, config), calls))


def block_points(found):
    """Every point of a design: the crossings, then each crossing's point with typical passives."""
    points = []
    for crossing in found:
        for point in (crossing.point, crossing.typical):
            if point not in points:
                points.append(point)
    return points


def plan_calls(root, found, designs=DESIGNS):
    """Calls of every design's tran and ring benches at the crossings and their typical twins, wake_osc also at the
    20 corner points, and of the buffer trip and the keys bench, each in a folder of its own."""
    root = pathlib.Path(root)
    points = block_points(found)
    osc_points = points + [point for point in duty.POINTS if point not in points]
    blocks = {(design.cell, point): Call(design.benches, point, root / design.cell / duty.label(point))
              for design in designs for point in (osc_points if design is sweep.OSC_A else points)}
    trips = {point: Call(("buffer_trip",), point, root / "buffer_trip" / duty.label(point)) for point in osc_points}
    keys = {point: Call(("keys",), point, root / "keys" / duty.label(point), schematic=True) for point in points}
    return blocks, trips, keys


def ramp_call(root, point):
    return Call(("slow_ramp",), point, pathlib.Path(root) / "slow_ramp" / duty.label(point), at=(("ramp", RAMP_S),))


def read_results(root, found, designs=DESIGNS, seconds=None):
    """Results of the calls of a finished run, read from their folders."""
    root = pathlib.Path(root)
    block_calls, trip_calls, key_calls = plan_calls(root, found, designs)
    design_of = {design.cell: design for design in designs}
    blocks = {(cell, point): {"tran": tran_figures(call.folder, design_of[cell].tran, point),
                              "ring": ring_figures(call.folder, design_of[cell].ring, point)}
              for (cell, point), call in block_calls.items()}
    trips = {point: plain_figures(call.folder, "buffer_trip", point, (TRIP_FIGURE,))[TRIP_FIGURE]
             for point, call in trip_calls.items()}
    keys = {point: plain_figures(call.folder, "keys", point, KEY_FIGURES) for point, call in key_calls.items()}
    slowest = slowest_crossing(found, blocks)
    ramp = (slowest, tran_figures(ramp_call(root, slowest).folder, "slow_ramp", slowest))
    if seconds is None:
        timing = root / TIMING_FILE
        if not timing.is_file():
            raise StudyError(f"no {timing}: the run did not finish")
        seconds = float(timing.read_text())
    calls = len(block_calls) + len(trip_calls) + len(key_calls) + 1
    return Results(blocks, trips, keys, ramp, seconds, calls)


def run(root, config=CONFIG, processes=None, plan=PLAN, designs=DESIGNS):
    """Every call of plan_calls side by side, then the 1 s ramp at the slowest crossing."""
    root = pathlib.Path(root)
    found = crossings(config, plan)
    processes = processes or runs.default_processes()
    started = time.monotonic()
    (root / TIMING_FILE).unlink(missing_ok=True)
    block_calls, trip_calls, key_calls = plan_calls(root, found, designs)
    run_all(list(block_calls.values()) + list(trip_calls.values()) + list(key_calls.values()), config, processes)
    osc = sweep.OSC_A
    blocks = {(cell, point): {"tran": tran_figures(call.folder, osc.tran, point)}
              for (cell, point), call in block_calls.items() if cell == osc.cell}
    run_all([ramp_call(root, slowest_crossing(found, blocks))], config, 1)
    seconds = time.monotonic() - started
    (root / TIMING_FILE).write_text(f"{seconds:.1f}\n")
    return found, read_results(root, found, designs, seconds)


def slowest_crossing(found, blocks, cell=sweep.OSC_A.cell):
    """The crossing at which wake_osc runs slowest; one without a frequency fails."""
    frequencies = []
    for crossing in found:
        out = blocks[cell, crossing.point]["tran"]
        if out is None:
            raise StudyError(f"{cell} gave no frequency at {crossing.point.where}")
        frequencies.append((out["freq_hz"], crossing.point))
    return min(frequencies, key=lambda item: item[0])[1]


# ==============================================================================
# judging
# ==============================================================================

def rows_at(process, temp, vdd):
    """Binding rows of the tran bench that hold at a transistor corner, temperature and supply."""
    rows = []
    if any(point.temp == temp and point.vdd == vdd for point in sweep.CORNER_POINTS):
        rows += list(duty.POINT_ROWS)
    for row, point in duty.SINGLE_ROWS.items():
        if (point.corner, point.temp, point.vdd) == (process, temp, vdd):
            rows.append(row)
    if (TYPICAL.corner, TYPICAL.temp, TYPICAL.vdd) == (process, temp, vdd):
        rows.append(EDGES)
    return rows


def ramp_limit(path=PROJECT, row=RAMP_ROW):
    """Greatest start-up of the slow-ramp row at the slowest point, in periods."""
    entry = values.config_entries(path, "spec").get(row)
    if entry is None:
        raise StudyError(f"{path} has no row {row}")
    if entry.get("figure") != "slow_ramp.start_periods" or "max" not in entry:
        raise StudyError(f"{path}: row {row} is no greatest start-up of the slow_ramp bench")
    return float(entry["max"])


def margin(value, bounds):
    """Distance of a value inside its bounds, negative outside; a (least, greatest) pair gives its worse end."""
    least, greatest = bounds
    found = []
    for item in (value if isinstance(value, tuple) else (value,)):
        if least is not None:
            found.append(item - least)
        if greatest is not None:
            found.append(greatest - item)
    if not found:
        raise StudyError(f"bounds {bounds} hold no limit")
    return min(found)


def judge(out, process, point, limits):
    """{row: (value, margin)} of the binding rows at a point; a design with no figure there has (None, None)."""
    judged = {}
    for row in rows_at(process, point.temp, point.vdd):
        value = None if out is None else out.get(ROW_FIGURES[row])
        judged[row] = (value, None if value is None else margin(value, limits[row]))
    return judged


def misses(judged):
    return sorted(row for row, (value, found) in judged.items() if value is None or found < 0)


def worst(entries):
    """(margin, value, point) with the least margin; a row with no figure counts as worst of all."""
    if not entries:
        raise StudyError("no point holds this row")
    return min(entries, key=lambda entry: -math.inf if entry[0] is None else entry[0])


def process_of(point, found):
    for crossing in found:
        if crossing.point == point:
            return crossing.process
    return point.corner


def row_margins(found, results, limits, cell=sweep.OSC_A.cell):
    """{row: (worst at the crossings, worst at the 20 corner points and the typical point)}."""
    table = {}
    for group, points in (("crossings", [crossing.point for crossing in found]), ("corners", list(duty.POINTS))):
        for point in points:
            process = process_of(point, found)
            for row, (value, found_margin) in judge(results.blocks[cell, point]["tran"], process, point,
                                                    limits).items():
                table.setdefault(row, {}).setdefault(group, []).append((found_margin, value, point))
    return {row: (worst(groups.get("crossings", [])) if groups.get("crossings") else None,
                  worst(groups["corners"])) for row, groups in table.items()}


def swing_margin(ring, trip):
    """Least distance in V of the buffer input's levels from the buffer trip."""
    if ring is None:
        return None
    return min(trip - ring["ring_low_v"], ring["ring_high_v"] - trip)


# ==============================================================================
# kit keys
# ==============================================================================

def cap_parameter(text, name, source):
    match = re.search(CAP_PARAM.format(name=re.escape(name)), text, re.MULTILINE)
    if not match:
        raise StudyError(f"{source}: no parameter {name} of the form {{nominal+corner_factor*shift}}")
    return float(match[1]) + float(match[2])


def tile_side_um(path=TILE):
    """Side of the square MIM tile in um, from its schematic netlist."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"no {path}")
    match = re.search(r"sky130_fd_pr__cap_mim_m3_1\s+W=(\S+)\s+L=(\S+)", path.read_text())
    if not match or float(match[1]) != float(match[2]):
        raise StudyError(f"{path}: no square cap_mim_m3_1")
    return float(match[1])


def hand_tile_ff(cap, side_um, folder=None):
    """The tile's capacitance from the kit's own parameters: area density times the side grown by the edge term."""
    folder = pathlib.Path(folder or pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" /
                          "combined" / "continuous")
    path = folder / CAP_FILES[cap]
    if not path.is_file():
        raise StudyError(f"no {path}")
    text = path.read_text()
    density = cap_parameter(text, "sw_cap_mim_ca", path)
    edge_um = cap_parameter(text, "sw_cap_mim_dw", path) * 1e6
    return density * (side_um + edge_um) ** 2 * 1e15, density * 1e15, edge_um


def check_tile(keys, found, side_um, folder=None):
    """(point, cap, read fF, hand fF) of every point of the keys bench; outside 0.5 % fails."""
    lines = []
    caps = {crossing.point: crossing.cap for crossing in found}
    for point, figures in keys.items():
        cap = caps.get(point, "typical")
        hand, _, _ = hand_tile_ff(cap, side_um, folder)
        if abs(figures["mim_ff"] - hand) > TILE_AGREEMENT * hand:
            raise StudyError(f"MIM tile at {point.where}: {figures['mim_ff']:.5g} fF read against "
                             f"{hand:.5g} fF from the kit's parameters, outside {TILE_AGREEMENT * 100:g} %")
        lines.append((point, cap, figures["mim_ff"], hand))
    return lines


def check_devices(keys, found):
    """Each crossing's stage currents equal those at its typical twin; a difference fails."""
    for crossing in found:
        moved = [name for name in ("starved_pa", "pull_up_na")
                 if keys[crossing.point][name] != keys[crossing.typical][name]]
        if moved:
            raise StudyError(f"{', '.join(moved)} at {crossing.point.where} differ from {crossing.typical.where}")


# ==============================================================================
# document
# ==============================================================================

def volts(vdd):
    return f"{vdd:.1f} V"


def where(point, found):
    for crossing in found:
        if crossing.point == point:
            return f"{crossing.process}, cap {crossing.cap}, {point.temp:g} C, {volts(point.vdd)}"
    return f"{point.corner}, {point.temp:g} C, {volts(point.vdd)}"


def status(reading):
    """The studies' words for a run without OUT figures."""
    return NO_FULL_SWING if reading["ring"] is not None else NO_OSCILLATION


def out_cells(reading):
    out = reading["tran"]
    if out is None:
        return [status(reading), "", "", "", "", "", ""]
    edges = out[EDGES]
    rises = "none" if edges is None else (f"{edges[0]:g}" if edges[0] == edges[1] else f"{edges[0]:g} to {edges[1]:g}")
    return [document.number(out["freq_hz"]), document.number(out["power_nw"]), document.percent(out["vol_pct"]),
            f"{out['voh_pct']:.2f}", f"{out['duty_pct']:.1f}", f"{out['start_periods']:.3f}", rises]


def ring_cells(ring):
    if ring is None:
        return ["", ""]
    return [document.level(ring["ring_low_v"]), document.level(ring["ring_high_v"])]


def table_points(found):
    """(point, transistor corner, passives) of every row of a block's table: each typical twin after its crossings."""
    rows = []
    for twin in dict.fromkeys(crossing.typical for crossing in found):
        rows += [(crossing.point, crossing.process, crossing.cap) for crossing in found if crossing.typical == twin]
        rows.append((twin, twin.corner, "typical"))
    return rows


def block_table(design, found, results, limits, trips=False):
    lines = []
    for point, process, cap in table_points(found):
        reading = results.blocks[design.cell, point]
        cells = [f"{process}, {point.temp:g} C, {volts(point.vdd)}", cap] + out_cells(reading)
        cells += ring_cells(reading["ring"])
        if trips:
            swing = swing_margin(reading["ring"], results.trips[point])
            cells += [f"{results.trips[point]:.3f}", "" if swing is None else f"{swing * 1000:.0f}"]
        missed = misses(judge(reading["tran"], process, point, limits))
        cells.append(", ".join(missed) if missed else "none")
        lines.append(cells)
    header = ["point", "passives", "Hz", "nW", "VOL %", "VOH %", "duty %", "start", "rises", "low V", "high V"]
    if trips:
        header += ["trip V", "swing mV"]
    return rst_table("", header + ["rows missed"], lines)[2:]


def least_swing(points, results, cell=sweep.OSC_A.cell):
    """(margin in V, point) of the least swing margin of wake_osc over the points; a point without levels fails."""
    found = []
    for point in points:
        swing = swing_margin(results.blocks[cell, point]["ring"], results.trips[point])
        if swing is None:
            raise StudyError(f"{cell} gave no ring levels at {point.where}")
        found.append((swing, point))
    return min(found, key=lambda item: item[0])


def limit_text(bounds, unit):
    least, greatest = bounds
    if least is not None and greatest is not None:
        return f"{least:g} to {greatest:g} {unit}" if least != greatest else f"exactly {least:g} {unit}"
    return f"at least {least:g} {unit}" if least is not None else f"at most {greatest:g} {unit}"


def entry_cells(entry, unit, found):
    if entry is None:
        return ["not at a crossing", "", ""]
    found_margin, value, point = entry
    if value is None:
        return [where(point, found), "no figure", ""]
    if isinstance(value, tuple):
        shown = f"{value[0]:g}" if value[0] == value[1] else f"{value[0]:g} to {value[1]:g}"
        return [where(point, found), f"{shown} {unit}", "met" if found_margin == 0 else "missed"]
    return [where(point, found), f"{document.number(value)} {unit}", f"{document.number(found_margin)} {unit}"]


def margin_table(found, results, limits):
    lines = []
    for row, (crossing_entry, corner_entry) in row_margins(found, results, limits).items():
        unit = ROW_UNITS[ROW_FIGURES[row]]
        lines.append([row, limit_text(limits[row], unit)] + entry_cells(crossing_entry, unit, found)
                     + entry_cells(corner_entry, unit, found))
    header = ["row", "limit", "worst crossing", "value", "margin", "worst corner point", "value", "margin"]
    return rst_table("", header, lines)[2:]


def key_table(found, results, side_um, folder=None):
    lines = []
    for point, cap, read, hand in check_tile(results.keys, found, side_um, folder):
        figures = results.keys[point]
        lines.append([f"{process_of(point, found)}, {point.temp:g} C, {volts(point.vdd)}", cap,
                      f"{read:.2f}", f"{hand:.2f}", f"{figures['starved_pa']:.4g}", f"{figures['pull_up_na']:.4g}"])
    header = ["point", "passives", "tile fF", "kit formula fF", "starved pA", "pull-up nA"]
    return rst_table("", header, lines)[2:]


def paragraph(text):
    return [document.fill(text), ""]


def write(path, found, results, limits, source, side_um, folder=None):
    """The crossings document; every table names the run."""
    densities = {cap: hand_tile_ff(cap, side_um, folder) for cap in CAP_FILES}
    slowest, ramp = results.ramp
    lines = [".. written by python3 -m vernal_tick.studies.crossings (make crossings); do not edit", ""]

    lines += paragraph(
        f"The kit's keys set the MIM capacitor's area density to "
        f"{densities['low'][1]:.3g}, {densities['typical'][1]:.3g} and {densities['high'][1]:.3g} fF/um2 "
        f"(cap low, typical and high) and grow each side of the plate by "
        f"{densities['low'][2]:.3g}, {densities['typical'][2]:.3g} and {densities['high'][2]:.3g} um. "
        f"The keys bench read the {side_um:g} um tile and one Osc A stage with its output held at VDD/2 "
        f"({source}), as the table below gives. Each tile lies within {TILE_AGREEMENT * 100:g} % of the "
        f"kit's formula, and the stage's currents at every crossing equal those at its typical twin.")
    lines += key_table(found, results, side_um, folder)

    lines += paragraph(
        f"The table below gives ``wake_osc`` at each crossing and at the same transistor corner with typical "
        f"passives ({source}, one signoff sim call a block and point). Low and high are the buffer input's "
        f"levels from the ring bench, trip is the long buffer's input at which OUT crosses VDD/2, and swing is "
        f"the lesser distance of the two levels from the trip.")
    lines += block_table(sweep.OSC_A, found, results, limits, trips=True)

    crossing_swing, crossing_point = least_swing([crossing.point for crossing in found], results)
    corner_swing, corner_point = least_swing(list(duty.POINTS), results)
    lines += paragraph(
        f"The least swing margin is {crossing_swing * 1000:.0f} mV at the crossings "
        f"({where(crossing_point, found)}) and {corner_swing * 1000:.0f} mV at the 20 corner points and the "
        f"typical point with typical passives ({where(corner_point, found)}), against the "
        f"{SWING_LEAST_V * 1000:.0f} mV that the sizing model's swing rule asks for at every point.")

    lines += paragraph(
        f"Each binding row's least margin at the crossings is set beside its least margin at the 20 corner "
        f"points and the typical point with typical passives ({source}) in the table below.")
    lines += margin_table(found, results, limits)

    ramp_text = ("gave no figure, which misses the slow-ramp rows" if ramp is None else
                 f"started {ramp['start_periods']:.3f} periods after the ramp (at most {ramp_limit():g} in "
                 f"{RAMP_ROW}), at {document.number(ramp['freq_hz'])} Hz and {document.number(ramp['power_nw'])} nW")
    lines += paragraph(
        f"At the slowest crossing ({where(slowest, found)}), ``wake_osc`` {ramp_text} from a supply ramp "
        f"of {RAMP_S} s ({source}).")

    for design in DESIGNS[1:]:
        lines += paragraph(f"The table below gives ``{design.cell}`` ({design.title}) at the same points "
                           f"({source}), judged against the binding rows of ``wake_osc``.")
        lines += block_table(design, found, results, limits)

    lines += paragraph(f"The {results.calls} signoff sim calls took {results.seconds / 60:.1f} minutes ({source}).")
    pathlib.Path(path).write_text("\n".join(lines).rstrip() + "\n")


# ==============================================================================
# command
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vernal_tick.studies.crossings")
    parser.add_argument("--out", default="build/crossings", type=pathlib.Path)
    parser.add_argument("--config", default=CONFIG, type=pathlib.Path)
    parser.add_argument("--doc", type=pathlib.Path)
    parser.add_argument("--source", default="this run", help="the run named in the document")
    parser.add_argument("--processes", type=int, default=None)
    parser.add_argument("--reread", action="store_true", help="read the folders of a finished run, running nothing")
    args = parser.parse_args(argv)
    try:
        limits = duty.limits(LIMITS)
        side_um = tile_side_um()
        if args.reread:
            found = crossings(args.config)
            results = read_results(args.out, found)
        else:
            found, results = run(args.out, args.config, args.processes)
        check_devices(results.keys, found)
        check_tile(results.keys, found, side_um)
        for (cell, point), reading in results.blocks.items():
            missed = misses(judge(reading["tran"], process_of(point, found), point, limits))
            print(f"{cell:18s} {where(point, found):32s} {reading['tran']} missed {missed or 'none'}")
        print(f"slow ramp at {results.ramp[0].where}: {results.ramp[1]}")
        if args.doc:
            write(args.doc, found, results, limits, args.source, side_um)
            print(f"wrote {args.doc}")
    except StudyError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"{results.calls} calls in {results.seconds / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
