# ==============================================================================
# duty.py  duty attempts of wake_osc on the schematic
# ==============================================================================

import argparse
import dataclasses
import pathlib
import re
import sys
import tomllib

import numpy as np

from vernal_tick import devices
from vernal_tick.sizing import runs
from vernal_tick.studies import cell, sweep, values
from vernal_tick.studies.sweep import Call
from vernal_tick.studies.values import Point, StudyError

SOURCE    = pathlib.Path("netlist")
LIMITS    = pathlib.Path("signoff/wake_osc.limits.toml")
BENCHES   = ("tran", "ring")
TYPICAL   = Point(1.2, 27, "tt")
HOT       = Point(1.8, 60, "ff")
FS_COLD   = Point(1.8, 0, "fs")
POINTS    = sweep.CORNER_POINTS + (TYPICAL,)
WIDTH     = 0.42
STAGES    = 5

# window of the stretch row and the hazard table's least swing margin
DUTY_LOW, DUTY_HIGH = 40.0, 60.0
MARGIN_LEAST_V      = 0.150

# rows of the tran bench judged at every point, and those judged at one
POINT_ROWS  = ("freq_range", "vol", "voh", "startup", "edges_per_period")
SINGLE_ROWS = {"freq_tt": TYPICAL, "power_tt": TYPICAL, "power_ff_hot": HOT}

HEADER  = "** written by vernal_tick.studies.duty from netlist/, attempt {name}"
SUBCKT  = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\s*$", re.MULTILINE | re.DOTALL | re.IGNORECASE)
JUNCTIONS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
             "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
             "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")


# ==============================================================================
# netlists
# ==============================================================================

def mos(name, drain, gate, source, body, model, length, width=WIDTH):
    """One kit MOSFET in the form xschem writes, after the model-range check of its size."""
    devices.validate(model, width, length)
    return (f"XM{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} "
            f"L={length:g} W={width:g} nf=1 {JUNCTIONS}")


def column(name, top, gate, bottom, body, model, length, count):
    """A series column of count equal devices from top to bottom."""
    nets = [top] + [f"{name.lower()}_mid{index}" for index in range(1, count)] + [bottom]
    return [mos(f"{name}{index + 1}", nets[index], gate, nets[index + 1], body, model, length)
            for index in range(count)]


def subcircuits(text):
    """{name: text} of every .subckt block of a netlist."""
    found = {}
    for match in SUBCKT.finditer(text):
        name = match[1].lower()
        if name in found and found[name] != match[0]:
            raise StudyError(f"subcircuit {name} defined twice with different bodies")
        found[name] = match[0]
    return found


def replace_subcircuit(text, block):
    """The netlist with every definition of block's subcircuit replaced by block."""
    name = SUBCKT.match(block)[1].lower()
    count = 0

    def swap(match):
        nonlocal count
        if match[1].lower() != name:
            return match[0]
        count += 1
        return block

    changed = SUBCKT.sub(swap, text)
    if count == 0:
        raise StudyError(f"no subcircuit {name} to replace")
    return changed


def long_buffer(pmos_length, nmos_length, nmos_count):
    """The buffer with its PMOS and NMOS column; dummies sit only at columns of 2 um or longer."""
    lines = [".subckt long_buffer IN OUT VDD VSS", "*.PININFO IN:I OUT:O VDD:B VSS:B"]
    if pmos_length >= 2:
        lines += [mos("PD1", "VDD", "VDD", "VDD", "VDD", "pfet_01v8", pmos_length)]
    lines += [mos("P1", "OUT", "IN", "VDD", "VDD", "pfet_01v8", pmos_length)]
    if pmos_length >= 2:
        lines += [mos("PD2", "VDD", "VDD", "VDD", "VDD", "pfet_01v8", pmos_length)]
    lines += [mos("ND1", "VSS", "VSS", "VSS", "VSS", "nfet_01v8", nmos_length)]
    lines += column("N", "OUT", "IN", "VSS", "VSS", "nfet_01v8", nmos_length, nmos_count)
    lines += [mos("ND2", "VSS", "VSS", "VSS", "VSS", "nfet_01v8", nmos_length), ".ends"]
    return "\n".join(lines)


