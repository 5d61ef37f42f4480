# ==============================================================================
# devices.py  device size and model-range check
# ==============================================================================

import json
import math
import numbers
import os
import pathlib
import re
import shutil
import subprocess
import time

MODELS       = ("nfet_01v8", "pfet_01v8")
CORNERS      = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (0, 60)

MIN_WIDTH_NM  = 420
MIN_LENGTH_NM = 150
GRID_NM       = 5
TOLERANCE_UM  = 1e-6

NGSPICE         = "ngspice"
RUN_TIMEOUT_S   = 120
MAX_PROCESSES   = 5         # and never more than the cores this process may use
DEFAULT_CACHE   = pathlib.Path("build", "model_range")
LIBRARY         = pathlib.Path("sky130A", "libs.tech", "combined", "sky130.lib.spice")

OP_MARKER  = "model_range_op"
END_MARKER = "model_range_end"


class SizeError(ValueError):
    pass


class SetupError(RuntimeError):
    pass


class ModelRefusal(Exception):
    pass


# ==============================================================================
# size rules
# ==============================================================================

def _label(model, w, l, nf):
    return f"{model} W={w} L={l} nf={nf}"


def _is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def check_size(model: str, w: float, l: float, nf: int = 1) -> None:
    label = _label(model, w, l, nf)

    if model not in MODELS:
        raise SizeError(f"{label}: model is not one of {', '.join(MODELS)}")

    for name, value in (("W", w), ("L", l)):
        if not _is_number(value):
            raise SizeError(f"{label}: {name} {value!r} is not a number")
        if not math.isfinite(value):
            raise SizeError(f"{label}: {name} {value} is not finite")

    if isinstance(nf, bool) or not isinstance(nf, numbers.Integral) or nf < 1:
        raise SizeError(f"{label}: nf {nf!r} is not a positive integer")

    for name, value, minimum_nm in (("W", w, MIN_WIDTH_NM), ("L", l, MIN_LENGTH_NM)):
        if value < minimum_nm / 1000 - TOLERANCE_UM:
            raise SizeError(f"{label}: {name} {value} um is under the "
                            f"{minimum_nm / 1000} um minimum of {model}")
        if abs(value - _grid_nm(value) / 1000) > TOLERANCE_UM:
            raise SizeError(f"{label}: {name} {value} um is off the {GRID_NM} nm grid")


def _grid_nm(value):
    return round(value * 1000 / GRID_NM) * GRID_NM


def _um(value_nm):
    whole, fraction = divmod(value_nm, 1000)
    return f"{whole}.{fraction:03d}".rstrip("0").rstrip(".")


# ==============================================================================
# ngspice deck and output
# ==============================================================================

def _deck(model, w_nm, l_nm, nf, corner, temperature, library):
    if model == "nfet_01v8":
        rail, gate, drain = 0.0, 0.9, 0.9
    else:
        rail, gate, drain = 1.8, 0.9, 0.9
    return "\n".join([
        f"* model range {model} W={_um(w_nm)} L={_um(l_nm)} nf={nf} {corner} {temperature}C",
        f".lib {library} {corner}",
        ".options gmin=1e-18",
        f".temp {temperature}",
        f"XM1 d g s b sky130_fd_pr__{model} W={_um(w_nm * nf)} L={_um(l_nm)} nf={nf}",
        f"Vd d 0 {drain}",
        f"Vg g 0 {gate}",
        f"Vs s 0 {rail}",
        f"Vb b 0 {rail}",
        ".control",
        "set num_threads=1",
        "op",
        f'echo "{OP_MARKER} {temperature} $&i(vd)"',
        f'echo "{END_MARKER}"',
        "quit",
        ".endc",
        ".end",
        "",
    ])


FATAL_LINE   = re.compile(r"\bfatal\b", re.IGNORECASE)
ERROR_LINE   = re.compile(r"^\s*error\b|\baborted\b", re.IGNORECASE)
ANALYSIS     = re.compile(r"^Doing analysis at TEMP = (\S+)")
OP_LINE      = re.compile(rf"^{OP_MARKER}\b(.*)$")


