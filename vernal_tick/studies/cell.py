# ==============================================================================
# cell.py  Schmitt buffer trip points and gate capacitance
# ==============================================================================

import argparse
import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from vernal_tick import devices
from vernal_tick.sizing import runs

SCHMITT      = "schmitt_buffer"
LONG_BUFFER  = "long_buffer"
CELLS        = (SCHMITT, LONG_BUFFER)
CORNER       = "tt"
TEMPERATURE  = 27
SUPPLIES     = (1.0, 1.2, 1.8)
CAP_SUPPLY   = 1.2
DIRECTIONS   = ("up", "down")

STEP_V       = 0.001
RAMP_S       = 1e-3
HOLD_S       = 0.5e-3
CAP_STEP_S   = 1e-6
OUT_LOAD_F   = 10e-15

# tolerances
ORDER_TOLERANCE_V = 0.001
ENDPOINT_V        = STEP_V / 4
CAP_AGREEMENT     = 0.10
HAND_AGREEMENT    = 0.25

SIGNOFF_CONFIG = "signoff/wake_osc.toml"
EXTRACT_S      = 600

END_MARKER   = "cell_end"
SWEEP_FILE   = "sweep.txt"
FIGURE       = re.compile(r"^cell_(\w+)\s*=\s*(\S*)\s*$")

# signoff's ngspice start-up lines
START_UP = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)

# The DC sweeps leave out ngbehavior=hsa. Under it the Newton iteration from
# the previous point failed at nearly every point of this cell's 1 mV sweeps,
# so the points came from restarts and not from converged DC solutions. With
# gmin stepping they landed on either branch. With noopiter, gminsteps=0 and
# srcsteps=0 each was the end of a 10 us transient op: the first drawn Schmitt
# (inner devices 0.42/0.15) read 0.644 and 0.403 V against 0.634 and 0.440 V
# converged, and the long buffer read 14 mV of hysteresis at 1.0 V where it
# has none.
SWEEP_START_UP = tuple(line for line in START_UP if "ngbehavior" not in line)

# Each point starts from the previous point's solution. Where that fails, the
# point is restarted by a transient op from the previous solution alone (optran
# 0 0 0: no fresh Newton run, no gmin or source stepping, each of which can
# land on either branch inside the hysteresis). A restart inside the loop
# holds the branch, and one past a trip point settles on the far branch, as
# the cell would. Close to a trip point the cell settles slowly, and a 10 ms
# transient op was one step late at 1.0 V where 100 ms was not. itl2 is raised
# because some points of the extracted cell took over 200 iterations, and the
# restarts in their place made that sweep take four minutes.
SWEEP_OPTIONS = "gmin=1e-18 abstol=1e-16 reltol=1e-5 itl2=1000"
SWEEP_RESTART = "optran 0 0 0 10u 100m 0"
CAP_OPTIONS   = "gmin=1e-18 abstol=1e-16 reltol=1e-5"


class CellError(ValueError):
    pass


# ==============================================================================
# hand figures
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class Gate:
    model: str
    w_um: float
    l_um: float
    count: int = 1


EPSILON_OX_F_M = 3.9 * 8.854e-12

# toxe, cgso and cgdo of sky130_fd_pr__nfet_01v8 and pfet_01v8 from
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice, bins
# nshort_model.41 and pshort_model.41 (W 0.42-0.55 um, L 8-20.2 um). toxe is
# the same in every bin of either device.
TOXE_M      = {"nfet_01v8": 4.148e-9,      "pfet_01v8": 4.23e-9}
OVERLAP_F_M = {"nfet_01v8": 2 * 2.449068e-10, "pfet_01v8": 2 * 5.24893e-11}

# BSIM4 vth of a 0.42/17.5 device at tt, 27 C, |VGS| = |VDS| = 0.6 V, VSB = 0
# (threshold_job prints it)
THRESHOLD_V = {"nfet_01v8": 0.513, "pfet_01v8": 0.888}
THRESHOLD_GATE = Gate("nfet_01v8", 0.42, 17.5)
THRESHOLD_BIAS_V = 0.6