def osc_a(loads, ports=False):
    """The ring with loads[k] MIM tiles on node k + 1; node 5 is OUT (the block's ring node).

    With ports, nodes 1 to 4 are ports too, for a block that reads them.
    """
    if len(loads) != STAGES or any(count < 0 for count in loads):
        raise StudyError(f"loads {loads}: one count of tiles for each of {STAGES} nodes")
    nodes = [f"n{index}" for index in range(1, STAGES)] + ["OUT"]
    name, pins = ("osc_a_taps", "n1 n2 n3 n4 OUT VDD VSS") if ports else ("osc_a", "OUT VDD VSS")
    lines = [f".subckt {name} {pins}", "*.PININFO " + " ".join(f"{pin}:B" for pin in pins.split())]
    for stage in range(STAGES):
        lines.append(f"x{stage + 1} {nodes[stage - 1]} {nodes[stage]} VDD VSS osc_a_stage")
    for node, count in zip(nodes, loads):
        for tile in range(count):
            lines.append(f"xc{node.lower()}_{tile + 1} {node} VSS mim_tile")
    lines.append(".ends")
    return "\n".join(lines)


def nand(name, inputs, output, pmos_length, nmos_length):
    """A NAND of equal parallel PMOS and a series NMOS column, the first input at OUT."""
    lines = [mos(f"{name}P{index + 1}", output, net, "VDD", "VDD", "pfet_01v8", pmos_length)
             for index, net in enumerate(inputs)]
    nets = [output] + [f"{name.lower()}_{index}" for index in range(1, len(inputs))] + ["VSS"]
    lines += [mos(f"{name}N{index + 1}", nets[index], net, nets[index + 1], "VSS", "nfet_01v8", nmos_length)
              for index, net in enumerate(inputs)]
    return lines


def rise_latch(sense_pmos, sense_nmos, latch_length):
    """OUT set by the rise of node 1 and reset by the rise of node 5 (ring).

    Each rise is gated by nodes that are high only while it is fresh. When
    node 1 rises, node 5 has only just fallen through the stage trip, so the
    reset gate also reads node 3, which is low by then. When node 2 rises,
    node 1 has only just fallen through it, so the set gate also reads node
    4. The set gate then lets go as node 1 falls, before the reset gate lets
    go as node 3 falls from VDD. The latch holds OUT low while the reset gate
    is on, whatever the set gate does.
    """
    lines = [".subckt rise_latch N1 N2 N3 N4 N5 OUT VDD VSS",
             "*.PININFO N1:I N2:I N3:I N4:I N5:I OUT:O VDD:B VSS:B"]
    lines += nand("S", ("N1", "N2", "N4"), "set_b", sense_pmos, sense_nmos)
    lines += nand("R", ("N5", "N3"), "reset_b", sense_pmos, sense_nmos)
    lines += nand("X", ("reset_b", "hold"), "out_b", latch_length, latch_length)
    lines += nand("Y", ("set_b", "out_b"), "hold", latch_length, latch_length)
    lines += [mos("OP", "OUT", "out_b", "VDD", "VDD", "pfet_01v8", latch_length),
              mos("ON", "OUT", "out_b", "VSS", "VSS", "nfet_01v8", latch_length), ".ends"]
    return "\n".join(lines)


@dataclasses.dataclass(frozen=True)
class Attempt:
    """A changed copy of the schematic netlists.

    buffer is (PMOS length, NMOS length, NMOS count) of long_buffer, or None
    for the committed cell; latch is (sense PMOS length, sense NMOS length,
    latch device length) of a rise latch in place of the buffer.
    """
    name: str
    title: str
    loads: tuple = (1, 1, 1, 1, 0)
    buffer: tuple | None = None
    latch: tuple | None = None

    def blocks(self):
        found = []
        if self.buffer:
            found.append(long_buffer(*self.buffer))
        if tuple(self.loads) != (1, 1, 1, 1, 0):
            found.append(osc_a(self.loads))
        return found


BASE   = Attempt("base", "committed schematic")
TRIP   = Attempt("trip", "buffer PMOS 0.42/0.15, NMOS column 3 x 0.42/17.5",
                 buffer=(0.15, 17.5, 3))
LOADS  = Attempt("loads", "tile of node 3 moved to node 2", loads=(1, 2, 0, 1, 0))
BOTH   = Attempt("loads_trip", "tile of node 3 moved to node 2, buffer of trip",
                 loads=(1, 2, 0, 1, 0), buffer=(0.15, 17.5, 3))