def read_operating_point(text: str, temperature: float) -> float:
    """Drain current of one run, or ModelRefusal with the first reason found."""
    lines = [line.strip() for line in text.splitlines()]

    for pattern in (FATAL_LINE, ERROR_LINE):
        for line in lines:
            if pattern.search(line):
                raise ModelRefusal(line)

    temperatures = []
    for line in lines:
        match = ANALYSIS.match(line)
        if match:
            temperatures.append(match.group(1))
    if len(temperatures) != 1:
        raise ModelRefusal(f"expected one analysis, found {len(temperatures)}")
    try:
        analysed = float(temperatures[0])
    except ValueError:
        raise ModelRefusal(f"unreadable analysis temperature {temperatures[0]!r}") from None
    if analysed != temperature:
        raise ModelRefusal(f"analysis ran at {analysed} C, not {temperature} C")

    markers = [match.group(1).split() for match in map(OP_LINE.match, lines) if match]
    if len(markers) != 1:
        raise ModelRefusal(f"expected one {OP_MARKER} line, found {len(markers)}")
    fields = markers[0]
    if len(fields) != 2:
        raise ModelRefusal(f"no operating point printed ({' '.join(fields) or 'empty'})")
    try:
        marked, current = float(fields[0]), float(fields[1])
    except ValueError:
        raise ModelRefusal(f"unreadable operating point {' '.join(fields)!r}") from None
    if marked != temperature:
        raise ModelRefusal(f"operating point marked {fields[0]}, not {temperature}")
    if not math.isfinite(current):
        raise ModelRefusal(f"operating point current {fields[1]} is not finite")

    if END_MARKER not in lines:
        raise ModelRefusal("output ends before the end marker")
    return current


# ==============================================================================
# runs
# ==============================================================================

def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set, so the SKY130 models cannot be found")
    library = pathlib.Path(root) / LIBRARY
    if not library.is_file():
        raise SetupError(f"SKY130 model library {library} does not exist")
    if any(character.isspace() for character in str(library)):
        raise SetupError(f"SKY130 model library path {library} contains white space")
    return library


def ngspice_executable():
    executable = shutil.which(NGSPICE)
    if executable is None:
        raise SetupError(f"{NGSPICE} is not on PATH")
    return executable


class _Run:
    def __init__(self, corner, temperature, folder):
        self.corner      = corner
        self.temperature = temperature
        self.folder      = folder
        self.process     = None
        self.started     = None
        self.current     = None
        self.reason      = None
        self.cacheable   = True

    @property
    def done(self):
        return self.current is not None or self.reason is not None

    def start(self, executable, deck):
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.spice").write_text(deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        with open(self.folder / "ngspice.out", "w") as stdout, \
             open(self.folder / "ngspice.err", "w") as stderr:
            self.process = subprocess.Popen(
                [executable, "-b", "deck.spice"], cwd=self.folder,
                stdin=subprocess.DEVNULL, stdout=stdout, stderr=stderr, env=environment)
        self.started = time.monotonic()

    def poll(self):
        code = self.process.poll()
        if code is None:
            if time.monotonic() - self.started > RUN_TIMEOUT_S:
                self.stop()
                self.reason = f"no result within {RUN_TIMEOUT_S} s"
                self.cacheable = False
            return

        if code < 0:
            self.reason = f"ngspice ended on signal {-code}"
            self.cacheable = False
            return

        text = (self.folder / "ngspice.out").read_text(errors="replace") + "\n" + \
               (self.folder / "ngspice.err").read_text(errors="replace")
        try:
            current = read_operating_point(text, self.temperature)
        except ModelRefusal as refusal:
            self.reason = str(refusal)
        else:
            if code != 0:
                self.reason = f"ngspice exit status {code}"
            else:
                self.current = current

    def stop(self):
        if self.process is not None and self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def _first_refusal(runs):
    for run in runs:
        if not run.done:
            return None
        if run.reason is not None:
            return run
    return None


