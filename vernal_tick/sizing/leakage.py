# ==============================================================================
# leakage.py  starved NMOS off-current against channel length
# ==============================================================================

import argparse
import csv
import dataclasses
import math
import pathlib
import sys
import time

from vernal_tick import devices
from vernal_tick.primitives.mos import Mos
from vernal_tick.sizing import decks, grid, runs
from vernal_tick.sizing.runs import FATAL_LINE

MODEL        = "nfet_01v8"
WIDTH_UM     = 10.0
LENGTHS_UM   = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0)
DRAIN_V      = 0.6
TEMPERATURES = (0, 27, 60)
END_MARKER   = "leakage_end"
LENGTH_TOLERANCE_UM = 1e-6


class LeakageError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Condition:
    corner: str
    temperature: float

    @property
    def name(self):
        return f"{self.corner}_{self.temperature:g}c"


@dataclasses.dataclass
class Row:
    condition: Condition
    currents: dict
    seconds: float

    def per_um(self):
        """Off-current per um of width, pA/um, by length."""
        return {length: current / WIDTH_UM * 1e12 for length, current in self.currents.items()}


def conditions():
    return [Condition(corner, temperature) for corner in grid.CORNERS for temperature in TEMPERATURES]


def mosfets():
    return [Mos(f"m{index}", MODEL, WIDTH_UM, length, 1, f"d{index}", "0", "0", "0")
            for index, length in enumerate(LENGTHS_UM)]


# ==============================================================================
# deck and output
# ==============================================================================

def deck(condition, library):
    lines = [f"* off-current of {MODEL} W={WIDTH_UM:g} against L, {condition.corner} {condition.temperature:g} C, "
             f"VGS 0 V, VDS {DRAIN_V:g} V",
             f".lib {library} {condition.corner}",
             f".options {decks.OPTIONS}",
             f".temp {condition.temperature:g}",
             ""]
    control = ["set num_threads=1", "op"]
    for index, device in enumerate(mosfets()):
        lines += [decks.device_line(device), f"vd{index} {device.d} 0 {DRAIN_V:g}"]

        # The source's branch current runs from its + node into it, so the
        # current into the drain is its negative.
        control += [f"let leak{index} = -i(vd{index})", f'echo "leak {device.l:g} $&leak{index}"']
    control += [f'echo "{END_MARKER}"', "quit"]
    return "\n".join(lines + ["", ".control", *control, ".endc", ".end", ""])


def _known_length(text):
    try:
        value = float(text)
    except ValueError:
        return None
    for length in LENGTHS_UM:
        if abs(value - length) < LENGTH_TOLERANCE_UM:
            return length
    return None


def read(text):
    """Drain current of every length, A, or LeakageError naming the first fault."""
    lines = text.splitlines()
    for line in lines:
        if FATAL_LINE.search(line):
            raise LeakageError(f"ngspice: {line.strip()}")
    if END_MARKER not in text.split():
        raise LeakageError("output ends before the end marker")

    currents = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != "leak":
            continue
        if len(fields) != 3:
            raise LeakageError(f"leakage line with {len(fields) - 1} fields: {line.strip()!r}")
        length = _known_length(fields[1])
        if length is None:
            raise LeakageError(f"leakage line of an unknown length: {line.strip()!r}")
        if length in currents:
            raise LeakageError(f"L {length:g} um printed twice")
        try:
            current = float(fields[2])
        except ValueError:
            raise LeakageError(f"unreadable current at L {length:g} um: {fields[2]!r}") from None
        if not math.isfinite(current):
            raise LeakageError(f"current at L {length:g} um is not finite")
        if current <= 0:
            raise LeakageError(f"current at L {length:g} um is not positive ({current:g} A)")
        currents[length] = current

    missing = [f"{length:g}" for length in LENGTHS_UM if length not in currents]
    if missing:
        raise LeakageError(f"no current printed at L {', '.join(missing)} um")
    return {length: currents[length] for length in LENGTHS_UM}


def greatest_length(currents):
    """The length of the greatest current; a tie goes to the shorter length."""
    return max(sorted(currents), key=lambda length: currents[length])


# ==============================================================================
# runs
# ==============================================================================

def evaluate(folder, processes=None, cache=None, chosen=None):
    """Off-currents at every condition; a refused size raises before any run."""
    for device in mosfets():
        devices.validate(device.model, device.w, device.l, device.nf, cache=cache)

    library = devices.model_library()
    folder = pathlib.Path(folder)
    chosen = conditions() if chosen is None else list(chosen)
    jobs = [runs.Job(folder / condition.name, deck(condition, library)) for condition in chosen]
    outcomes = runs.run_all(jobs, processes)

    rows = []
    for condition, outcome in zip(chosen, outcomes):
        try:
            currents = read(outcome.text)
        except LeakageError as error:
            raise LeakageError(f"{outcome.folder}: {error}") from None
        rows.append(Row(condition, currents, outcome.seconds))
    return rows


# ==============================================================================
# table, CSV and document
# ==============================================================================

def lines(rows):
    """One line a row: corner, temperature, pA/um by length, length of greatest leakage."""
    found = []
    for row in rows:
        per_um = row.per_um()
        found.append([row.condition.corner, f"{row.condition.temperature:g}"]
                     + [f"{per_um[length]:.3g}" for length in LENGTHS_UM]
                     + [f"{greatest_length(row.currents):g}"])
    return found


def header():
    return ["corner", "temp_c"] + [f"{length:g}" for length in LENGTHS_UM] + ["greatest_l"]


def table(rows):
    return grid.text_table([header()] + lines(rows))


def write_csv(rows, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "temp_c", "l_um", "drain_a", "pa_per_um"])
        for row in rows:
            per_um = row.per_um()
            for length in LENGTHS_UM:
                writer.writerow([row.condition.corner, f"{row.condition.temperature:g}", f"{length:g}",
                                 f"{row.currents[length]:.6g}", f"{per_um[length]:.6g}"])


def write_doc(path, rows):
    text = [".. written by python3 -m vernal_tick.sizing.leakage (make sizing-leakage); do not edit", ""]
    title = (f"The off-current of one sky130_fd_pr__{MODEL} of W = {WIDTH_UM:g} um (nf = 1) is given below in "
             f"pA per um of width at VGS = 0 and VDS = {DRAIN_V:g} V with gmin 1e-18, with the junction areas that "
             "xschem gives. The columns are the channel lengths in um, and the last column is the length of "
             "greatest leakage at that corner and temperature.")
    columns = ["corner", "temp C"] + [f"L {length:g}" for length in LENGTHS_UM] + ["greatest at L"]
    text += grid.rst_table(title, columns, lines(rows))
    pathlib.Path(path).write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vernal_tick.sizing.leakage")
    parser.add_argument("--out", default="build/sizing/leakage", type=pathlib.Path)
    parser.add_argument("--processes", type=int, default=None)
    parser.add_argument("--doc", type=pathlib.Path, help="write the table as reStructuredText here")
    args = parser.parse_args(argv)

    started = time.monotonic()
    rows = evaluate(args.out, args.processes)
    print(table(rows))
    print(f"{len(rows)} runs in {time.monotonic() - started:.1f} s")
    write_csv(rows, args.out / "leakage.csv")
    if args.doc:
        write_doc(args.doc, rows)
        print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
