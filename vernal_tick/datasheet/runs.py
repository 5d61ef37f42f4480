# ==============================================================================
# runs.py  CACE runs of the datasheet and their result count
# ==============================================================================

import dataclasses
import itertools
import math
import os
import pathlib
import re
import shutil
import subprocess
import typing

import yaml

CELL          = "wake_osc"
SOURCE        = "pex"
CACE_TIMEOUT  = 3 * 3600
KEPT_RUNS     = 4
RESULT_SUFFIX = ".data"
RAW_SUFFIX    = ".raw"

# mismatch samples
# A sample whose ngspice run printed the bench's no-figures line and left no
# result or raw file is kept as a sample without a frequency. CACE reports
# its parameter as Error, because it stops at the first missing result file.
SAMPLE_CONDITION = "seed"
NGSPICE_OUTPUT   = "ngspice_stdout.out"
NO_FIGURES       = "tran bench: too few edges on OUT and no figures printed"
SAMPLE_STATUS    = "Error"

# CACE extracts the layout again with its own Magic script unless both
# netlists are newer than the GDS, and its flow log says which it did.
NETLIST_FOLDERS = ("pex", "layout")
UP_TO_DATE      = tuple(f"Skipping extraction of {folder} netlist. Up to date." for folder in NETLIST_FOLDERS)
EXTRACTING      = "Extracting"

INCLUDE_LINE = re.compile(r"^\.include\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
SUMMARY_ROW  = re.compile(r"^\|(.*)\|\s*$")
STATUSES     = ("Pass", "Fail")


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Parameter:
    name: str
    template: str
    variables: tuple
    spec: tuple
    conditions: dict
    collate: str | None

    def condition_sets(self):
        """Every set of conditions that CACE runs, the collate condition included."""
        names = sorted(self.conditions)
        return [dict(zip(names, values)) for values in itertools.product(*(self.conditions[name] for name in names))]

    @property
    def folders(self):
        """Result folders expected under the parameter's own folder, one a run."""
        outer = [name for name in self.conditions if name != self.collate]
        count = math.prod(len(self.conditions[name]) for name in outer)
        digits = len(str(count))
        if self.collate is None:
            return [pathlib.Path(f"run_{index:0{digits}d}") for index in range(count)]
        inner = len(self.conditions[self.collate])
        return [pathlib.Path(f"run_{index:0{digits}d}") / f"run_{sample:0{digits}d}"
                for index in range(count) for sample in range(inner)]


def condition_values(name, spec):
    if not isinstance(spec, dict):
        raise DatasheetError(f"condition {name}: expected a mapping, found {spec!r}")
    if "step" in spec:
        raise DatasheetError(f"condition {name}: stepped conditions are not counted, enumerate the values")
    if "enumerate" in spec:
        values = list(spec["enumerate"])
    else:
        values = [spec[key] for key in ("minimum", "typical", "maximum") if key in spec]
    if not values:
        raise DatasheetError(f"condition {name} has no value")
    return [str(value) for value in values]


def load(path):
    """The parameters of a datasheet, each with the conditions that its template uses."""
    path = pathlib.Path(path)
    try:
        sheet = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"no datasheet {path}") from None
    except yaml.YAMLError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(sheet, dict):
        raise DatasheetError(f"{path} holds no datasheet")
    for field in ("name", "description", "PDK", "cace_format", "paths", "parameters"):
        if field not in sheet:
            raise DatasheetError(f"{path} has no field {field}")
    defaults = sheet.get("default_conditions") or {}
    found = []
    for name, entry in sheet["parameters"].items():
        try:
            tool = entry["tool"]["ngspice"]
            template, variables = tool["template"], tuple(tool["variables"])
        except (KeyError, TypeError):
            raise DatasheetError(f"{path}: parameter {name} names no ngspice template and variables") from None
        root = path.parent / sheet["paths"].get("root", ".")
        template_path = root / sheet["paths"].get("templates", "cace/templates") / template
        if not template_path.is_file():
            raise DatasheetError(f"{path}: parameter {name} names {template_path}, which is missing")
        used = set(re.findall(r"CACE\\\{(\w+)\\\}", template_path.read_text()))
        spec = {**defaults, **(entry.get("conditions") or {})}
        conditions = {}
        for condition in sorted(used):
            if condition in spec:
                conditions[condition] = condition_values(condition, spec[condition])
        collate = tool.get("collate")
        if collate is not None and collate not in conditions:
            raise DatasheetError(f"{path}: parameter {name} collates on {collate}, which its template does not use")
        found.append(Parameter(name, template, variables, tuple(entry.get("spec") or {}), conditions, collate))
    if not found:
        raise DatasheetError(f"{path} has no parameter")
    return sheet, found


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def place_netlist(extracted, folder, layout):
    """Copy signoff's extracted netlist where CACE takes it as newer than the layout."""
    extracted, folder, layout = pathlib.Path(extracted), pathlib.Path(folder), pathlib.Path(layout)
    if not extracted.is_file():
        raise DatasheetError(f"no extracted netlist {extracted}: run signoff extract after the layout build")
    for name in NETLIST_FOLDERS:
        (folder / name).mkdir(parents=True, exist_ok=True)
        shutil.copyfile(extracted, folder / name / f"{CELL}.spice")
    check_netlist(extracted, folder, layout)