def _run_all(runs, executable, decks):
    waiting = list(runs)
    active = []
    try:
        while waiting or active:
            while waiting and len(active) < min(MAX_PROCESSES, len(os.sched_getaffinity(0))):
                run = waiting.pop(0)
                run.start(executable, decks[run])
                active.append(run)

            for run in list(active):
                run.poll()
                if run.done:
                    active.remove(run)

            # Stop early once every run ahead of a refusal has finished
            if _first_refusal(runs) is not None:
                return
            time.sleep(0.05)
    finally:
        for run in active:
            run.stop()


# ==============================================================================
# cache
# ==============================================================================

def _cache_key(model, w_nm, l_nm, nf):
    return f"{model}_w{w_nm}_l{l_nm}_nf{nf}"


def _read_cache(path, record_id):
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(record, dict):
        return None
    if any(record.get(name) != value for name, value in record_id.items()):
        return None

    status = record.get("status")
    if status == "accepted":
        currents = record.get("currents")
        expected = {f"{corner}_{temperature}" for corner in CORNERS for temperature in TEMPERATURES}
        if not isinstance(currents, dict) or set(currents) != expected:
            return None
        if not all(_is_number(value) and math.isfinite(value) for value in currents.values()):
            return None
        return record
    if status == "refused":
        if record.get("corner") not in CORNERS or record.get("temperature") not in TEMPERATURES:
            return None
        if not isinstance(record.get("reason"), str) or not record["reason"]:
            return None
        return record
    return None


def _write_cache(path, record):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".json.partial")
    partial.write_text(json.dumps(record, indent=2) + "\n")
    os.replace(partial, path)


# ==============================================================================
# model range
# ==============================================================================

def check_model_range(model: str, w: float, l: float, nf: int = 1,
                      cache: pathlib.Path | None = None) -> None:
    check_size(model, w, l, nf)
    label = _label(model, w, l, nf)
    library = model_library()
    executable = ngspice_executable()

    w_nm, l_nm = _grid_nm(w), _grid_nm(l)
    folder = pathlib.Path(DEFAULT_CACHE if cache is None else cache)
    key = _cache_key(model, w_nm, l_nm, nf)
    cache_file = folder / f"{key}.json"
    record_id = {"model": model, "w_nm": w_nm, "l_nm": l_nm, "nf": nf,
                 "library": str(library)}

    record = _read_cache(cache_file, record_id)
    if record is None:
        record = _simulate(model, w_nm, l_nm, nf, folder / key, library, executable,
                           record_id, label)
        _write_cache(cache_file, record)

    if record["status"] == "refused":
        raise SizeError(f"{label}: ngspice refuses the size at {record['corner']} "
                        f"{record['temperature']} C ({record['reason']}), "
                        f"result kept in {cache_file}")


def _simulate(model, w_nm, l_nm, nf, folder, library, executable, record_id, label):
    # Give every corner and temperature its own ngspice process. The BSIM4
    # parameter check only runs on the first analysis of a session, so a second
    # op at another temperature can pass a size that a fresh run refuses.
    runs = [_Run(corner, temperature, folder / f"{corner}_{temperature}c")
            for corner in CORNERS for temperature in TEMPERATURES]
    decks = {run: _deck(model, w_nm, l_nm, nf, run.corner, run.temperature, library)
             for run in runs}
    _run_all(runs, executable, decks)

    refused = _first_refusal(runs)
    if refused is not None:
        if not refused.cacheable:
            raise SizeError(f"{label}: ngspice gave no result at {refused.corner} "
                            f"{refused.temperature} C ({refused.reason})")
        return dict(record_id, status="refused", corner=refused.corner,
                    temperature=refused.temperature, reason=refused.reason)

    if not all(run.current is not None for run in runs):
        raise SizeError(f"{label}: model-range runs ended without a result")
    currents = {f"{run.corner}_{run.temperature}": run.current for run in runs}
    return dict(record_id, status="accepted", currents=currents)


def validate(model: str, w: float, l: float, nf: int = 1,
             cache: pathlib.Path | None = None) -> None:
    """Size rules, then the model range (check_model_range applies both)."""
    check_model_range(model, w, l, nf, cache)
