# ==============================================================================
# estimate.py  hand estimate of the period jitter
# ==============================================================================

import math
import pathlib
import tempfile

from vernal_tick import devices
from vernal_tick.jitter import noise
from vernal_tick.jitter.noise import NoiseError

# ring nodes in stage order, as the extracted netlist names them
NODES = ("xring_n1", "xring_n2", "xring_n3", "xring_n4", "ring")

FREQUENCY_HZ  = 1e6
MARKER        = "node_capacitance"


# ==============================================================================
# node capacitance
# ==============================================================================

def capacitance_deck(netlist, node, level, vdd, corner, temperature, library):
    """The block at a fixed supply with one node held at level; C is the imaginary part of its admittance over w.

    At 1 MHz the stages' conductances (nanosiemens and less) are far under
    the node's susceptance, so what the source sees is the node's capacitance
    with its neighbours settled where a fall through that level leaves them.
    """
    return "\n".join([
        f"* capacitance of {node} at {level:.4g} V",
        f".lib {library} {corner}",
        ".option gmin=1e-18",
        f".temp {temperature:g}",
        f".include {netlist}",
        f"vsupply VDD 0 {vdd:g}",
        "xdut VDD 0 OUT wake_osc",
        "cload OUT 0 10f",
        f"vforce xdut.{node} 0 dc {level:.6g} ac 1",
        ".control",
        "set num_threads=1",
        "op",
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        "let farads = imag(-i(vforce)) / (2 * pi * frequency)",
        f'echo "{MARKER} $&farads"',
        "quit",
        ".endc",
        ".end",
        "",
    ])


def read_capacitance(log):
    farads = noise.read_marker(log, MARKER, "capacitance")
    if farads <= 0:
        raise NoiseError(f"capacitance {farads:g} F is not positive")
    return farads


def capacitance(netlist, node, level, vdd, corner, temperature):
    netlist = pathlib.Path(netlist).resolve()
    if not netlist.is_file():
        raise NoiseError(f"no netlist {netlist}")
    library = devices.model_library()
    with tempfile.TemporaryDirectory() as scratch:
        deck = capacitance_deck(netlist, node, level, vdd, corner, temperature, library)
        return read_capacitance(noise.run_deck(deck, node, pathlib.Path(scratch)))


# ==============================================================================
# estimate
# ==============================================================================

def fall_times(capacitances, swing, current):
    """Time of each node's fall from VDD through swing to the next trip point, at a constant current."""
    if not (math.isfinite(swing) and swing > 0):
        raise NoiseError(f"swing {swing!r} V is not positive")
    if not (math.isfinite(current) and current > 0):
        raise NoiseError(f"current {current!r} A is not positive")
    if not capacitances:
        raise NoiseError("no node capacitance")
    for farads in capacitances:
        if not (math.isfinite(farads) and farads > 0):
            raise NoiseError(f"capacitance {farads!r} F is not positive")
    return [farads * swing / current for farads in capacitances]


def period_jitter_ppm(density, current, falls, period=None):
    """Standard deviation of the period over the period, from the noise charge of every slow fall.

    A one-sided density S integrated over a fall of length T gives a charge
    variance S T / 2, and so a time variance S T / (2 I^2). The falls are
    independent, so their variances add. The period is the sum of the falls
    unless one is given.
    """
    if not (math.isfinite(density) and density > 0):
        raise NoiseError(f"density {density!r} A^2/Hz is not positive")
    if not (math.isfinite(current) and current > 0):
        raise NoiseError(f"current {current!r} A is not positive")
    if not falls or any(not (math.isfinite(fall) and fall > 0) for fall in falls):
        raise NoiseError(f"fall times {falls!r} are not all positive")
    if period is None:
        period = sum(falls)
    if not (math.isfinite(period) and period > 0):
        raise NoiseError(f"period {period!r} s is not positive")
    variance = sum(density * fall / 2 for fall in falls) / current ** 2
    return 1e6 * math.sqrt(variance) / period
