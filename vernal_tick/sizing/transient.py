# ==============================================================================
# transient.py  schematic transient of the ring with its buffer
# ==============================================================================

import dataclasses
import pathlib
import re

from vernal_tick import devices
from vernal_tick.sizing import decks, runs
from vernal_tick.sizing.design import LOADED_NODES, MIM_MODEL, OUT_LOAD_F, STAGES

NETLISTS      = ("osc_a_stage", "long_buffer")
RAMP_S        = 100e-6
FIRST_RISE    = 3
PERIODS       = 4

# A step cap of 1/2000 of the run moved the frequency at fs, 0 C, 1.0 V by
# 2 % with the stop time; at 1/20000 it holds within 0.1 %.
MAX_STEPS     = 20000
FIGURE        = re.compile(r"^transient_(\w+)\s*=\s*(\S+)\s*$")
END_MARKER    = "transient_end"


class TransientError(ValueError):
    pass


class Stopped(TransientError):
    """OUT rose fewer times than the counted periods need."""

    def __init__(self, rises, settled_low):
        super().__init__(f"OUT rose {rises:g} times, under the {FIRST_RISE + PERIODS} needed "
                         f"(node {STAGES} no lower than {settled_low:.3f} V over the second half of the run)")
        self.rises = rises
        self.settled_low = settled_low


@dataclasses.dataclass
class Result:
    frequency: float
    power_nw: float
    low_v: float
    seconds: float


def deck(design, point, library, netlist_folder, stop_s, gmin="1e-18"):
    """The cells, four MIM loads, wiring and the bench load.

    The cells come from their committed netlists, or, with no netlist folder,
    from the design's own sizes under the same names and ports.
    """
    vdd = f"{point.vdd:g}"
    lines = [f"* ring transient {point.corner} {point.temperature:g} C {vdd} V gmin {gmin}",
             f".lib {library} {point.corner}",
             f".options gmin={gmin} reltol=1e-4",
             f".temp {point.temperature:g}"]
    if netlist_folder is None:
        lines += [decks.subcircuit(NETLISTS[0], design.stage_devices()),
                  decks.subcircuit(NETLISTS[1], design.buffer_devices())]
    else:
        folder = pathlib.Path(netlist_folder).resolve()
        lines += [f".include {folder / name}.spice" for name in NETLISTS]

    lines += [f"vdd vdd 0 pwl(0 0 {RAMP_S:g} {vdd})"]
    for k in range(1, STAGES + 1):
        before = STAGES if k == 1 else k - 1
        lines.append(f"xs{k} n{before} n{k} vdd 0 osc_a_stage")
        wiring = design.buffer_wiring_f() if k == STAGES else design.ring_wiring_f()
        lines.append(f"cw{k} n{k} 0 {wiring:.6g}")
    for k in range(1, LOADED_NODES + 1):
        lines.append(f"xc{k} n{k} 0 {MIM_MODEL} w={design.load.w:g} l={design.load.l:g}")
    lines += ["xbuf n5 out vdd 0 long_buffer", f"cload out 0 {OUT_LOAD_F:g}"]

    last = FIRST_RISE + PERIODS
    half = point.vdd / 2
    lines += [
        ".control",
        "set num_threads=1",
        f"tran {stop_s / MAX_STEPS:g} {stop_s:g} 0 {stop_s / MAX_STEPS:g} uic",

        # rises of OUT counted first, so that a ring that stops prints its count
        # and not a failed measurement
        "let samples = length(time)",
        "let earlier = v(out)[0, samples - 2]",
        "let later = v(out)[1, samples - 1]",
        f"let transient_rises = floor(mean((earlier lt {half:g}) and (later ge {half:g})) * (samples - 1) + 0.5)",
        f"meas tran settled min v(n{STAGES}) from={stop_s / 2:g}",
        'echo "transient_rises = $&transient_rises"',
        'echo "transient_settled_low = $&settled"',
        f"if transient_rises ge {last}",
        f"  meas tran first when v(out)={half:g} rise={FIRST_RISE}",
        f"  meas tran final when v(out)={half:g} rise={last}",
        "  meas tran charge integ i(vdd) from=first to=final",
        f"  meas tran lowest min v(n{STAGES}) from=first to=final",
        f"  let transient_frequency = {PERIODS}/(final-first)",
        f"  let transient_power = -charge/(final-first)*{vdd}*1e9",
        '  echo "transient_frequency = $&transient_frequency"',
        '  echo "transient_power = $&transient_power"',
        '  echo "transient_low = $&lowest"',
        "end",
        f'echo "{END_MARKER}"',
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read(text):
    """Frequency, power and lowest level of the buffer's input, or TransientError."""
    figures = {}
    for line in text.splitlines():
        if runs.FATAL_LINE.search(line):
            raise TransientError(f"ngspice: {line.strip()}")
        match = FIGURE.match(line.strip())
        if match:
            name, value = match.groups()
            if name in figures:
                raise TransientError(f"{name} printed twice")
            try:
                figures[name] = float(value)
            except ValueError:
                raise TransientError(f"unreadable {name} {value!r}") from None
    if END_MARKER not in text.split():
        raise TransientError("output ends before the end marker")
    for name in ("rises", "settled_low"):
        if name not in figures:
            raise TransientError(f"no {name} printed")
    if figures["rises"] < FIRST_RISE + PERIODS:
        if any(name in figures for name in ("frequency", "power", "low")):
            raise TransientError(f"figures printed with only {figures['rises']:g} rises of OUT")
        raise Stopped(figures["rises"], figures["settled_low"])
    for name in ("frequency", "power", "low"):
        if name not in figures:
            raise TransientError(f"no {name} printed with {figures['rises']:g} rises of OUT")
    for name in ("frequency", "power"):
        if not figures[name] > 0:
            raise TransientError(f"{name} {figures[name]} is not positive")
    return figures["frequency"], figures["power"], figures["low"]


def job(design, point, folder, netlist_folder, expected_period, gmin="1e-18"):
    """A transient long enough for the counted rises at the expected period."""
    stop = RAMP_S + (FIRST_RISE + PERIODS + 2) * expected_period * 1.5
    text = deck(design, point, devices.model_library(), netlist_folder, stop, gmin)
    return runs.Job(pathlib.Path(folder), text)


def run_many(jobs, processes=None, stopped_ok=False):
    """Result of each job; with stopped_ok, a ring that stops gives its Stopped in place of a Result."""
    results = []
    for outcome in runs.run_all(jobs, processes):
        try:
            results.append(Result(*read(outcome.text), outcome.seconds))
        except Stopped as stopped:
            if not stopped_ok:
                raise
            results.append(stopped)
    return results


def run(design, point, folder, netlist_folder, expected_period, gmin="1e-18"):
    return run_many([job(design, point, folder, netlist_folder, expected_period, gmin)], processes=1)[0]