@dataclasses.dataclass(frozen=True)
class Hand:
    """Gate capacitance from the gate areas (F): channel charge over VDD, overlap, and wiring on IN.

    gates holds the devices gated by IN that the figure was worked from.
    """
    gates: tuple
    channel_f: float
    overlap_f: float
    wiring_f: float

    @property
    def area_um2(self):
        return sum(gate.w_um * gate.l_um * gate.count for gate in self.gates)

    @property
    def total_f(self):
        return self.channel_f + self.overlap_f + self.wiring_f


def oxide_capacitance(model):
    """Cox in F/m2."""
    return EPSILON_OX_F_M / TOXE_M[model]


def hand_gate_capacitance(gates, vdd=CAP_SUPPLY, wiring_f=0.0):
    """Sum of Cox W L (VDD - Vt) / VDD and the overlaps over the gates on IN, plus wiring.

    The channel term counts only the inversion charge above threshold and
    leaves out the depletion charge below it, so it reads about a fifth under
    the transient figure.
    """
    channel = overlap = 0.0
    for gate in gates:
        area = gate.w_um * gate.l_um * 1e-12 * gate.count
        swing = max(vdd - THRESHOLD_V[gate.model], 0.0) / vdd
        channel += oxide_capacitance(gate.model) * area * swing
        overlap += OVERLAP_F_M[gate.model] * gate.w_um * 1e-6 * gate.count
    return Hand(tuple(gates), channel, overlap, wiring_f)


def agreement(hand, measured, limit=HAND_AGREEMENT):
    """hand / measured - 1; CellError past the limit."""
    if not measured > 0:
        raise CellError(f"measured gate capacitance {measured} is not positive")
    share = hand / measured - 1
    if abs(share) > limit:
        raise CellError(f"hand gate capacitance {hand * 1e15:.1f} fF against {measured * 1e15:.1f} fF "
                        f"measured, {share * 100:+.1f} %, outside {limit * 100:g} %")
    return share


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

SIZE  = re.compile(r"(?<![\w/])([wlm])\s*=\s*([^\s']+)", re.IGNORECASE)
MODEL = re.compile(r"^sky130_fd_pr__(\w+)$")


def _subcircuit(text, cell):
    """Ports and element lines of one subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, body = None, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = words[2:]
            continue
        if ports is not None:
            if words[0].lower() == ".ends":
                return ports, body
            if not words[0].startswith("*"):
                body.append(words)
    raise CellError(f"no complete subcircuit {cell} in the netlist")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CellError(f"unreadable {what} {text!r}") from None
    if not math.isfinite(value):
        raise CellError(f"{what} {text} is not finite")
    return value


def input_gates(text, cell):
    """Devices gated by the subcircuit's first port, as Gates sorted by model and size."""
    ports, body = _subcircuit(text, cell)
    if len(ports) != 4:
        raise CellError(f"{cell} has ports {' '.join(ports)}, not IN OUT VDD VSS")
    found = {}
    for words in body:
        if words[0][0].upper() not in "XM" or len(words) < 6 or words[2] != ports[0]:
            continue
        model = MODEL.match(words[5])
        if not model or model.group(1) not in TOXE_M:
            raise CellError(f"{words[0]}: model {words[5]} is not one of the 1.8 V devices")
        sizes = {key.lower(): value for key, value in SIZE.findall(" ".join(words[6:]))}
        if "w" not in sizes or "l" not in sizes:
            raise CellError(f"{words[0]}: no W or L")
        w = _number(sizes["w"], f"{words[0]} W")
        l = _number(sizes["l"], f"{words[0]} L")
        multiple = int(_number(sizes.get("m", "1"), f"{words[0]} m"))
        key = (model.group(1), round(w, 4), round(l, 4))
        found[key] = found.get(key, 0) + multiple
    if not found:
        raise CellError(f"{cell}: no device is gated by {ports[0]}")
    return tuple(Gate(*key, count) for key, count in sorted(found.items()))


