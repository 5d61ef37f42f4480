# ==============================================================================
# model.py  period, levels and power of the Osc A ring
# ==============================================================================

import dataclasses
import math

import numpy as np
from scipy.optimize import brentq

from vernal_tick.sizing.design import LOAD_RULE, OUT_LOAD_F, STAGES

GAIN_LIMIT    = 2.0
MARGIN_LIMIT  = 0.150
ITERATIONS    = 6

# charge at which a node counts as released by its input, far under any node's
RELEASED_C    = 1e-30

# Ring nodes 1 to 4 carry a MIM load; node 5 drives the buffer and stage 1
BUFFER_NODE   = STAGES - 1


class ModelError(ValueError):
    pass


@dataclasses.dataclass
class Node:
    """Fall of one node: capacitance and net discharge current against its voltage."""
    voltage: np.ndarray
    capacitance: np.ndarray
    discharge: np.ndarray
    supply: np.ndarray

    def __post_init__(self):
        # seconds per volt of fall, infinite where the node is not discharged
        falling = self.discharge > 0
        self.rate = np.full(self.voltage.shape, np.inf)
        self.rate[falling] = self.capacitance[falling] / self.discharge[falling]

        pieces = 0.5 * (self.rate[1:] + self.rate[:-1]) * np.diff(self.voltage)
        self.time_from_top = np.concatenate([np.cumsum(pieces[::-1])[::-1], [0.0]])

    def time(self, voltage):
        """Time to fall from the top of the sweep to voltage."""
        return float(np.interp(voltage, self.voltage, self.time_from_top))

    def level_after(self, start, duration):
        """Voltage reached after falling for duration from start."""
        target = self.time(start) + duration
        finite = np.isfinite(self.time_from_top)
        voltage, time = self.voltage[finite], self.time_from_top[finite]
        if target >= time[0]:
            return float(voltage[0])
        # time falls as voltage rises, so interpolate on the reversed arrays
        return float(np.interp(target, time[::-1], voltage[::-1]))

    def charge(self, low, high):
        grid = np.linspace(low, high, 201)
        return float(np.trapezoid(np.interp(grid, self.voltage, self.capacitance), grid))

    def integral_over_fall(self, current, low, high):
        """Integral of a current against time while the node falls from high to low."""
        grid = np.linspace(low, high, 401)
        rate = np.interp(grid, self.voltage, self.rate)
        return float(np.trapezoid(current(grid) * rate, grid))


@dataclasses.dataclass
class Prediction:
    vdd: float
    trip: float
    gain: float
    buffer_trip: float
    low: list
    high: list
    delays: list
    period: float | None
    margin_low: float | None
    margin_high: float | None
    power: dict
    capacitance: dict
    flags: list

    @property
    def frequency(self):
        return None if self.period is None else 1.0 / self.period

    @property
    def margin(self):
        if self.margin_low is None:
            return None
        return min(self.margin_low, self.margin_high)


def locks(gain):
    """A stage gain of magnitude 2 or less lets the ring settle at its DC point."""
    return abs(gain) <= GAIN_LIMIT


def swing_short(margin):
    return margin < MARGIN_LIMIT


# ==============================================================================
# transfer curves
# ==============================================================================

def crossing(voltage, value, target):
    """Input at which a falling transfer curve crosses target, by root finding."""
    difference = lambda v: float(np.interp(v, voltage, value)) - target(v)
    low, high = float(voltage[0]), float(voltage[-1])
    if difference(low) <= 0 or difference(high) >= 0:
        raise ModelError("transfer curve does not cross its trip line inside the sweep")
    return brentq(difference, low, high, xtol=1e-7)


def slope(voltage, value, at):
    """Slope of a sampled curve at one voltage, from the samples either side."""
    index = int(np.searchsorted(voltage, at))
    index = min(max(index, 1), len(voltage) - 1)
    return float((value[index] - value[index - 1]) / (voltage[index] - voltage[index - 1]))


def stage_trip(voltage, output):
    trip = crossing(voltage, output, lambda v: v)
    return trip, slope(voltage, output, trip)


def buffer_trip(voltage, output, vdd):
    return crossing(voltage, output, lambda v: vdd / 2)


# ==============================================================================
# ring
# ==============================================================================

