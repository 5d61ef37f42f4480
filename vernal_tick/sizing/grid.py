# ==============================================================================
# grid.py  sizing model over corners, supplies and temperatures
# ==============================================================================

import csv
import dataclasses
import pathlib
import time

from vernal_tick import devices
from vernal_tick.blocks import osc_a
from vernal_tick.primitives import inverter_cell
from vernal_tick.sizing import decks, design as sizes, model, reading, runs
from vernal_tick.sizing.decks import Point

CORNERS      = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES     = (1.0, 1.2, 1.5, 1.8)
TEMPERATURES = (0, 27, 60)

TYPICAL  = Point("tt", 27, 1.2)
FAST_HOT = Point("ff", 60, 1.8)

# points where the model is set beside a schematic transient
CHECKED  = (TYPICAL, Point("fs", 0, 1.0), Point("ss", 0, 1.0), Point("fs", 0, 1.8), FAST_HOT,
            Point("sf", 60, 1.8))

# ------------------------------------------------------------------------------
# Goals of the centred sizes
# ------------------------------------------------------------------------------

TYPICAL_HZ      = (25.0, 50.0)
RANGE_HZ        = (0.5, 20000.0)
RANGE_FACTOR    = 3.0
TYPICAL_NW      = 0.1
FAST_HOT_NW     = 10.0


def points():
    return [Point(corner, temperature, vdd) for corner in CORNERS for vdd in SUPPLIES
            for temperature in TEMPERATURES]


@dataclasses.dataclass
class Row:
    point: Point
    prediction: model.Prediction
    seconds: float


@dataclasses.dataclass
class Goal:
    name: str
    where: str
    figure: str
    bound: str
    met: bool


# ==============================================================================
# runs
# ==============================================================================

def evaluate(design, grid, folder, processes=None, cache=None):
    """Prediction at every point; a point whose run or reading fails raises."""
    return evaluate_many([design], grid, [folder], processes, cache)[0]


def groups(grid):
    """Points of the grid by corner, each corner in the order of the grid."""
    found = {}
    for point in grid:
        found.setdefault(decks.group_name(point), []).append(point)
    return found


def point_folder(folder, point):
    """Folder of one point's tables under a design's run folder."""
    return pathlib.Path(folder) / decks.group_name(point) / point.name


def evaluate_many(designs, grid, folders, processes=None, cache=None):
    """Rows of each design at every point, a folder each, with all runs in one pool.

    The points of one corner share one ngspice run, and each row carries its
    share of that run's time.
    """
    for design in designs:
        design.validate(cache=cache)
    library = devices.model_library()
    grouped = groups(grid)
    jobs = [runs.Job(pathlib.Path(folder) / name, decks.group_deck(design, members, library),
                     tuple(point.name for point in members))
            for design, folder in zip(designs, folders) for name, members in grouped.items()]
    outcomes = iter(runs.run_all(jobs, processes))

    table = []
    for design in designs:
        found = {}
        for name, members in grouped.items():
            outcome = next(outcomes)
            for point in members:
                started = time.monotonic()
                section = reading.point_section(outcome.text, point)
                data = reading.read_point(outcome.folder / point.name, point, section)
                prediction = model.predict(data, design.ring_wiring_f(), design.buffer_wiring_f())
                found[point] = Row(point, prediction, outcome.seconds / len(members) + time.monotonic() - started)
        table.append([found[point] for point in grid])
    return table


def area(design, cache="build/footprints"):
    """Block area estimate from the drawn stage and buffer cells, um2.

    The block lays each MIM tile over the starved NMOS of its stage, so a tile
    costs area only where it reaches past its stage.
    """
    scale = 0.005
    stage = inverter_cell.layout("sizing_stage", design.pull_up, design.pull_down, header=design.header,
                                 starve=design.starve, starved_at="output", cache=cache).extent()
    buffer = inverter_cell.layout("sizing_buffer", design.buffer_up, design.buffer_down, cache=cache).extent()
    stage_w, stage_h = stage.width * scale, stage.height * scale
    tile_w = osc_a.TILE_WEST * scale + design.load.w + 2 * sizes.MIM_MARGIN_UM
    tile_h = design.load.l + 2 * sizes.MIM_MARGIN_UM
    overhang = max(stage_w, tile_w) * max(stage_h, tile_h) - stage_w * stage_h
    parts = {"stages_um2": sizes.STAGES * stage_w * stage_h,
             "loads_um2": sizes.LOADED_NODES * overhang,
             "buffer_um2": buffer.width * buffer.height * scale * scale,
             "routing_um2": sizes.ROUTING_UM2}
    parts["total_um2"] = sum(parts.values())
    return parts


# ==============================================================================
# goals
# ==============================================================================

def where(point):
    return f"{point.corner}, {point.temperature:g} C, {point.vdd:g} V"


def find(rows, point):
    for row in rows:
        if row.point == point:
            return row
    raise KeyError(f"no row at {where(point)}")


def worst(rows, figure, least=True):
    """The row with the least (or greatest) figure; rows without the figure come first."""
    missing = [row for row in rows if figure(row) is None]
    if missing:
        return missing[0]
    choose = min if least else max
    return choose(rows, key=figure)