def check_netlist(extracted, folder, layout):
    """Both copies equal signoff's netlist and are newer than the GDS, or CACE would extract again."""
    extracted, folder, layout = pathlib.Path(extracted), pathlib.Path(folder), pathlib.Path(layout)
    if not layout.is_file():
        raise DatasheetError(f"no layout {layout}")
    if not extracted.is_file():
        raise DatasheetError(f"no extracted netlist {extracted}")
    for name in NETLIST_FOLDERS:
        copy = folder / name / f"{CELL}.spice"
        if not copy.is_file():
            raise DatasheetError(f"no netlist {copy}: CACE would extract the layout with its own script")
        if copy.read_bytes() != extracted.read_bytes():
            raise DatasheetError(f"{copy} differs from signoff's netlist {extracted}")
        if copy.stat().st_mtime <= layout.stat().st_mtime:
            raise DatasheetError(f"{copy} is not newer than {layout}: CACE would extract the layout again")


# ------------------------------------------------------------------------------
# CACE
# ------------------------------------------------------------------------------

def environment(build):
    """HOME and matplotlib's folder under build/, where CACE and xschem write their settings."""
    build = pathlib.Path(build).resolve()
    home, plots = build / "home", build / "matplotlib"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    plots.mkdir(parents=True, exist_ok=True)
    return {**os.environ, "HOME": str(home), "MPLCONFIGDIR": str(plots)}