def charging(node, pull_up, opposing, start):
    """Time and net charge delivered to the next node as this node falls from start.

    Returns, at each step of the fall, the time taken and the charge that the
    next stage's pull-up has delivered against the next node's own discharge.
    """
    grid = node.voltage[node.voltage <= start][::-1]
    if grid.size < 2:
        raise ModelError("node starts below its sweep")
    grid = np.concatenate([[start], grid[grid < start]])
    rate = np.interp(grid, node.voltage, node.rate)
    steps = -np.diff(grid)
    time = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * steps)])
    net = np.maximum(pull_up(grid) - opposing, 0.0)

    # Past a voltage the node never reaches, time is infinite and so is the charge
    with np.errstate(invalid="ignore"):
        pieces = 0.5 * (net[1:] * rate[1:] + net[:-1] * rate[:-1]) * steps
    pieces = np.where(np.isnan(pieces), np.inf, pieces)
    delivered = np.concatenate([[0.0], np.cumsum(pieces)])
    return time, delivered


def _when(time, delivered, needed):
    """Time at which the delivered charge first reaches needed, or None."""
    reached = np.nonzero(delivered >= needed)[0]
    if reached.size == 0:
        return None
    index = int(reached[0])
    if not math.isfinite(time[index]):
        return None
    if index == 0:
        return float(time[0])
    fraction = (needed - delivered[index - 1]) / (delivered[index] - delivered[index - 1])
    value = float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return value if math.isfinite(value) else None


def opposing(node, level, held):
    """Discharge of a node at level, beyond that already in the pull-up table.

    The pull-up table is the stage's net output current with its output held at
    held, so it already holds the starved device's discharge at that level.
    """
    return float(np.interp(level, node.voltage, node.discharge) - np.interp(held, node.voltage, node.discharge))


def _stage(node, next_node, pull_up, start, next_low, next_target, held):
    """Release and delay of one stage, or None where the next node never rises.

    The release is the time from the start of this node's fall until the next
    node stops falling; the delay runs until the next node reaches next_target,
    so it holds the next node's rise as well as this node's fall.
    """
    time, delivered = charging(node, pull_up, opposing(next_node, next_low, held), start)
    release = _when(time, delivered, RELEASED_C)
    delay = _when(time, delivered, next_node.charge(next_low, next_target))
    if release is None or delay is None:
        return None
    return release, delay


