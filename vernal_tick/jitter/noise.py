# ==============================================================================
# noise.py  drain current noise of one device from ngspice .noise
# ==============================================================================

import dataclasses
import math
import os
import pathlib
import re
import subprocess
import tempfile

import numpy as np

from vernal_tick import devices

RUN_TIMEOUT_S     = 120
POINTS_PER_DECADE = 10
SWEEP_HZ          = (1.0, 1e6)
CURRENT_MARKER    = "noise_drain_current"

# densities over the band may spread by this ratio and still count as flat
FLAT_RATIO        = 1.5


class NoiseError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Bias:
    """A device held at one operating point by ideal sources."""
    name: str
    model: str
    width: float
    length: float
    fingers: int
    drain: float
    gate: float
    source: float = 0.0
    body: float = 0.0


@dataclasses.dataclass(frozen=True)
class Density:
    """Drain current noise density (A^2/Hz, one-sided) and DC drain current (A)."""
    bias: Bias
    density: float
    current: float
    spread: float

    @property
    def shot(self):
        return 2 * 1.602176634e-19 * abs(self.current)


# ==============================================================================
# deck
# ==============================================================================

def deck(bias, corner, temperature, library, spectrum):
    """The device with a 0 V meter in its drain; a CCVS of 1 ohm turns the meter's current into the output noise."""
    start, stop = SWEEP_HZ
    return "\n".join([
        f"* drain current noise of {bias.name} at {corner}, {temperature:g} C",
        f".lib {library} {corner}",
        ".option gmin=1e-18",
        f".temp {temperature:g}",
        f"vd d 0 {bias.drain:.6g}",
        f"vg g 0 {bias.gate:.6g} ac 1",
        f"vs s 0 {bias.source:.6g}",
        f"vb b 0 {bias.body:.6g}",
        "vmeter d dm 0",
        f"xm dm g s b sky130_fd_pr__{bias.model} L={bias.length:g} W={bias.width * bias.fingers:g} nf={bias.fingers}",
        "+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'",
        "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'",
        "+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1",
        "hsense out 0 vmeter 1",
        ".control",
        "set num_threads=1",
        "op",
        f'echo "{CURRENT_MARKER} $&i(vmeter)"',
        f"noise v(out) vg dec {POINTS_PER_DECADE} {start:g} {stop:g}",
        "setplot noise1",
        f"wrdata {spectrum} onoise_spectrum",
        "quit",
        ".endc",
        ".end",
        "",
    ])


# ==============================================================================
# reading
# ==============================================================================

def read_marker(log, marker, what):
    """The one number that a deck echoes after its marker."""
    pattern = re.compile(rf"^\s*{marker}\s+(\S+)\s*$")
    found = [match.group(1) for match in map(pattern.match, log.splitlines()) if match]
    if len(found) != 1:
        raise NoiseError(f"expected one {marker} line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise NoiseError(f"unreadable {what} {found[0]!r}") from None
    if not math.isfinite(value):
        raise NoiseError(f"{what} {found[0]} is not finite")
    return value


def read_current(log):
    return read_marker(log, CURRENT_MARKER, "drain current")


def read_spectrum(path):
    """(frequency, density in A/sqrt(Hz)) from wrdata's two columns; every line must parse."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no noise spectrum was written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise NoiseError(f"{path}:{number}: expected two columns, found {len(fields)}")
        try:
            frequency, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise NoiseError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
        if not (math.isfinite(frequency) and math.isfinite(value)) or frequency <= 0 or value < 0:
            raise NoiseError(f"{path}:{number}: {line.strip()!r} is not a frequency and a density")
        rows.append((frequency, value))
    if len(rows) < 2:
        raise NoiseError(f"{path}: {len(rows)} spectrum rows, too few")
    frequency = np.array([row[0] for row in rows])
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies do not rise")
    return frequency, np.array([row[1] for row in rows])


def flat_density(frequency, spectrum, band):
    """Geometric mean of the squared density over the band, and the ratio of its largest to least value there."""
    low, high = band
    if not 0 < low < high:
        raise NoiseError(f"band {low:g} Hz to {high:g} Hz is not a band")
    if frequency[0] > low or frequency[-1] < high:
        raise NoiseError(f"spectrum {frequency[0]:g} Hz to {frequency[-1]:g} Hz "
                         f"does not cover the band {low:g} Hz to {high:g} Hz")
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 3:
        raise NoiseError(f"fewer than three spectrum points in {low:g} Hz to {high:g} Hz")
    power = spectrum[inside] ** 2
    if np.any(power <= 0):
        raise NoiseError(f"zero density inside {low:g} Hz to {high:g} Hz")
    spread = float(power.max() / power.min())
    if spread > FLAT_RATIO:
        raise NoiseError(f"density spreads {spread:.3g} times over {low:g} Hz to {high:g} Hz, "
                         f"more than {FLAT_RATIO:g}, so it is not flat there")
    # log-spaced points, each standing for an equal share of the decades
    return float(np.exp(np.mean(np.log(power)))), spread


# ==============================================================================
# conversion
# ==============================================================================

def amplitude(density, step):
    """rms of trnoise's samples whose one-sided density at low frequency is density.

    Samples of variance a^2 every step, joined by straight lines, give a
    two-sided density of a^2 step at low frequency, so one-sided 2 a^2 step.
    """
    if not (math.isfinite(density) and density > 0):
        raise NoiseError(f"density {density!r} A^2/Hz is not positive")
    if not (math.isfinite(step) and step > 0):
        raise NoiseError(f"noise step {step!r} s is not positive")
    return math.sqrt(density / (2 * step))


# ==============================================================================
# run
# ==============================================================================

def run_deck(text, label, scratch):
    """ngspice's log of a deck run in scratch, with a non-zero exit, a time-out or an error line refused."""
    ngspice = devices.ngspice_executable()
    (scratch / "deck.sp").write_text(text)
    try:
        done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=scratch, capture_output=True, text=True,
                              timeout=RUN_TIMEOUT_S, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise NoiseError(f"{label}: ngspice ran past {RUN_TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise NoiseError(f"{label}: ngspice exited {done.returncode}: {log[-400:]}")
    for line in log.splitlines():
        if re.search(r"^\s*error\b|\bfatal\b|\baborted\b|no such vector", line, re.IGNORECASE):
            raise NoiseError(f"{label}: {line.strip()}")
    return log


def measure(bias, corner, temperature, band, folder=None):
    """Density of the device's drain current noise over the band, at its operating point."""
    library = devices.model_library()
    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        scratch = pathlib.Path(scratch)
        spectrum = scratch / "spectrum.txt"
        log = run_deck(deck(bias, corner, temperature, library, spectrum.name), bias.name, scratch)
        current = read_current(log)
        frequency, values = read_spectrum(spectrum)
    density, spread = flat_density(frequency, values, band)
    return Density(bias, density, current, spread)