def wiring_capacitance(text, cell):
    """Capacitors on IN (F), the one to OUT counted twice since OUT swings against IN."""
    ports, body = _subcircuit(text, cell)
    total = 0.0
    for words in body:
        if words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise CellError(f"{words[0]}: capacitor line too short")
        ends = words[1:3]
        if ports[0] not in ends or ends[0] == ends[1]:
            continue
        other = ends[1] if ends[0] == ports[0] else ends[0]
        value = _number(words[3], f"{words[0]} value")
        total += value * (2 if other == ports[1] else 1)
    return total


# ==============================================================================
# trip points
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class Trips:
    """Trip points (V) of one supply: upper on the rising sweep, lower on the falling one."""
    vdd: float
    upper: float
    lower: float

    @property
    def hysteresis(self):
        return self.upper - self.lower


def expected_points(vdd, step=STEP_V):
    return int(round(vdd / step)) + 1


def read_sweep_file(path):
    """(IN, OUT) arrays of a two-column wrdata file; CellError on anything else."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CellError(f"{path}: {error.strerror or error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise CellError(f"{path}:{number}: {len(fields)} columns, not IN and OUT")
        rows.append([_number(field, f"{path}:{number} value") for field in fields])
    if not rows:
        raise CellError(f"{path}: no points")
    table = np.array(rows)
    return table[:, 0], table[:, 1]


def _sweep(source, vdd, step):
    """One sweep's IN, OUT and direction, from a file or an (IN, OUT) pair."""
    if isinstance(source, (str, os.PathLike)):
        name = str(source)
        swept, out = read_sweep_file(source)
    else:
        name = "sweep"
        try:
            swept, out = (np.asarray(values, dtype=float) for values in source)
        except (TypeError, ValueError):
            raise CellError("a sweep must be a wrdata file or an (IN, OUT) pair of numbers") from None
    if swept.ndim != 1 or swept.shape != out.shape:
        raise CellError(f"{name}: IN and OUT are not one column each of equal length")
    if not (np.all(np.isfinite(swept)) and np.all(np.isfinite(out))):
        raise CellError(f"{name}: value that is not finite")

    points = expected_points(vdd, step)
    if swept.size != points:
        raise CellError(f"{name}: {swept.size} points, the sweep asks for {points}")
    steps = np.diff(swept)
    if np.all(steps > 0):
        direction, start, end = "up", 0.0, vdd
    elif np.all(steps < 0):
        direction, start, end = "down", vdd, 0.0
    else:
        raise CellError(f"{name}: IN is not monotonic")
    if abs(swept[0] - start) > ENDPOINT_V or abs(swept[-1] - end) > ENDPOINT_V:
        raise CellError(f"{name}: IN runs from {swept[0]:g} to {swept[-1]:g} V, not {start:g} to {end:g} V")
    return swept, out, direction


def _crossing(swept, out, vdd, direction):
    half = vdd / 2
    above = out > half
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size == 0:
        raise CellError(f"OUT never crosses VDD/2 on the {direction} sweep at {vdd:g} V")
    if changes.size > 1:
        places = ", ".join(f"{swept[k]:.3f}" for k in changes[:6])
        raise CellError(f"OUT crosses VDD/2 {changes.size} times on the {direction} sweep at "
                        f"{vdd:g} V (IN {places} V)")
    k = changes[0]
    falling = bool(above[k])
    if falling != (direction == "up"):
        sense = "rises" if direction == "up" else "falls"
        raise CellError(f"OUT {sense} through VDD/2 on the {direction} sweep at {vdd:g} V")
    x0, x1, y0, y1 = swept[k], swept[k + 1], out[k], out[k + 1]
    return float(x0 + (half - y0) * (x1 - x0) / (y1 - y0))


def trip_points(first, second, vdd, step=STEP_V):
    """Trips of two sweeps given in either order, each a wrdata file or an (IN, OUT) pair.

    The sweeps are told apart by the direction of IN. CellError on a garbled
    or short sweep, a crossing that is missing, repeated or in the wrong
    sense, and an upper trip under the lower one by more than ORDER_TOLERANCE_V.
    """
    sweeps = [_sweep(source, vdd, step) for source in (first, second)]
    found = {direction: (swept, out) for swept, out, direction in sweeps}
    if len(found) != 2:
        raise CellError(f"both sweeps run {sweeps[0][2]}")
    upper = _crossing(*found["up"], vdd, "up")
    lower = _crossing(*found["down"], vdd, "down")
    if upper < lower - ORDER_TOLERANCE_V:
        raise CellError(f"upper trip {upper:.4f} V under the lower trip {lower:.4f} V at {vdd:g} V")
    return Trips(vdd, upper, lower)