def goals(rows, parts=None):
    goal_list = []

    def add(name, row, value, bound, met, unit):
        figure = "none" if value is None else f"{value:.4g} {unit}"
        goal_list.append(Goal(name, where(row.point), figure, bound, met))

    typical = find(rows, TYPICAL)
    f = typical.prediction.frequency
    add("frequency at tt", typical, f, f"{TYPICAL_HZ[0]:g} to {TYPICAL_HZ[1]:g} Hz",
        f is not None and TYPICAL_HZ[0] <= f <= TYPICAL_HZ[1], "Hz")

    others = [row for row in rows if row.point != TYPICAL]
    floor, ceiling = RANGE_HZ[0] * RANGE_FACTOR, RANGE_HZ[1] / RANGE_FACTOR
    slowest = worst(others, lambda row: row.prediction.frequency, least=True)
    fastest = worst(others, lambda row: row.prediction.frequency, least=False)
    f = slowest.prediction.frequency
    add("slowest frequency", slowest, f, f"at least {floor:g} Hz", f is not None and f >= floor, "Hz")
    f = fastest.prediction.frequency
    add("fastest frequency", fastest, f, f"at most {ceiling:.5g} Hz", f is not None and f <= ceiling, "Hz")

    for name, point, bound in (("power at tt", TYPICAL, TYPICAL_NW), ("power at ff hot", FAST_HOT, FAST_HOT_NW)):
        row = find(rows, point)
        p = row.prediction.power.get("total_nw")
        add(name, row, p, f"at most {bound:g} nW", p is not None and p <= bound, "nW")

    row = worst(rows, lambda row: abs(row.prediction.gain), least=True)
    g = abs(row.prediction.gain)
    add("stage gain magnitude", row, g, f"above {model.GAIN_LIMIT:g}", g > model.GAIN_LIMIT, "")

    row = worst(rows, lambda row: row.prediction.margin, least=True)
    m = row.prediction.margin
    add("swing margin", row, None if m is None else m * 1000, f"at least {model.MARGIN_LIMIT * 1000:g} mV",
        m is not None and m >= model.MARGIN_LIMIT, "mV")

    row = worst(rows, lambda row: row.prediction.capacitance["mim_ff"] / row.prediction.capacitance["buffer_gate_ff"])
    ratio = row.prediction.capacitance["mim_ff"] / row.prediction.capacitance["buffer_gate_ff"]
    add("load over buffer gate", row, ratio, f"at least {sizes.LOAD_RULE:g}", ratio >= sizes.LOAD_RULE, "")

    if parts is not None:
        for name, key, bound in (("stage area", "stages_um2", sizes.STAGES_BUDGET),
                                 ("load area", "loads_um2", sizes.LOADS_BUDGET),
                                 ("buffer area", "buffer_um2", sizes.BUFFER_BUDGET),
                                 ("block area", "total_um2", sizes.AREA_LIMIT_UM2)):
            goal_list.append(Goal(name, "layout estimate", f"{parts[key]:.0f} um2", f"at most {bound:g} um2",
                                  parts[key] <= bound))
    return goal_list


# ==============================================================================
# table and CSV
# ==============================================================================

COLUMNS = (
    ("corner",        "{}",  lambda row: row.point.corner),
    ("temp_c",        "{:g}", lambda row: row.point.temperature),
    ("vdd_v",         "{:g}", lambda row: row.point.vdd),
    ("freq_hz",       "{:.4g}", lambda row: row.prediction.frequency),
    ("power_nw",      "{:.4g}", lambda row: row.prediction.power.get("total_nw")),
    ("ring_nw",       "{:.4g}", lambda row: row.prediction.power.get("ring_nw")),
    ("buffer_nw",     "{:.4g}", lambda row: row.prediction.power.get("buffer_nw")),
    ("leakage_nw",    "{:.3g}", lambda row: row.prediction.power.get("leakage_nw")),
    ("trip_v",        "{:.3f}", lambda row: row.prediction.trip),
    ("gain",          "{:.1f}", lambda row: row.prediction.gain),
    ("buffer_trip_v", "{:.3f}", lambda row: row.prediction.buffer_trip),
    ("low_v",         "{:.3f}", lambda row: row.prediction.low[model.BUFFER_NODE]),
    ("high_v",        "{:.3f}", lambda row: row.prediction.high[model.BUFFER_NODE]),
    ("margin_mv",     "{:.0f}", lambda row: None if row.prediction.margin is None else row.prediction.margin * 1000),
    ("flags",         "{}", lambda row: " ".join(row.prediction.flags) or "-"),
)


def _cell(format_, value):
    return "-" if value is None else format_.format(value).strip()


def table(rows):
    cells = [[name for name, _, _ in COLUMNS]]
    cells += [[_cell(format_, getter(row)) for _, format_, getter in COLUMNS] for row in rows]
    return text_table(cells)


def text_table(cells):
    """Lines of cells, right-aligned in columns."""
    widths = [max(len(line[index]) for line in cells) for index in range(len(cells[0]))]
    return "\n".join("  ".join(value.rjust(width) for value, width in zip(line, widths)).rstrip()
                     for line in cells)


def write_csv(rows, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([name for name, _, _ in COLUMNS])
        for row in rows:
            values = [getter(row) for _, _, getter in COLUMNS]
            writer.writerow(["" if value is None else (f"{value:.6g}" if isinstance(value, float) else value)
                             for value in values])


def rst_table(title, header, lines):
    widths = [max(len(str(line[index])) for line in [header] + lines) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    body = [rule, "  ".join(str(value).ljust(width) for value, width in zip(header, widths)).rstrip(), rule]
    body += ["  ".join(str(value).ljust(width) for value, width in zip(line, widths)).rstrip() for line in lines]
    return [title, ""] + body + [rule, ""]
