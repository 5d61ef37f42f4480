# ==============================================================================
# reading.py  tables of one sizing point from ngspice output
# ==============================================================================

import dataclasses
import pathlib

import numpy as np

from vernal_tick.sizing.decks import BEGIN_MARKER, CHARGE_FILE, CHARGE_VECTORS, END_MARKER, SWEEPS
from vernal_tick.sizing.runs import FATAL_LINE

CAP_FIELDS = ("level", "ring", "buffer_node", "out", "buffer_gate", "mim")
MIN_CHARGE_ROWS = 200


class ReadError(ValueError):
    pass


@dataclasses.dataclass
class Sweep:
    """A dc sweep: the swept voltage and one column per written vector."""
    voltage: np.ndarray
    columns: dict


@dataclasses.dataclass
class PointData:
    vdd: float
    sweeps: dict
    capacitance: dict
    buffer_charge: Sweep


def read_sweep(path, vectors, vdd, step):
    table = _table(path, vectors, "v-sweep")
    file_name = pathlib.Path(path).name
    expected = int(round(vdd / step)) + 1
    if table.shape[0] != expected:
        raise ReadError(f"{file_name}: {table.shape[0]} rows, expected {expected}")
    voltage = table[:, 0]
    if abs(voltage[0]) > step / 10 or abs(voltage[-1] - vdd) > step / 10:
        raise ReadError(f"{file_name}: sweep runs from {voltage[0]} to {voltage[-1]}, not 0 to {vdd}")
    if np.any(np.abs(np.diff(voltage) - step) > step / 10):
        raise ReadError(f"{file_name}: uneven sweep steps")
    return Sweep(voltage, {vector: table[:, index + 1] for index, vector in enumerate(vectors)})


def _table(path, vectors, scale):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReadError(f"{path.name}: missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ReadError(f"{path.name}: empty")
    if lines[0] != [scale] + list(vectors):
        raise ReadError(f"{path.name}: columns {lines[0]} are not {[scale] + list(vectors)}")
    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise ReadError(f"{path.name}: unreadable number ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(lines[0]):
        raise ReadError(f"{path.name}: rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise ReadError(f"{path.name}: a value is not finite")
    return table


def read_charge(path, vdd):
    """Buffer input charge against its input voltage, from the slow falling ramp.

    Returns a Sweep over rising voltage whose column 'charge' is the charge that
    the input has taken, zero at 0 V.
    """
    table = _table(path, CHARGE_VECTORS, "time")
    name = pathlib.Path(path).name
    if table.shape[0] < MIN_CHARGE_ROWS:
        raise ReadError(f"{name}: {table.shape[0]} rows, expected at least {MIN_CHARGE_ROWS}")
    time, voltage, current = table[:, 0], table[:, 1], table[:, 2]
    # wrdata prints ten digits, so two steps closer than that share one time
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ReadError(f"{name}: time does not rise")
    if abs(voltage[0] - vdd) > 1e-3 or abs(voltage[-1]) > 1e-3 or np.any(np.diff(voltage) > 1e-9):
        raise ReadError(f"{name}: input does not fall from {vdd} V to 0 V")

    # The source's current flows out of the gate as the input falls
    taken = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    charge = taken[-1] - taken
    order = np.argsort(voltage, kind="stable")
    voltage, charge = voltage[order], charge[order]
    keep = np.concatenate([[True], np.diff(voltage) > 0])
    return Sweep(voltage[keep], {"charge": charge[keep]})


def read_capacitance(text, levels):
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "cap":
            if len(fields) != 1 + len(CAP_FIELDS):
                raise ReadError(f"capacitance line with {len(fields) - 1} fields: {line.strip()!r}")
            try:
                rows.append([float(value) for value in fields[1:]])
            except ValueError:
                raise ReadError(f"unreadable capacitance line {line.strip()!r}") from None
    if len(rows) != len(levels):
        raise ReadError(f"{len(rows)} capacitance lines, expected {len(levels)}")

    table = np.array(rows)
    if not np.allclose(table[:, 0], levels, atol=1e-6):
        raise ReadError(f"capacitance levels {table[:, 0].tolist()} are not {list(levels)}")
    values = table[:, 1:]
    if not np.all(np.isfinite(values)):
        raise ReadError("a capacitance is not finite")

    # A long PMOS in saturation gives the output node a small negative drain
    # capacitance at the rail, so only its mean must be positive.
    for index, name in enumerate(CAP_FIELDS[1:]):
        column = values[:, index]
        if (np.mean(column) if name == "out" else np.min(column)) <= 0:
            raise ReadError(f"{name} capacitance is not positive")
    return {name: table[:, index] for index, name in enumerate(CAP_FIELDS)}


def point_section(text, point):
    """The lines that one point printed in the output of its corner's run.

    A fatal line anywhere in the run fails every point of it.
    """
    for line in text.splitlines():
        if FATAL_LINE.search(line):
            raise ReadError(f"ngspice: {line.strip()}")
    lines = [line.strip() for line in text.splitlines()]
    begin, end = f"{BEGIN_MARKER} {point.name}", f"{END_MARKER} {point.name}"
    for marker in (begin, end):
        if lines.count(marker) > 1:
            raise ReadError(f"{point.name}: {marker.split()[0]} printed {lines.count(marker)} times")
    if begin not in lines:
        raise ReadError(f"{point.name}: no begin marker in the run's output")
    if end not in lines or lines.index(end) < lines.index(begin):
        raise ReadError(f"{point.name}: output ends before the end marker")
    return "\n".join(lines[lines.index(begin) + 1:lines.index(end)])


def read_point(folder, point, text, sweeps=SWEEPS):
    """Every table of one point: files from its folder, capacitance lines from text."""
    folder = pathlib.Path(folder)
    tables = {file: read_sweep(folder / f"{file}.txt", vectors, point.vdd, step)
              for file, _, step, vectors in sweeps}
    capacitance = read_capacitance(text, point.levels())
    buffer_charge = read_charge(folder / f"{CHARGE_FILE}.txt", point.vdd)
    return PointData(point.vdd, tables, capacitance, buffer_charge)