# ==============================================================================
# gate capacitance
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class GateCap:
    """Charge into IN over the rising and the falling ramp, over VDD (F), and the hand figure."""
    cell: str
    up_f: float
    down_f: float
    hand: Hand

    @property
    def mean_f(self):
        return (self.up_f + self.down_f) / 2

    @property
    def hand_share(self):
        return self.hand.total_f / self.mean_f - 1


def _figures(text):
    figures = {}
    for line in text.splitlines():
        if runs.FATAL_LINE.search(line):
            raise CellError(f"ngspice: {line.strip()}")
        match = FIGURE.match(line.strip())
        if match:
            name, value = match.groups()
            if name in figures:
                raise CellError(f"cell_{name} printed twice")
            figures[name] = value
    if END_MARKER not in text.split():
        raise CellError("output ends before the end marker")
    return figures


def read_gate_cap(text, agreement_limit=CAP_AGREEMENT):
    """(up, down) in F from a gate-capacitance run's output; CellError on a bad or missing line."""
    figures = _figures(text)
    values = []
    for name in ("cap_up", "cap_down"):
        if name not in figures:
            raise CellError(f"no cell_{name} printed")
        value = _number(figures[name], f"cell_{name}")
        if not value > 0:
            raise CellError(f"cell_{name} {value} is not positive")
        values.append(value)
    up, down = values
    if abs(up - down) > agreement_limit * (up + down) / 2:
        raise CellError(f"gate capacitance {up * 1e15:.1f} fF up against {down * 1e15:.1f} fF down, "
                        f"more than {agreement_limit * 100:g} % apart")
    return up, down


def read_threshold(text):
    """Threshold magnitudes (V) printed by a threshold run, by model."""
    figures = _figures(text)
    found = {}
    for model in THRESHOLD_V:
        name = f"vth_{model}"
        if name not in figures:
            raise CellError(f"no cell_{name} printed")
        found[model] = abs(_number(figures[name], f"cell_{name}"))
    return found


# ==============================================================================
# decks and runs
# ==============================================================================

def _path(path):
    path = pathlib.Path(path).resolve()
    if not path.is_file():
        raise CellError(f"netlist {path} does not exist")
    if any(character.isspace() for character in str(path)):
        raise CellError(f"netlist path {path} contains white space")
    return path


def _head(title, library, options, netlist):
    return [title,
            f".lib {library} {CORNER}",
            f".options {options}",
            f".temp {TEMPERATURE}",
            f".include {netlist}"]


def sweep_deck(cell, netlist, vdd, direction, library, step=STEP_V):
    """DC sweep of IN from one rail to the other, OUT unloaded, OUT written to sweep.txt."""
    start, stop, signed = (0.0, vdd, step) if direction == "up" else (vdd, 0.0, -step)
    return "\n".join(_head(f"* {cell} {direction} sweep {CORNER} {TEMPERATURE} C {vdd:g} V",
                           library, SWEEP_OPTIONS, netlist) + [
        f"vdd vdd 0 {vdd:g}",
        f"vin in 0 {start:g}",
        f"xdut in out vdd 0 {cell}",
        ".control",
        "set num_threads=1",
        SWEEP_RESTART,
        f"dc vin {start:g} {stop:g} {signed:g}",
        f"wrdata {SWEEP_FILE} v(out)",
        f'echo "{END_MARKER}"',
        "quit",
        ".endc",
        ".end",
        "",
    ])


