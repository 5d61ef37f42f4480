# ==============================================================================
# reading.py  second reading of the CACE runs' raw vectors
# ==============================================================================

import dataclasses
import math
import pathlib
from typing import NamedTuple

import numpy as np
from spicelib import RawRead

TIME          = "time"
OUT           = "v(out)"
CURRENT       = "i(vsupply)"
SUPPLY        = "v(vdd)"
VECTORS       = (TIME, OUT, CURRENT, SUPPLY)
PLOT          = "transient analysis"
BINARY        = b"\nBinary:\n"

SUPPLY_TOL_V  = 1e-3
RAMP_END      = 0.999
LOW           = 0.1
HALF          = 0.5
TOP           = 0.9
LEAST_PERIODS = 4
PERIOD_SPREAD = 0.25
LIMIT_PCT     = 1.0


class ReadingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Reading:
    freq_hz: float
    power_w: float
    periods: int
    window_s: tuple[float, float]
    supply_v: float


class Comparison(NamedTuple):
    freq_pct: float
    power_pct: float
    agrees: bool


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


# ------------------------------------------------------------------------------
# Raw file
# ------------------------------------------------------------------------------

def vectors(raw_path):
    """{name: samples} of the transient plot of an ngspice rawfile, for the names in VECTORS."""
    path = pathlib.Path(raw_path)
    if not path.is_file():
        raise ReadingError(f"{path}: no raw file")

    # spicelib raises many kinds of error on a damaged file (its own, KeyError,
    # ValueError, IndexError, UnicodeDecodeError), so every one of them is
    # caught and raised again as a failed reading.
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        if raw.get_nr_plots() != 1:
            raise ReadingError(f"{path}: {raw.get_nr_plots()} plots, expected one transient plot")
        plot = raw.plots[0]
        if plot.get_plot_name().strip().lower() != PLOT:
            raise ReadingError(f"{path}: a plot of {plot.get_plot_name()!r}, expected a transient plot")
        names = {name.lower(): name for name in plot.get_trace_names()}
        missing = [name for name in VECTORS if name not in names]
        if missing:
            raise ReadingError(f"{path}: no {', '.join(missing)} vector in the raw file")
        found = {name: np.array(plot.get_wave(names[name]), dtype=float) for name in VECTORS}
        points, width = plot.nPoints, plot.nVariables * (16 if "complex" in plot.flags else 8)
        binary = plot.raw_type == "binary:"
    except ReadingError:
        raise
    except Exception as error:
        raise ReadingError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from error

    # file size
    # spicelib passes over bytes that it cannot parse after a plot, so a
    # binary file must end exactly where the data of its one plot ends.
    if binary:
        data = path.read_bytes()
        begin = data.find(BINARY)
        if begin < 0 or len(data) != begin + len(BINARY) + points * width:
            raise ReadingError(f"{path}: {len(data)} bytes, which is not a header and {points} rows "
                               f"of {width} bytes")

    # sample checks
    lengths = {len(samples) for samples in found.values()}
    if len(lengths) != 1 or lengths.pop() < 2:
        raise ReadingError(f"{path}: vectors of {sorted(len(samples) for samples in found.values())} samples")
    for name, samples in found.items():
        if not np.all(np.isfinite(samples)):
            raise ReadingError(f"{path}: {name} holds samples that are no numbers")
    time = found[TIME]
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ReadingError(f"{path}: time does not run forward")
    return found


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def rises(time, out, vdd, start):
    """Indices k of the counted rises of OUT through VDD/2, each between samples k - 1 and k.

    A rise counts only where OUT has been under LOW of VDD since the last
    counted rise (or since start) and reaches TOP of VDD before it next falls
    through VDD/2, so that a glitch through the mid-level is no period.
    """
    low, half, top = LOW * vdd, HALF * vdd, TOP * vdd
    before, after = out[:-1], out[1:]
    crossings = np.flatnonzero((before < half) & (after >= half)) + 1
    falls = np.flatnonzero((before >= half) & (after < half)) + 1
    lows = np.flatnonzero(out < low)
    tops = np.flatnonzero(out >= top)

    counted = []
    armed_from = start
    for k in crossings[crossings - 1 >= start]:
        position = np.searchsorted(lows, armed_from)
        if position == len(lows) or lows[position] > k - 1:
            continue
        top_at = np.searchsorted(tops, k)
        fall_at = np.searchsorted(falls, k + 1)
        if top_at == len(tops):
            continue
        if fall_at < len(falls) and falls[fall_at] < tops[top_at]:
            continue
        counted.append(int(k))
        armed_from = k
    return counted