def run(datasheet, runs, build, jobs, parameters=None, cace="cace"):
    """Run CACE on the pex netlist and return (exit status, its new run folder, its output).

    CACE exits 0 where the datasheet did not load, so the run folder and the
    counts decide, never the status alone.
    """
    runs = pathlib.Path(runs).resolve()
    runs.mkdir(parents=True, exist_ok=True)
    before = set(runs.iterdir())
    words = [cace, str(pathlib.Path(datasheet).resolve()), "-s", SOURCE, "-j", str(jobs),
             "--run-path", str(runs), "--no-progress-bar", "--max-runs", str(KEPT_RUNS)]
    if parameters:
        words += ["-p", *parameters]
    try:
        done = subprocess.run(words, capture_output=True, text=True, timeout=CACE_TIMEOUT,
                              env=environment(build), stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise DatasheetError(f"{cace} is not installed") from None
    except subprocess.TimeoutExpired:
        raise DatasheetError(f"CACE gave no result within {CACE_TIMEOUT} s") from None
    output = done.stdout + done.stderr
    made = sorted(set(runs.iterdir()) - before)
    if len(made) != 1:
        raise DatasheetError(f"CACE exited {done.returncode} and made {len(made)} run folders, so the datasheet "
                             f"did not load: {output.strip()[-800:]}")
    return done.returncode, made[0], output


# ------------------------------------------------------------------------------
# Count
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Result:
    parameter: str
    folder: pathlib.Path
    conditions: dict
    values: dict
    raw: pathlib.Path


@dataclasses.dataclass(frozen=True)
class Silent:
    """A mismatch sample whose run gave no frequency."""
    parameter: str
    folder: pathlib.Path
    conditions: dict

    @property
    def seed(self):
        return self.conditions[SAMPLE_CONDITION]


class Count(typing.NamedTuple):
    results: list
    silent: list


def read_line(path, variables):
    """The one result line of a run, every value a finite number and none missing."""
    if not path.is_file():
        raise DatasheetError(f"no result file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1:
        raise DatasheetError(f"{path}: {len(lines)} result lines, expected one")
    words = lines[0].split()
    if len(words) != len(variables):
        raise DatasheetError(f"{path}: {len(words)} values, expected {len(variables)} ({' '.join(variables)})")
    values = {}
    for name, word in zip(variables, words):
        try:
            value = float(word)
        except ValueError:
            raise DatasheetError(f"{path}: {name} reads {word!r}, no number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {name} reads {word}")
        values[name] = value
    return values


def read_conditions(path):
    if not path.is_file():
        raise DatasheetError(f"no conditions file {path}")
    try:
        found = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(found, dict):
        raise DatasheetError(f"{path} holds no conditions")
    return found


def included_netlist(folder, template):
    """The one netlist that the run's deck includes."""
    deck = folder / (pathlib.Path(template).stem + ".spice")
    if not deck.is_file():
        raise DatasheetError(f"no deck {deck}: xschem wrote none")
    paths = INCLUDE_LINE.findall(deck.read_text())
    if len(paths) != 1:
        raise DatasheetError(f"{deck} includes {len(paths)} files, expected the netlist alone")
    return pathlib.Path(paths[0])


def gave_no_figures(folder):
    """Whether the run's ngspice output holds the bench's line for a run without figures."""
    path = folder / NGSPICE_OUTPUT
    if not path.is_file():
        return False
    return any(line.strip() == NO_FIGURES for line in path.read_text(errors="replace").splitlines())


def count(run_folder, parameters, extracted):
    """Every result of every parameter against the conditions of its datasheet, and the silent samples.

    A missing run, conditions file, result file, raw file or value, a run
    under conditions that the datasheet does not hold, and a netlist that is
    not signoff's byte for byte are each an error. The one exception is a
    mismatch sample whose run printed the bench's no-figures line and left
    neither result nor raw file, which is returned among the silent samples.
    """
    run_folder = pathlib.Path(run_folder)
    signoff_netlist = pathlib.Path(extracted).read_bytes()
    found = []
    silent = []
    for parameter in parameters:
        folder = run_folder / "parameters" / parameter.name
        expected = [tuple(sorted(conditions.items())) for conditions in parameter.condition_sets()]
        seen = []
        for relative in parameter.folders:
            where = folder / relative
            if not where.is_dir():
                raise DatasheetError(f"{parameter.name}: no run folder {where}")
            conditions = read_conditions(where / "conditions.yaml")
            index = conditions.get("N")
            picked = {name: str(conditions.get(name)) for name in parameter.conditions}
            key = tuple(sorted(picked.items()))
            if key not in expected:
                raise DatasheetError(f"{where}: conditions {picked} are not among the datasheet's")
            if key in seen:
                raise DatasheetError(f"{where}: conditions {picked} were run twice")
            seen.append(key)
            netlist = included_netlist(where, parameter.template)
            if not netlist.is_file() or netlist.read_bytes() != signoff_netlist:
                raise DatasheetError(f"{where}: the netlist {netlist} differs from signoff's")

            stem = pathlib.Path(parameter.template).stem
            result_file = where / f"{stem}_{index}{RESULT_SUFFIX}"
            raw = where / f"{stem}_{index}{RAW_SUFFIX}"
            if (parameter.collate == SAMPLE_CONDITION and not result_file.exists() and not raw.exists()
                    and gave_no_figures(where)):
                silent.append(Silent(parameter.name, where, picked))
                continue
            values = read_line(result_file, parameter.variables)
            if not raw.is_file():
                raise DatasheetError(f"no raw file {raw}")
            found.append(Result(parameter.name, where, picked, values, raw))
        if len(seen) != len(expected):
            raise DatasheetError(f"{parameter.name}: {len(seen)} of {len(expected)} runs have results")
    return Count(found, silent)


def check_log(run_folder):
    """CACE took both netlists as up to date and extracted nothing."""
    log = pathlib.Path(run_folder) / "flow.log"
    if not log.is_file():
        raise DatasheetError(f"no CACE flow log {log}")
    text = log.read_text()
    for line in UP_TO_DATE:
        if line not in text:
            raise DatasheetError(f"{log} lacks '{line}'")
    for line in text.splitlines():
        if line.startswith(EXTRACTING):
            raise DatasheetError(f"{log}: CACE extracted the layout itself ({line.strip()})")


def summary(run_folder, parameters, silent=()):
    """{result: status} of CACE's summary, for every spec result of the parameters run.

    The results of a parameter with a silent sample must read Error, and
    every other result Pass or Fail.
    """
    stopped = {sample.parameter for sample in silent}
    path = pathlib.Path(run_folder) / "summary.md"
    if not path.is_file():
        raise DatasheetError(f"no CACE summary {path}")
    rows = {}
    for line in path.read_text().splitlines():
        match = SUMMARY_ROW.match(line)
        if not match:
            continue
        cells = [cell.strip() for cell in match[1].split("|")]
        if len(cells) != 10 or cells[0] in ("Parameter", "") or set(cells[0]) <= set(":- "):
            continue
        rows[cells[2]] = cells[9].split()[0] if cells[9] else ""
    statuses = {}
    for parameter in parameters:
        for result in parameter.spec:
            if result not in rows:
                raise DatasheetError(f"{path} has no row of {result}")
            if parameter.name in stopped:
                if rows[result] != SAMPLE_STATUS:
                    raise DatasheetError(f"{path}: {result} reads {rows[result] or 'nothing'}, but {parameter.name} "
                                         f"has samples without a frequency, where CACE reports {SAMPLE_STATUS}")
            elif rows[result] not in STATUSES:
                raise DatasheetError(f"{path}: {result} reads {rows[result] or 'nothing'}, not pass or fail")
            statuses[result] = rows[result]
    return statuses