def cap_deck(cell, netlist, library, vdd=CAP_SUPPLY):
    """IN ramped up, held, ramped down, OUT loaded; charge through vin over each ramp."""
    rise_end = RAMP_S
    fall_start = RAMP_S + HOLD_S
    fall_end = fall_start + RAMP_S
    stop = fall_end + HOLD_S
    return "\n".join(_head(f"* {cell} gate capacitance {CORNER} {TEMPERATURE} C {vdd:g} V",
                           library, CAP_OPTIONS, netlist) + [
        f"vdd vdd 0 {vdd:g}",
        f"vin in 0 pwl(0 0 {rise_end:g} {vdd:g} {fall_start:g} {vdd:g} {fall_end:g} 0 {stop:g} 0)",
        f"xdut in out vdd 0 {cell}",
        f"cload out 0 {OUT_LOAD_F:g}",
        ".control",
        "set num_threads=1",
        f"tran {CAP_STEP_S:g} {stop:g} 0 {CAP_STEP_S:g}",
        f"meas tran rise_charge integ i(vin) from=0 to={rise_end:g}",
        f"meas tran fall_charge integ i(vin) from={fall_start:g} to={fall_end:g}",
        # current into vin's positive end is positive, so the rising ramp draws negative charge
        f"let cell_cap_up = -rise_charge/{vdd:g}",
        f"let cell_cap_down = fall_charge/{vdd:g}",
        'echo "cell_cap_up = $&cell_cap_up"',
        'echo "cell_cap_down = $&cell_cap_down"',
        f'echo "{END_MARKER}"',
        "quit",
        ".endc",
        ".end",
        "",
    ])


def threshold_deck(library):
    """Operating point of one NMOS and one PMOS at the bias of THRESHOLD_V."""
    gate = THRESHOLD_GATE
    bias = THRESHOLD_BIAS_V
    size = f"W={gate.w_um:g} L={gate.l_um:g}"
    return "\n".join([
        f"* threshold {CORNER} {TEMPERATURE} C",
        f".lib {library} {CORNER}",
        ".options gmin=1e-18",
        f".temp {TEMPERATURE}",
        f"xn nd ng 0 0 sky130_fd_pr__nfet_01v8 {size}",
        f"xp pd pg vdd vdd sky130_fd_pr__pfet_01v8 {size}",
        f"vdd vdd 0 {2 * bias:g}",
        f"vnd nd 0 {bias:g}",
        f"vng ng 0 {bias:g}",
        f"vpd pd 0 {bias:g}",
        f"vpg pg 0 {bias:g}",
        ".control",
        "set num_threads=1",
        "op",
        "let cell_vth_nfet = @m.xn.msky130_fd_pr__nfet_01v8[vth]",
        "let cell_vth_pfet = @m.xp.msky130_fd_pr__pfet_01v8[vth]",
        'echo "cell_vth_nfet_01v8 = $&cell_vth_nfet"',
        'echo "cell_vth_pfet_01v8 = $&cell_vth_pfet"',
        f'echo "{END_MARKER}"',
        "quit",
        ".endc",
        ".end",
        "",
    ])


def _job(folder, deck, start_up):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(start_up) + "\n")
    return runs.Job(folder, deck)


def sweep_job(cell, netlist, vdd, direction, folder):
    deck = sweep_deck(cell, _path(netlist), vdd, direction, devices.model_library())
    return _job(folder, deck, SWEEP_START_UP)


def cap_job(cell, netlist, folder, vdd=CAP_SUPPLY):
    return _job(folder, cap_deck(cell, _path(netlist), devices.model_library(), vdd), START_UP)


def threshold_job(folder):
    return _job(folder, threshold_deck(devices.model_library()), START_UP)


def _run(jobs, processes):
    try:
        return runs.run_all(jobs, processes)
    except runs.RunError as error:
        raise CellError(str(error)) from None


def _label(vdd):
    return f"{vdd:g}v".replace(".", "p")


def sweep_jobs(cell, netlist, folder, supplies=SUPPLIES):
    """Both sweeps at each supply, each in a folder of its own under folder."""
    folder = pathlib.Path(folder)
    return [sweep_job(cell, netlist, vdd, direction, folder / f"{cell}_{_label(vdd)}_{direction}")
            for vdd in supplies for direction in DIRECTIONS]