LATCH  = Attempt("latch", "latch set by the rise of node 1, reset by the rise of node 5",
                 latch=(17.5, 17.5, 1))
LATCH_LOADS = Attempt("latch_loads", "latch of latch, tile of node 3 moved to node 2",
                      loads=(1, 2, 0, 1, 0), latch=(17.5, 17.5, 1))
ATTEMPTS = (BASE, TRIP, LOADS, BOTH, LATCH, LATCH_LOADS)


def latch_block(text, attempt):
    """wake_osc with the ring's nodes brought out to a rise latch in place of the buffer."""
    lines = [".subckt wake_osc VDD VSS OUT", "*.PININFO VDD:B VSS:B OUT:O",
             "xring n1 n2 n3 n4 ring VDD VSS osc_a_taps",
             "xlatch n1 n2 n3 n4 ring OUT VDD VSS rise_latch", ".ends"]
    blocks = subcircuits(text)
    kept = [blocks[name] for name in ("osc_a_stage", "mim_tile") if name in blocks]
    if len(kept) != 2:
        raise StudyError("wake_osc.spice lacks osc_a_stage or mim_tile")
    return "\n\n".join(["\n".join(lines), osc_a(attempt.loads, ports=True), rise_latch(*attempt.latch)] + kept)


def write_netlists(attempt, target, source=SOURCE):
    """Changed copies of every netlist of source in target, each headed by this generator."""
    source, target = pathlib.Path(source), pathlib.Path(target)
    files = sorted(source.glob("*.spice"))
    if not any(path.name == "wake_osc.spice" for path in files):
        raise StudyError(f"{source} holds no wake_osc.spice")
    target.mkdir(parents=True, exist_ok=True)
    for path in files:
        text = path.read_text()
        for block in attempt.blocks():
            name = SUBCKT.match(block)[1].lower()
            if name in subcircuits(text):
                text = replace_subcircuit(text, block)
        if attempt.latch and path.name == "wake_osc.spice":
            text = latch_block(text, attempt)
        (target / path.name).write_text(HEADER.format(name=attempt.name) + "\n" + text.rstrip() + "\n")
    return target


# ==============================================================================
# runs
# ==============================================================================

def label(point):
    return f"{point.corner}_{point.temp:g}c_{point.vdd:g}v"


def calls(attempt, root, points=POINTS):
    """One signoff sim call of the tran and ring benches at each point, on the attempt's netlists."""
    root = pathlib.Path(root)
    netlists = root / "netlists" / attempt.name
    return [Call(BENCHES, point, root / "runs" / attempt.name / label(point), schematic=True,
                 variables=(("netlists", str(netlists)),)) for point in points]


def run_attempts(attempts, root, points=POINTS, processes=None):
    """{(attempt name, Point): {row: value}} of every attempt at every point."""
    root = pathlib.Path(root)
    every = []
    for attempt in attempts:
        write_netlists(attempt, root / "netlists" / attempt.name)
        every += [(attempt, call) for call in calls(attempt, root, points)]
    results = sweep.run_calls([call for _, call in every], processes=processes)
    return {(attempt.name, call.point): rows for (attempt, call), rows in zip(every, results)}


# ==============================================================================
# trip points
# ==============================================================================

TRIP_FILE = "trip.txt"
TRIP_STEP = 0.001

# the element that reads the ring node (ring) and the net that shows its trip;
# the reset gate is read with node 3 at VDD and the set gate off. The gating
# inputs are read with the other inputs of their gate at VDD (latch_n3,
# latch_n4), where the gate trips at its lowest input.
SENSE = {
    "stage":    ("xdut in out vdd 0 osc_a_stage", "v(out)"),
    "buffer":   ("xdut in out vdd 0 long_buffer", "v(out)"),
    "latch":    ("xdut 0 0 vdd 0 in out vdd 0 rise_latch", "v(xdut.reset_b)"),
    "latch_n3": ("xdut 0 0 in 0 vdd out vdd 0 rise_latch", "v(xdut.reset_b)"),
    "latch_n4": ("xdut vdd vdd 0 in 0 out vdd 0 rise_latch", "v(xdut.set_b)"),
}


def sense_of(attempt):
    return "latch" if attempt.latch else "buffer"


