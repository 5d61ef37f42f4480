# ==============================================================================
# runs.py  parallel ngspice runs, one thread and folder each
# ==============================================================================

import concurrent.futures
import dataclasses
import os
import pathlib
import re
import subprocess
import time

from vernal_tick import devices

RUN_TIMEOUT_S = 600
FATAL_LINE = re.compile(r"\bfatal\b|^\s*error\b|\baborted\b|singular matrix|timestep too small",
                        re.IGNORECASE)


class RunError(RuntimeError):
    pass


@dataclasses.dataclass
class Job:
    folder: pathlib.Path
    deck: str
    subfolders: tuple = ()


@dataclasses.dataclass
class Outcome:
    folder: pathlib.Path
    text: str
    seconds: float


def default_processes():
    return max(1, min(len(os.sched_getaffinity(0)), int(os.environ.get("VT_JOBS", "4"))))


def _run(job, executable):
    folder = pathlib.Path(job.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.rglob("*.txt"):
        stale.unlink()
    for name in job.subfolders:
        (folder / name).mkdir(exist_ok=True)
    (folder / "deck.spice").write_text(job.deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    try:
        done = subprocess.run([executable, "-b", "deck.spice"], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, env=environment, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RunError(f"{folder}: no result within {RUN_TIMEOUT_S} s") from None
    seconds = time.monotonic() - started
    (folder / "ngspice.out").write_text(done.stdout)
    (folder / "ngspice.err").write_text(done.stderr)
    if done.returncode < 0:
        raise RunError(f"{folder}: ngspice ended on signal {-done.returncode}")
    if done.returncode != 0:
        raise RunError(f"{folder}: ngspice exit status {done.returncode}: {done.stderr.strip()[-400:]}")
    return Outcome(folder, done.stdout + "\n" + done.stderr, seconds)


def run_all(jobs, processes=None):
    """Every job, in order; the first failure is raised once all have ended."""
    folders = [pathlib.Path(job.folder).resolve() for job in jobs]
    shared = sorted({str(folder) for folder in folders if folders.count(folder) > 1})
    if shared:
        raise RunError(f"jobs share a run folder: {', '.join(shared)}")
    executable = devices.ngspice_executable()
    processes = processes or default_processes()
    with concurrent.futures.ThreadPoolExecutor(max_workers=processes) as pool:
        futures = [pool.submit(_run, job, executable) for job in jobs]
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]