def read_trips(outcomes, supplies=SUPPLIES):
    """Trips at each supply from the outcomes of sweep_jobs, in their order."""
    files = []
    for outcome in outcomes:
        try:
            _figures(outcome.text)
        except CellError as error:
            raise CellError(f"{outcome.folder}: {error}") from None
        files.append(pathlib.Path(outcome.folder) / SWEEP_FILE)
    if len(files) != 2 * len(supplies):
        raise CellError(f"{len(files)} sweeps for {len(supplies)} supplies")
    return tuple(trip_points(files[2 * k], files[2 * k + 1], vdd) for k, vdd in enumerate(supplies))


def gate_cap(cell, netlist_text, outcome, vdd=CAP_SUPPLY):
    """GateCap of a finished gate-capacitance run, CellError where the hand figure disagrees."""
    try:
        up, down = read_gate_cap(outcome.text)
        hand = hand_gate_capacitance(input_gates(netlist_text, cell), vdd,
                                     wiring_capacitance(netlist_text, cell))
        capacitance = GateCap(cell, up, down, hand)
        agreement(hand.total_f, capacitance.mean_f)
    except CellError as error:
        raise CellError(f"{cell}: {error}") from None
    return capacitance


def run_trips(cell, netlist, folder, supplies=SUPPLIES, processes=None):
    """Trips of one cell at each supply."""
    return read_trips(_run(sweep_jobs(cell, netlist, folder, supplies), processes), supplies)


def netlist_texts(netlists):
    """{cell: text} of the netlists ({cell: path}), each checked for its gates on IN before any run."""
    texts = {cell: _path(path).read_text() for cell, path in netlists.items()}
    for cell, text in texts.items():
        input_gates(text, cell)
    return texts


def run_gate_caps(netlists, folder, processes=None, vdd=CAP_SUPPLY):
    """GateCap of each cell in netlists ({cell: path})."""
    folder = pathlib.Path(folder)
    texts = netlist_texts(netlists)
    jobs = [cap_job(cell, path, folder / f"{cell}_cap", vdd) for cell, path in netlists.items()]
    outcomes = _run(jobs, processes)
    return {cell: gate_cap(cell, texts[cell], outcome, vdd) for cell, outcome in zip(texts, outcomes)}


def run_threshold(folder):
    outcome, = _run([threshold_job(folder)], 1)
    return read_threshold(outcome.text)


# ==============================================================================
# study
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class CellStudy:
    """Figures of the Schmitt buffer beside the long buffer, at tt, 27 C.

    trips holds the Schmitt's trips at each of SUPPLIES. long_buffer_trips
    holds the same reading of the long buffer, an inverter, whose hysteresis
    must be nil within ORDER_TOLERANCE_V, as a check of the sweep. The gate
    capacitances are at CAP_SUPPLY. Voltages are in V and capacitances in F.
    """
    schmitt_netlist: str
    long_buffer_netlist: str
    trips: tuple
    long_buffer_trips: tuple
    schmitt_cap: GateCap
    long_buffer_cap: GateCap

    @property
    def ratio(self):
        """Schmitt gate capacitance over the long buffer's, means of both ramps."""
        return self.schmitt_cap.mean_f / self.long_buffer_cap.mean_f


def check_inverter(trips):
    for point in trips:
        if abs(point.hysteresis) > ORDER_TOLERANCE_V:
            raise CellError(f"the long buffer reads {point.hysteresis * 1e3:.1f} mV of hysteresis at "
                            f"{point.vdd:g} V, so the sweeps do not hold their branch")