def trip_deck(netlist, sense, point, library):
    """DC sweep of the ring node's reader from 0 V to VDD, its output written to trip.txt."""
    instance, probe = SENSE[sense]
    return "\n".join([
        f"* {sense} trip at {point.where}",
        f".lib {library} {point.corner}",
        f".options {cell.SWEEP_OPTIONS}",
        f".temp {point.temp:g}",
        f".include {pathlib.Path(netlist).resolve()}",
        f"vdd vdd 0 {point.vdd:g}",
        "vin in 0 0",
        instance,
        ".control",
        "set num_threads=1",
        cell.SWEEP_RESTART,
        f"dc vin 0 {point.vdd:g} {TRIP_STEP:g}",
        f"wrdata {TRIP_FILE} {probe}",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def load_table(path, missing):
    """The rows of a numeric table that a bench wrote; a missing or unreadable file is an error."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"no {path}: {missing}")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise StudyError(f"{path}: {error}") from None


def read_trip(path, vdd):
    """Input at which the reader's output first falls through VDD/2 on the up sweep."""
    data = load_table(path, "the trip sweep left no output")
    if data.shape[1] < 2 or len(data) < 3 or not np.all(np.isfinite(data[:, :2])):
        raise StudyError(f"{path}: no sweep of two columns")
    swept, out = data[:, 0], data[:, 1]
    if abs(swept[0]) > TRIP_STEP / 4 or abs(swept[-1] - vdd) > TRIP_STEP / 4:
        raise StudyError(f"{path}: sweep runs from {swept[0]:g} V to {swept[-1]:g} V, expected 0 V to {vdd:g} V")
    half = vdd / 2
    below = np.nonzero(out <= half)[0]
    if out[0] <= half or len(below) == 0:
        raise StudyError(f"{path}: output does not fall through {half:g} V")
    index = int(below[0])
    return float(np.interp(half, [out[index], out[index - 1]], [swept[index], swept[index - 1]]))


def run_trips(attempts, root, points, processes=None):
    """{(attempt name, Point): trip in V} of each attempt's ring-node reader."""
    root = pathlib.Path(root)
    library = devices.model_library()
    jobs, keys = [], []
    for attempt in attempts:
        netlist = write_netlists(attempt, root / "netlists" / attempt.name) / "wake_osc.spice"
        for point in points:
            deck = trip_deck(netlist, sense_of(attempt), point, library)
            jobs.append(cell._job(root / "trips" / attempt.name / label(point), deck, cell.SWEEP_START_UP))
            keys.append((attempt.name, point))
    try:
        runs.run_all(jobs, processes)
    except runs.RunError as error:
        raise StudyError(str(error)) from None
    return {key: read_trip(job.folder / TRIP_FILE, key[1].vdd) for key, job in zip(keys, jobs)}


# ==============================================================================
# timing of the ring nodes
# ==============================================================================

NODES_FILE = "nodes.txt"
NODE_NETS  = ("xdut.ring", "xdut.xring.n1", "xdut.xring.n2", "xdut.xring.n3", "xdut.xring.n4")
PRINT_LAST = "  print start_periods\n"
ANALYSIS_POINTS = (TYPICAL, FS_COLD)


def node_bench(source, target, bench="tran", nets=NODE_NETS):
    """Copies of the bench decks whose tran deck also writes OUT and the five ring nodes after its figures."""
    source, target = pathlib.Path(source), pathlib.Path(target)
    target.mkdir(parents=True, exist_ok=True)
    for path in sorted(source.glob("*.sp")):
        (target / path.name).write_text(path.read_text())
    deck = source / f"{bench}.sp"
    if not deck.is_file():
        raise StudyError(f"no {deck}")
    text = deck.read_text()
    if text.count(PRINT_LAST) != 1:
        raise StudyError(f"{deck} holds {text.count(PRINT_LAST)} lines '{PRINT_LAST.strip()}', expected one")
    saved = " ".join(f"v({net})" for net in ("out",) + tuple(nets))
    (target / deck.name).write_text(text.replace(PRINT_LAST, PRINT_LAST + f"  wrdata {NODES_FILE} {saved}\n"))
    return target


def crossings(time, value, level, rising):
    """Times at which value passes level upwards (rising) or downwards, by linear interpolation."""
    before, after = value[:-1], value[1:]
    found = np.nonzero((before < level) & (after >= level) if rising else (before > level) & (after <= level))[0]
    return time[found] + (level - before[found]) * (time[found + 1] - time[found]) / (after[found] - before[found])


@dataclasses.dataclass
class Timing:
    """One period of the ring, in shares of the period, from the last whole period of OUT.

    falls[k] runs from the rise of node k's input to node k's fall through
    the stage trip, and lags[k] from that fall to the next node's rise
    through it; node 5 is the buffer input (ring).
    """
    period: float
    falls: tuple
    lags: tuple
    below: float
    late: float
    duty: float
    lowest: float


def read_timing(path, vdd, stage, buffer):
    """Timing of the ring from a nodes file, with the stage trip and the buffer trip in V."""
    data = load_table(path, "the node bench wrote no waveforms")
    if data.shape[1] != 2 * (1 + len(NODE_NETS)):
        raise StudyError(f"{path}: {data.shape[1]} columns, expected {2 * (1 + len(NODE_NETS))}")
    time, out = data[:, 0], data[:, 1]
    ring, *inner = [data[:, 3 + 2 * index] for index in range(len(NODE_NETS))]
    nodes = inner + [ring]

    rises = crossings(time, out, vdd / 2, True)
    if len(rises) < 3:
        raise StudyError(f"{path}: fewer than three rises of OUT")
    start, end = rises[-3], rises[-2]
    period = end - start
    falls_out = crossings(time, out, vdd / 2, False)
    high = falls_out[(falls_out > start) & (falls_out < end)]
    if len(high) != 1:
        raise StudyError(f"{path}: {len(high)} falls of OUT in its last whole period")

    def first(times, after):
        later = times[times > after]
        if not len(later):
            raise StudyError(f"{path}: a ring node does not cross the stage trip after {after:g} s")
        return float(later[0])

    node_falls = [first(crossings(time, node, stage, False), start) for node in nodes]
    node_rises = [crossings(time, node, stage, True) for node in nodes]
    falls, lags = [], []
    for index in range(STAGES):
        feeding = node_rises[index - 1]
        feeding = feeding[feeding < node_falls[index]]
        if not len(feeding):
            raise StudyError(f"{path}: node {index + 1} falls before its input has risen")
        falls.append((node_falls[index] - feeding[-1]) / period)
        lags.append((first(node_rises[(index + 1) % STAGES], node_falls[index]) - node_falls[index]) / period)

    ring_fall = node_falls[-1]
    ring_rise = first(node_rises[-1], ring_fall)
    late = (first(crossings(time, ring, buffer, False), ring_fall - period / 2) - ring_fall) / period
    window = (time >= ring_fall) & (time <= ring_rise)
    return Timing(period, tuple(falls), tuple(lags), (ring_rise - ring_fall) / period, late,
                  (float(high[0]) - start) / period, float(ring[window].min()))


def run_timing(root, points=ANALYSIS_POINTS, processes=None):
    """{Point: (Timing, stage trip, buffer trip)} of the committed schematic."""
    root = pathlib.Path(root)
    netlists = write_netlists(BASE, root / "netlists" / BASE.name)
    benches = node_bench("benches", root / "node_benches")
    library = devices.model_library()
    jobs = []
    for point in points:
        for sense in ("stage", "buffer"):
            deck = trip_deck(netlists / "wake_osc.spice", sense, point, library)
            jobs.append(cell._job(root / "trips" / "timing" / f"{sense}_{label(point)}", deck, cell.SWEEP_START_UP))
    folders = [root / "timing" / label(point) for point in points]
    sweep.run_calls([Call(("tran",), point, folder, schematic=True,
                          variables=(("netlists", str(netlists)), ("benches", str(benches))))
                     for point, folder in zip(points, folders)], processes=processes)
    try:
        runs.run_all(jobs, processes)
    except runs.RunError as error:
        raise StudyError(str(error)) from None
    found = {}
    for index, (point, folder) in enumerate(zip(points, folders)):
        stage = read_trip(jobs[2 * index].folder / TRIP_FILE, point.vdd)
        buffer = read_trip(jobs[2 * index + 1].folder / TRIP_FILE, point.vdd)
        log, _ = values.run_log(folder, "tran", point)
        found[point] = (read_timing(log.parent / NODES_FILE, point.vdd, stage, buffer), stage, buffer)
    return found


# ==============================================================================
# figures
# ==============================================================================

def limits(path=LIMITS):
    """{row: (least, greatest)} of the binding rows of the tran bench, None where open."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"no {path}")
    found = {}
    for entry in tomllib.loads(path.read_text()).get("spec", []):
        if entry.get("stretch") or not str(entry.get("figure", "")).startswith("tran."):
            continue
        found[entry["name"]] = (entry.get("min"), entry.get("max"))
    wanted = set(POINT_ROWS) - {"edges_per_period"} | set(SINGLE_ROWS)
    if not wanted <= set(found):
        raise StudyError(f"{path} lacks rows {sorted(wanted - set(found))}")
    found["edges_per_period"] = (1, 1)
    return found


def outside(value, bounds):
    least, greatest = bounds
    values = value if isinstance(value, tuple) else (value,)
    return any((least is not None and item < least) or (greatest is not None and item > greatest)
               for item in values)


@dataclasses.dataclass
class Summary:
    attempt: Attempt
    duty_least: tuple
    duty_greatest: tuple
    power_typical: float | None
    power_hot: float | None
    margin: tuple | None
    misses: dict
    duty_typical: float | None
    duty_missing: tuple = ()

    @property
    def in_window(self):
        return (self.duty_least[0] is not None and self.duty_least[0] >= DUTY_LOW
                and self.duty_greatest[0] <= DUTY_HIGH and not self.duty_missing)


def summarize(attempt, rows, trips, bounds, points=sweep.CORNER_POINTS):
    """The attempt's duty range, powers, worst swing margin at 1.8 V and missed binding rows.

    rows is {Point: {row: value}}; a point without a figure misses every row
    that reads it.
    """
    for point in tuple(points) + tuple(SINGLE_ROWS.values()):
        if point not in rows:
            raise StudyError(f"{attempt.name}: no run at {point.where}")
    misses = {}

    def judge(row, point):
        value = rows[point].get(row)
        if value is None or outside(value, bounds[row]):
            misses.setdefault(row, []).append((point, value))

    for row in POINT_ROWS:
        for point in points:
            judge(row, point)
    for row, point in SINGLE_ROWS.items():
        judge(row, point)
    judge("edges_per_period", TYPICAL)

    duties = [(rows[point].get("duty"), point) for point in points]
    missing = tuple(point for value, point in duties if value is None)
    found = [(value, point) for value, point in duties if value is not None]
    least = min(found, key=lambda item: item[0]) if found else (None, None)
    greatest = max(found, key=lambda item: item[0]) if found else (None, None)

    margins = []
    for point in points:
        if point.vdd != 1.8:
            continue
        low, high = rows[point].get("osc_a_ring_low"), rows[point].get("osc_a_ring_high")
        trip = trips.get((attempt.name, point))
        if low is None or high is None or trip is None:
            raise StudyError(f"{attempt.name}: no ring levels or trip at {point.where}")
        margins.append((min(trip - low, high - trip), point))
    margin = min(margins, key=lambda item: item[0]) if margins else None

    return Summary(attempt, least, greatest, rows[TYPICAL].get("power_tt"), rows[HOT].get("power_ff_hot"),
                   margin, misses, rows[TYPICAL].get("duty"), missing)


# ==============================================================================
# document
# ==============================================================================

def _where(point):
    return f"{point.corner}, {point.temp:g} C, {point.vdd:g} V"


def _duty(item):
    value, point = item
    return "none" if value is None else f"{value:.1f} % ({_where(point)})"


def _figure(value, unit, digits=4):
    return "none" if value is None else f"{value:.{digits}g} {unit}"


def _misses(summary):
    if not summary.misses:
        return "none"
    parts = []
    for row, found in summary.misses.items():
        shown = [value for _, value in found if value is not None]
        gone = len(found) - len(shown)
        text = f"{row} at {len(found)} point{'s' if len(found) > 1 else ''}"
        if gone:
            text += f", {gone} without a figure"
        parts.append(text)
    return ", ".join(parts)


def table(summaries, source):
    """The rst table of the attempts, introduced by a sentence that names its run."""
    lines = [f"The attempts and the committed schematic read as below ({source}).", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 10 20 14 14 9 9 9 15", "",
             "   * - Attempt", "     - Change", "     - Least duty", "     - Greatest duty",
             "     - Power, tt, 27 C, 1.2 V", "     - Power, ff, 60 C, 1.8 V",
             "     - Worst swing margin at 1.8 V", "     - Binding rows missed"]
    for summary in summaries:
        margin = "none" if summary.margin is None else \
            f"{1000 * summary.margin[0]:.0f} mV ({_where(summary.margin[1])})"
        if summary.margin is not None and summary.margin[0] < MARGIN_LEAST_V:
            margin += ", under 150 mV"
        cells = [f"``{summary.attempt.name}``", summary.attempt.title, _duty(summary.duty_least),
                 _duty(summary.duty_greatest), _figure(summary.power_typical, "nW"),
                 _figure(summary.power_hot, "nW"), margin, _misses(summary)]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    lines.append("")
    inside = [summary.attempt.name for summary in summaries if summary.in_window]
    lines.append("Attempts with every duty inside 40 % to 60 % at the 20 corner points: "
                 f"{', '.join(f'``{name}``' for name in inside) if inside else 'none'}.")
    return "\n".join(lines) + "\n"


def timing_table(found, source):
    """The rst table of the ring's timing at the analysis points."""
    points = list(found)
    lines = [f"The ring nodes of the committed schematic give the timing below, in shares of the period ({source}).", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 40 " + " ".join("30" for _ in points), "",
             "   * - Figure"] + [f"     - {_where(point)}" for point in points]

    def row(name, cells):
        lines.append(f"   * - {name}")
        lines.extend(f"     - {cell}" for cell in cells)

    row("Period", [f"{1000 * found[point][0].period:.2f} ms" for point in points])
    row("Stage trip, buffer trip", [f"{found[point][1]:.3f} V, {found[point][2]:.3f} V" for point in points])
    for index in range(STAGES):
        row(f"Fall T{index + 1} of node {index + 1}", [f"{found[point][0].falls[index]:.3f}" for point in points])
    row("Lags, least to greatest", [f"{min(found[point][0].lags):.3f} to {max(found[point][0].lags):.3f}"
                                   for point in points])
    row("Node 5 under the stage trip", [f"{found[point][0].below:.3f}" for point in points])
    row("Node 5 from the stage trip to the buffer trip", [f"{found[point][0].late:.3f}" for point in points])
    row("Duty of OUT in that period", [f"{100 * found[point][0].duty:.1f} %" for point in points])
    row("Lowest level of node 5", [f"{found[point][0].lowest:.3f} V" for point in points])
    return "\n".join(lines) + "\n"


def write_document(summaries, timing, path, source):
    text = (".. generated by vernal_tick.studies.duty (make duty); do not edit\n\n"
            + timing_table(timing, source) + "\n" + table(summaries, source))
    pathlib.Path(path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vernal_tick.studies.duty")
    parser.add_argument("--out", default="build/duty")
    parser.add_argument("--doc", required=True)
    parser.add_argument("--source", required=True)
    parser.add_argument("--attempts", default=",".join(attempt.name for attempt in ATTEMPTS))
    arguments = parser.parse_args(argv)
    chosen = [attempt for attempt in ATTEMPTS if attempt.name in arguments.attempts.split(",")]
    if len(chosen) != len(arguments.attempts.split(",")):
        print(f"duty: unknown attempt in {arguments.attempts}", file=sys.stderr)
        return 2
    # the model-range check of new sizes starts no more processes than the study may
    devices.MAX_PROCESSES = min(devices.MAX_PROCESSES, runs.default_processes())
    try:
        timing = run_timing(arguments.out)
        found = run_attempts(chosen, arguments.out)
        trips = run_trips(chosen, arguments.out, [point for point in sweep.CORNER_POINTS if point.vdd == 1.8])
        bounds = limits()
        summaries = []
        for attempt in chosen:
            rows = {point: values for (name, point), values in found.items() if name == attempt.name}
            summaries.append(summarize(attempt, rows, trips, bounds))
    except StudyError as error:
        print(f"duty: {error}", file=sys.stderr)
        return 1
    write_document(summaries, timing, arguments.doc, arguments.source)
    print(timing_table(timing, arguments.source) + "\n" + table(summaries, arguments.source))
    return 0


if __name__ == "__main__":
    sys.exit(main())
