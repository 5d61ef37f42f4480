# ==============================================================================
# values.py  figures that signoff sim leaves, read strictly
# ==============================================================================

import csv
import dataclasses
import math
import pathlib
import re
import tomllib

HEADER   = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("layout", "schematic")

# the line each bench echoes when it prints no figures
NO_FIGURES = {
    "tran": "tran bench: too few edges on OUT and no figures printed",
    "ring": "ring bench: the buffer input node did not oscillate and no figures were printed",
}

# the line the tran bench echoes when OUT has figures but the ring node gave
# no whole period to count OUT's rises over
NO_EDGES = "tran bench: the buffer input node gave no whole period in the window and edges_per_period was not printed"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
WHERE       = re.compile(r"^(\w+) temp=(\S+) vdd=(\S+)$")
RUN_FOLDER  = re.compile(r"^(\w+?)_temp_([^_]+)_vdd_([^_]+)$")


class StudyError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    vdd: float
    temp: float = 27.0
    corner: str = "tt"

    @property
    def where(self):
        return f"{self.corner} temp={self.temp:g} vdd={self.vdd:g}"


def parse_point(text, pattern=WHERE):
    """A point from signoff's text of it, which writes 27 or 27.0 as it was given."""
    match = pattern.match(text)
    if not match:
        return None
    try:
        return Point(float(match[3]), float(match[2]), match[1])
    except ValueError:
        return None


# ------------------------------------------------------------------------------
# values.csv
# ------------------------------------------------------------------------------

def read_values(path, points, netlist, others=False, ranges=()):
    """{Point: {row: value}} of a values.csv at the points asked for.

    A missing file, a header or line that does not parse, a value that is no
    finite number, a repeated row at a point, or a row from another netlist
    than the one asked for is an error, and so is a point not asked for
    unless others is set (a signoff run's file holds every corner).

    A row named in ranges has a figure printed more than once (least and
    greatest), which signoff writes as one line per distinct value. Its
    value is kept as (least, greatest).
    """
    path = pathlib.Path(path)
    if netlist not in NETLISTS:
        raise StudyError(f"netlist {netlist!r}: choose {' or '.join(NETLISTS)}")
    if not path.is_file():
        raise StudyError(f"no {path}: the signoff sim call left no values")
    wanted = set(points)
    found = {point: {} for point in points}
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise StudyError(f"{path}: header {lines[0] if lines else 'missing'}, expected {','.join(HEADER)}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise StudyError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        row, where, text, _, source = fields
        point = parse_point(where)
        if point is None and not others:
            raise StudyError(f"{path}:{number}: unreadable point {where!r}")
        if point not in wanted:
            if others:
                continue
            raise StudyError(f"{path}:{number}: a value at {where!r}, which was not asked for")
        if source != netlist:
            raise StudyError(f"{path}:{number}: {row} read on the {source}, not the {netlist}")
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"{path}:{number}: {row} = {text!r} is no number") from None
        if not math.isfinite(value):
            raise StudyError(f"{path}:{number}: {row} = {text} is no figure")
        if row in ranges:
            least, greatest = found[point].get(row, (value, value))
            found[point][row] = (min(least, value), max(greatest, value))
            continue
        if row in found[point]:
            raise StudyError(f"{path}:{number}: {row} given twice at {where}")
        found[point][row] = value
    return found


def run_log(folder, bench, point):
    """The path and text of a bench's run log at a point."""
    runs = pathlib.Path(folder) / "spec" / bench
    matches = [run for run in (sorted(runs.iterdir()) if runs.is_dir() else [])
               if parse_point(run.name, RUN_FOLDER) == point]
    if len(matches) != 1:
        raise StudyError(f"{runs}: {len(matches)} run folders at {point.where}, expected one")
    log = matches[0] / "run.log"
    if not log.is_file():
        raise StudyError(f"no {log}: the {bench} bench did not finish at {point.where}")
    return log, log.read_text(errors="replace")


def check_run(folder, bench, kind, point, rows):
    """Whether a bench printed its figures at a point, from its run log.

    A run that printed figures must have them in values.csv (rows not empty).
    A run without figures must hold the bench's own line saying so, so
    that a run that broke is never read as no oscillation.
    """
    log, text = run_log(folder, bench, point)
    printed = any(FIGURE_LINE.match(line) for line in text.splitlines())
    said_none = NO_FIGURES[kind] in text
    if printed and said_none:
        raise StudyError(f"{log}: figures and the no-figures line both printed")
    if printed and not rows:
        raise StudyError(f"{log}: figures printed but none reached values.csv")
    if not printed and rows:
        raise StudyError(f"{log}: no figures printed but values.csv holds {sorted(rows)}")
    if not printed and not said_none:
        raise StudyError(f"{log}: neither figures nor the bench's no-figures line; the run is undecided")
    return printed


def check_edges(folder, bench, point, found):
    """Whether the tran bench counted OUT's rises per ring period; a figure missing without its line is an error."""
    log, text = run_log(folder, bench, point)
    said_none = NO_EDGES in text
    if found and said_none:
        raise StudyError(f"{log}: edges_per_period and the line saying it was not printed both found")
    if not found and not said_none:
        raise StudyError(f"{log}: OUT figures without edges_per_period or the bench's line saying why")
    return found


# ------------------------------------------------------------------------------
# Rows of the configuration
# ------------------------------------------------------------------------------

def config_entries(path, table):
    """{name: entry} of one array of tables ([[spec]], [[corner]]) of a signoff configuration and its includes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"no {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None
    found = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        found.update(config_entries(name, table))
    for entry in data.get(table, []):
        if entry["name"] in found:
            raise StudyError(f"{path}: {table} {entry['name']} given twice")
        found[entry["name"]] = entry
    return found


def config_rows(path):
    """{row: figure} of a signoff configuration and the files it includes."""
    return {name: entry["figure"] for name, entry in config_entries(path, "spec").items()}