def study(schmitt_netlist, long_buffer_netlist, folder, processes=None):
    """Run every sweep and transient of both cells into folder and return a CellStudy.

    The netlists are files holding the subcircuits schmitt_buffer and
    long_buffer with the ports IN OUT VDD VSS, schematic or extracted. Every
    failed, undecided or timed-out run raises CellError.
    """
    folder = pathlib.Path(folder)
    netlists = {SCHMITT: schmitt_netlist, LONG_BUFFER: long_buffer_netlist}
    texts = netlist_texts(netlists)

    # one pool for every run
    caps = [cap_job(cell, netlists[cell], folder / "cap" / cell) for cell in CELLS]
    sweeps = {cell: sweep_jobs(cell, netlists[cell], folder / "sweep") for cell in CELLS}
    outcomes = _run(caps + sweeps[SCHMITT] + sweeps[LONG_BUFFER], processes)

    found = {cell: gate_cap(cell, texts[cell], outcome) for cell, outcome in zip(CELLS, outcomes)}
    rest = outcomes[len(caps):]
    trips = read_trips(rest[:len(sweeps[SCHMITT])])
    control = read_trips(rest[len(sweeps[SCHMITT]):])
    check_inverter(control)
    return CellStudy(str(schmitt_netlist), str(long_buffer_netlist), trips, control,
                     found[SCHMITT], found[LONG_BUFFER])


def table(result):
    """Lines of a short table of a CellStudy."""
    lines = [f"schmitt_buffer  {result.schmitt_netlist}",
             f"long_buffer     {result.long_buffer_netlist}",
             "",
             "VDD (V)  upper (V)  lower (V)  hysteresis (mV)  long_buffer hysteresis (mV)"]
    for point, control in zip(result.trips, result.long_buffer_trips):
        lines.append(f"{point.vdd:7.1f}  {point.upper:9.4f}  {point.lower:9.4f}  "
                     f"{point.hysteresis * 1e3:15.1f}  {control.hysteresis * 1e3:27.2f}")
    lines += ["",
              f"gate capacitance at {CAP_SUPPLY:g} V (fF)",
              "cell            up      down    mean    hand    channel  overlap  wiring  hand/mean  "
              "gate area (um2)"]
    for capacitance in (result.schmitt_cap, result.long_buffer_cap):
        hand = capacitance.hand
        lines.append(f"{capacitance.cell:14s}  {capacitance.up_f * 1e15:6.1f}  {capacitance.down_f * 1e15:6.1f}  "
                     f"{capacitance.mean_f * 1e15:6.1f}  {hand.total_f * 1e15:6.1f}  {hand.channel_f * 1e15:7.1f}  "
                     f"{hand.overlap_f * 1e15:7.2f}  {hand.wiring_f * 1e15:6.1f}  "
                     f"{hand.total_f / capacitance.mean_f:9.2f}  {hand.area_um2:15.2f}")
    lines.append(f"schmitt_buffer / long_buffer  {result.ratio:.3f}")
    return lines


# ==============================================================================
# command line
# ==============================================================================

def extract(cells=CELLS, config=SIGNOFF_CONFIG):
    command = ["signoff", "extract", config, *cells]
    try:
        done = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=EXTRACT_S)
    except FileNotFoundError:
        raise CellError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CellError(f"{' '.join(command)} gave no result within {EXTRACT_S} s") from None
    if done.returncode != 0:
        raise CellError(f"{' '.join(command)} exit status {done.returncode}: "
                        f"{(done.stdout + done.stderr).strip()[-400:]}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vernal_tick.studies.cell")
    parser.add_argument("--netlist-folder", default="build/extracted", type=pathlib.Path,
                        help="folder holding schmitt_buffer.spice and long_buffer.spice")
    parser.add_argument("--schmitt", type=pathlib.Path, help="Schmitt netlist, in place of the folder's")
    parser.add_argument("--long-buffer", type=pathlib.Path, help="long buffer netlist, in place of the folder's")
    parser.add_argument("--out", default="build/study/cell", type=pathlib.Path)
    parser.add_argument("--extract", action="store_true",
                        help=f"run signoff extract {SIGNOFF_CONFIG} {' '.join(CELLS)} first")
    parser.add_argument("--processes", type=int, default=None)
    args = parser.parse_args(argv)

    schmitt = args.schmitt or args.netlist_folder / f"{SCHMITT}.spice"
    long_buffer = args.long_buffer or args.netlist_folder / f"{LONG_BUFFER}.spice"
    try:
        if args.extract:
            extract()
        result = study(schmitt, long_buffer, args.out, args.processes)
    except (CellError, devices.SetupError) as error:
        print(f"cell: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