def crossing(time, values, k, level):
    """Share of the way from sample k - 1 to k at which values pass level, and the time there."""
    share = (level - values[k - 1]) / (values[k] - values[k - 1])
    return share, time[k - 1] + share * (time[k] - time[k - 1])


def read(raw_path, vdd):
    """OUT's frequency and the supply power over whole periods, read from a CACE run's raw vectors at supply vdd (V)."""
    if not positive(vdd):
        raise ReadingError(f"supply {vdd!r} is no voltage")
    found = vectors(raw_path)
    time, out, current, supply = (found[name] for name in VECTORS)

    # supply check
    supply_v = float(supply[-1])
    if abs(supply_v - vdd) > SUPPLY_TOL_V:
        raise ReadingError(f"{raw_path}: v(vdd) ends at {supply_v:.6g} V, but the condition's supply is {vdd:g} V")

    # start after the ramp
    # OUT follows VDD up the ramp, so counting starts where OUT is first low
    # after the ramp has ended.
    ramp_end = int(np.argmax(supply >= RAMP_END * supply_v))
    lows = np.flatnonzero((out < LOW * vdd) & (np.arange(len(out)) >= ramp_end))
    if len(lows) == 0:
        raise ReadingError(f"{raw_path}: OUT is never under {100 * LOW:g} % of VDD after the supply ramp "
                           f"(ends at {time[ramp_end]:.6g} s)")

    # window
    # The first counted rise is start-up and opens no period.
    counted = rises(time, out, vdd, int(lows[0]))[1:]
    if len(counted) < LEAST_PERIODS + 1:
        raise ReadingError(f"{raw_path}: {len(counted)} rises of OUT after start-up, "
                           f"{LEAST_PERIODS + 1} needed for {LEAST_PERIODS} whole periods")
    edges = [crossing(time, out, k, HALF * vdd) for k in counted]
    times = np.array([at for _, at in edges])
    periods = len(counted) - 1
    first, last = float(times[0]), float(times[-1])
    span = last - first
    if span <= 0:
        raise ReadingError(f"{raw_path}: window of {span:.6g} s")

    # period check
    durations = np.diff(times)
    median = float(np.median(durations))
    if not median > 0:
        raise ReadingError(f"{raw_path}: median period of {median:.6g} s")
    spread = np.abs(durations / median - 1)
    worst = int(np.argmax(spread))
    if spread[worst] > PERIOD_SPREAD:
        raise ReadingError(f"{raw_path}: period {worst + 1} of the window lasts {durations[worst]:.6g} s, "
                           f"{100 * (durations[worst] / median - 1):+.1f} % from the median {median:.6g} s")

    # supply charge
    # ngspice's source current is negative while the source delivers charge.
    (first_share, _), (last_share, _) = edges[0], edges[-1]
    begin, end = counted[0], counted[-1]
    at_first = current[begin - 1] + first_share * (current[begin] - current[begin - 1])
    at_last = current[end - 1] + last_share * (current[end] - current[end - 1])
    instants = np.concatenate(([first], time[begin:end], [last]))
    currents = np.concatenate(([at_first], current[begin:end], [at_last]))
    charge = -float(np.sum(0.5 * (currents[1:] + currents[:-1]) * np.diff(instants)))
    if not charge > 0:
        raise ReadingError(f"{raw_path}: the supply delivered {charge:.6g} C over the window, "
                           f"so i(vsupply) has the wrong sign")

    return Reading(freq_hz=periods / span, power_w=vdd * charge / span, periods=periods,
                   window_s=(first, last), supply_v=supply_v)


def compare(reading, freq_hz, power_w, limit_pct=LIMIT_PCT):
    """Differences of the reading from the given figures in percent, signed, and whether both are within limit_pct."""
    for name, value in (("freq_hz", freq_hz), ("power_w", power_w), ("limit_pct", limit_pct)):
        if not positive(value):
            raise ReadingError(f"{name} {value!r} is no figure to compare against")
    freq_pct = 100 * (reading.freq_hz / freq_hz - 1)
    power_pct = 100 * (reading.power_w / power_w - 1)
    return Comparison(freq_pct, power_pct, abs(freq_pct) <= limit_pct and abs(power_pct) <= limit_pct)