def predict(data, ring_wiring_f, buffer_wiring_f):
    """Prediction for one point from the tables of reading.read_point, with the wiring of each node."""
    vdd = data.vdd
    sweeps, caps = data.sweeps, data.capacitance
    transfer, buffer = sweeps["transfer"], sweeps["buffer"]

    trip, gain = stage_trip(transfer.voltage, transfer.columns["v(out_t)"])
    flip = buffer_trip(buffer.voltage, buffer.columns["v(out_f)"], vdd)
    flags = []
    if locks(gain):
        flags.append("lock")

    def node(sweep, capacitance, prefix, wiring_f, gate_charge=None):
        voltage = sweep.voltage
        c = np.interp(voltage, caps["level"], capacitance) + wiring_f
        if gate_charge is not None:
            # buffer gates with their Miller charge, as charge per step of the node's grid
            charge = np.interp(voltage, gate_charge.voltage, gate_charge.columns["charge"])
            c = c + np.gradient(charge, voltage)
        return Node(voltage, c, -sweep.columns[f"i(vnode_{prefix})"], -sweep.columns[f"i(vdd_{prefix})"])

    ring = node(sweeps["ring_node"], caps["ring"], "r", ring_wiring_f)
    last = node(sweeps["buffer_node"], caps["buffer_node"], "b", buffer_wiring_f, data.buffer_charge)
    nodes = [ring] * (STAGES - 1) + [last]

    pull_up_sweep = sweeps["pull_up"]
    pull_up = lambda v: np.interp(v, pull_up_sweep.voltage, pull_up_sweep.columns["i(vout_u)"])
    hold = lambda v: np.interp(v, transfer.voltage, -transfer.columns["i(vdd_t)"])
    buffer_current = lambda v: np.interp(v, buffer.voltage, -buffer.columns["i(vdd_f)"])

    gate_f = float(np.mean(caps["buffer_gate"]))
    mim_f = float(np.mean(caps["mim"]))
    if mim_f < LOAD_RULE * gate_f:
        flags.append("load")
    capacitance = {"ring_ff": float(np.mean(ring.capacitance)) * 1e15,
                   "buffer_node_ff": float(np.mean(last.capacitance)) * 1e15,
                   "buffer_gate_ff": gate_f * 1e15, "mim_ff": mim_f * 1e15}

    high = [vdd] * STAGES
    low = [0.0] * STAGES
    delays = falls = None
    for _ in range(ITERATIONS):
        stages = []
        for k in range(STAGES):
            following = (k + 1) % STAGES
            stages.append(_stage(nodes[k], nodes[following], pull_up, high[k], low[following],
                                 max(trip, low[following]), vdd / 2))
        if any(stage is None for stage in stages):
            delays = None
            break
        releases = [stage[0] for stage in stages]
        delays = [stage[1] for stage in stages]
        falls = fall_times(delays, releases)
        low = [nodes[k].level_after(high[k], falls[k]) for k in range(STAGES)]
        high = [float(np.interp(low[(k - 1) % STAGES], transfer.voltage, transfer.columns["v(out_t)"]))
                for k in range(STAGES)]

    if delays is None:
        flags.append("stuck")
        return Prediction(vdd, trip, gain, flip, low, high, [], None, None, None, {}, capacitance, flags)

    period = sum(delays)
    margin_low = flip - low[BUFFER_NODE]
    margin_high = high[BUFFER_NODE] - flip
    if swing_short(min(margin_low, margin_high)):
        flags.append("swing")

    # supply charge over one period
    switching = sum(nodes[k].charge(low[k], high[k]) for k in range(STAGES))
    leakage = 0.0
    for k in range(STAGES):
        supply = lambda v, n=nodes[k]: np.interp(v, n.voltage, n.supply)
        leakage += nodes[k].integral_over_fall(supply, low[k], high[k])

        # While the output is high its input is still falling, and the starved
        # device leaks through the switch until the switch turns off.
        before = (k - 1) % STAGES
        leakage += nodes[before].integral_over_fall(hold, low[before], min(trip, high[before]))

    buffer_charge = _buffer_charge(nodes, low, high, falls, period, pull_up, buffer_current, vdd / 2)
    out_f = float(np.trapezoid(caps["out"], caps["level"]) / vdd) + OUT_LOAD_F
    output = out_f * vdd

    scale = vdd / period * 1e9
    power = {"ring_nw": switching * scale, "leakage_nw": leakage * scale,
             "buffer_nw": (buffer_charge + output) * scale}
    power["total_nw"] = sum(power.values())
    return Prediction(vdd, trip, gain, flip, low, high, delays, period, margin_low, margin_high,
                      power, capacitance, flags)


def fall_times(delays, releases):
    """Time each node falls: its own delay, the next-but-one's, then the release of its input."""
    return [delays[k] + delays[(k + 2) % STAGES] + releases[(k + 4) % STAGES] for k in range(STAGES)]


def _buffer_charge(nodes, low, high, falls, period, pull_up, buffer_current, held):
    """Buffer supply charge as its input falls, rises and then holds high."""
    k = BUFFER_NODE
    last, feeding = nodes[k], nodes[k - 1]
    charge = last.integral_over_fall(buffer_current, low[k], high[k])

    # Rise: node 4 keeps falling and stage 5 pulls node 5 up from its lowest level
    time, delivered = charging(feeding, pull_up, opposing(last, low[k], held), high[k - 1])
    average_f = last.charge(low[k], high[k]) / max(high[k] - low[k], 1e-9)
    level = low[k] + delivered / average_f
    begun = np.nonzero(delivered > 0)[0]
    ended = np.nonzero(level >= high[k])[0]
    rise_time = 0.0
    if begun.size and ended.size and ended[0] > begun[0]:
        first, final = int(begun[0]) - 1, int(ended[0])
        span = slice(max(first, 0), final + 1)
        current = buffer_current(np.minimum(level[span], high[k]))
        charge += float(np.trapezoid(current, time[span]))
        rise_time = float(time[final] - time[max(first, 0)])

    hold_time = max(period - falls[k] - rise_time, 0.0)
    charge += float(buffer_current(high[k])) * hold_time
    return charge
