# ==============================================================================
# trade.py  speed, hot power and area over starved width and buffer length
# ==============================================================================

import argparse
import dataclasses
import math
import pathlib
import sys

from vernal_tick.primitives.inverter_cell import Size
from vernal_tick.sizing import design as sizes, extracted, grid, model, transient
from vernal_tick.sizing.decks import Point

FINGERS        = (4, 16, 32, 48, 64)
BUFFER_L       = (2.5, 3.3, 5.0, 10.0)
STARVE_FINGER  = Size(w=10.0, l=0.5)
BUFFER_W       = 0.42
BUFFER_SERIES  = (1, 2)

# Kit MIM at its typical cap corner: area and perimeter terms, and the drawn
# edge that the model takes off each side.
MIM_AREA_F     = 2.00e-15
MIM_PERIM_F    = 0.19e-15
MIM_EDGE_UM    = -0.025
MIM_GRID_UM    = 0.005

# The kit's MIM reads up to 0.5 % under its own formula in the sizing deck's
# ac run, so loads are sized 1 % over the rule to keep the load flag clear.
LOAD_RESERVE   = 1.01

SLOW     = Point("fs", 0, 1.0)
HIGH_VDD = 1.8
POINTS   = [grid.TYPICAL, SLOW] + [Point(corner, temperature, HIGH_VDD)
                                    for corner in grid.CORNERS for temperature in grid.TEMPERATURES]

POWER_FIGURE = "tran.power_nw"


class TradeError(ValueError):
    pass


# ==============================================================================
# sizes
# ==============================================================================

def kit_mim_f(side_um):
    """Capacitance of a square kit MIM of this drawn side, at the typical cap corner."""
    drawn = side_um + MIM_EDGE_UM
    return MIM_AREA_F * drawn * drawn + MIM_PERIM_F * 4 * drawn


def mim_for(capacitance_f):
    """Smallest square MIM on the 5 nm grid whose kit capacitance reaches capacitance_f."""
    if not capacitance_f > 0 or not math.isfinite(capacitance_f):
        raise TradeError(f"no MIM for a load of {capacitance_f!r} F")
    a, b = MIM_AREA_F, 4 * MIM_PERIM_F
    drawn = (-b + math.sqrt(b * b + 4 * a * capacitance_f)) / (2 * a)
    steps = math.ceil(round((drawn - MIM_EDGE_UM) / MIM_GRID_UM, 6))
    while kit_mim_f(steps * MIM_GRID_UM) < capacitance_f:
        steps += 1
    side = round(steps * MIM_GRID_UM, 3)
    return sizes.Mim(max(side, sizes.MIM_MIN_UM), max(side, sizes.MIM_MIN_UM))


def variant(fingers, buffer_l, load):
    """Centred stage devices with the starved fingers, buffer length and load changed."""
    up, down = BUFFER_SERIES
    return dataclasses.replace(
        sizes.centred(),
        starve=dataclasses.replace(STARVE_FINGER, nf=fingers),
        buffer_up=Size(w=BUFFER_W, l=buffer_l, series=up, column=True),
        buffer_down=Size(w=BUFFER_W, l=buffer_l, series=down, column=True),
        load=load)


def loaded(fingers, buffer_l, gate_f):
    """A variant whose four MIM loads meet the load rule against its buffer gate."""
    return variant(fingers, buffer_l, mim_for(sizes.LOAD_RULE * gate_f * LOAD_RESERVE))


# ------------------------------------------------------------------------------
# Failing cases of the design review
# ------------------------------------------------------------------------------

def short_starve_case():
    """S1: the first extracted sizes with a 0.18 um starved length, 170 fF loads."""
    design = variant(4, 10.0, mim_for(170e-15))
    return dataclasses.replace(design, starve=Size(w=10.0, l=0.18, nf=4)), Point("fs", 0, HIGH_VDD)


def light_buffer_case():
    """S2: four starved fingers, a 2.5 um buffer and 51 fF loads."""
    return variant(4, 2.5, mim_for(51e-15)), grid.FAST_HOT


# ==============================================================================
# power limits of the specification
# ==============================================================================

def power_limits(path=extracted.LIMITS):
    """{Point: (row name, most nW)} of the binding power rows; the tighter row wins at a shared point."""
    try:
        data, corners = extracted.read_limits(path)
        limits = {}
        for row in data.get("spec", []):
            if row.get("stretch") or row.get("figure") != POWER_FIGURE:
                continue
            if "max" not in row:
                raise TradeError(f"power row {row.get('name')} has no max")
            for point in extracted.row_points(row, corners):
                if point not in limits or float(row["max"]) < limits[point][1]:
                    limits[point] = (row.get("name"), float(row["max"]))
    except extracted.ExtractedError as error:
        raise TradeError(str(error)) from None
    if not limits:
        raise TradeError(f"{path} has no binding row on {POWER_FIGURE}")
    return limits


def over_power(rows, limits):
    """Rows whose predicted power exceeds the limit at their point; no figure counts as over."""
    over = []
    for row in rows:
        if row.point not in limits:
            continue
        power = row.prediction.power.get("total_nw")
        if power is None or power > limits[row.point][1]:
            over.append(row)
    return over


def flags(rows, limits):
    """Every model flag of the rows, and power where a locked power limit is exceeded."""
    found = sorted({flag for row in rows for flag in row.prediction.flags})
    if over_power(rows, limits):
        found.append("power")
    return found


# ==============================================================================
# runs
# ==============================================================================

def evaluate_many(designs, points, folder, processes=None):
    """Rows of every design at every point, a folder each under folder."""
    folders = [pathlib.Path(folder) / f"design_{index}" for index in range(len(designs))]
    return grid.evaluate_many(designs, points, folders, processes)


def greatest_gate(rows):
    """Greatest buffer gate capacitance over the rows of one design, F."""
    row = grid.worst(rows, lambda row: row.prediction.capacitance["buffer_gate_ff"], least=False)
    return row.prediction.capacitance["buffer_gate_ff"] * 1e-15


def gate_capacitances(lengths, folder, processes=None):
    """{buffer length: greatest buffer gate capacitance over the trade points, F}.

    The gate reads about a quarter more at 1.8 V than at 1.2 V, and the load
    rule must hold at every point, so the greatest reading sizes the loads.
    """
    designs = [variant(FINGERS[0], length, sizes.centred().load) for length in lengths]
    table = evaluate_many(designs, POINTS, folder, processes)
    return {length: greatest_gate(rows) for length, rows in zip(lengths, table)}


# ==============================================================================
# table
# ==============================================================================

HEADER = ["fingers", "buffer L um", "MIM um", "load fF", "tt Hz", "fs 0 C 1.0 V Hz", "ff 60 C 1.8 V nW",
          "buffer nW", "margin mV", "least margin at", "area um2", "flags"]


def line(name, design, rows, parts, limits):
    def at(point):
        return grid.find(rows, point).prediction

    def number(value, format_):
        return "-" if value is None else format_.format(value)

    high = [row for row in rows if row.point.vdd == HIGH_VDD]
    least = grid.worst(high, lambda row: row.prediction.margin)
    margin = least.prediction.margin
    hot = at(grid.FAST_HOT).power
    return [name, f"{design.buffer_up.l:g}", f"{design.load.w:g}", f"{kit_mim_f(design.load.w) * 1e15:.0f}",
            number(at(grid.TYPICAL).frequency, "{:.3g}"), number(at(SLOW).frequency, "{:.3g}"),
            number(hot.get("total_nw"), "{:.3g}"), number(hot.get("buffer_nw"), "{:.3g}"),
            number(None if margin is None else margin * 1000, "{:.0f}"),
            f"{least.point.corner}, {least.point.temperature:g} C", f"{parts['total_um2']:.0f}",
            " ".join(flags(rows, limits)) or "-"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vernal_tick.sizing.trade")
    parser.add_argument("--out", default="build/sizing/trade", type=pathlib.Path)
    parser.add_argument("--processes", type=int, default=None)
    parser.add_argument("--doc", type=pathlib.Path)
    parser.add_argument("--netlists", default="netlist", type=pathlib.Path)
    parser.add_argument("--source", default="an unnamed run", help="the run named in the document")
    args = parser.parse_args(argv)

    limits = power_limits()
    gates = gate_capacitances(BUFFER_L, args.out / "gates", args.processes)
    for length, gate in gates.items():
        print(f"buffer L {length:g} um: gate {gate * 1e15:.2f} fF")

    named = [(str(fingers), loaded(fingers, length, gates[length])) for length in BUFFER_L for fingers in FINGERS]
    named.append(("28 (chosen)", sizes.centred()))
    table = evaluate_many([design for _, design in named], POINTS, args.out / "points", args.processes)

    lines = []
    for (name, design), rows in zip(named, table):
        lines.append(line(name, design, rows, grid.area(design), limits))
        print("  ".join(lines[-1]), flush=True)

    # chosen sizes beside a schematic transient where the buffer crowbar dominates
    chosen = grid.find(table[-1], grid.FAST_HOT).prediction
    result = transient.run(sizes.centred(), grid.FAST_HOT, args.out / "transient", args.netlists, chosen.period)
    check = [grid.where(grid.FAST_HOT), f"{chosen.frequency:.4g}", f"{result.frequency:.4g}",
             f"{(chosen.frequency / result.frequency - 1) * 100:+.1f}", f"{chosen.power['total_nw']:.4g}",
             f"{result.power_nw:.4g}", f"{(chosen.power['total_nw'] / result.power_nw - 1) * 100:+.1f}"]
    print("chosen sizes against the transient: " + "  ".join(check))

    # the review's failing cases, model and transient from the design's own sizes
    cases = [("S1", *short_starve_case()), ("S2", *light_buffer_case())]
    predicted = evaluate_many([design for _, design, _ in cases], [grid.FAST_HOT, Point("fs", 0, HIGH_VDD)],
                              args.out / "review", args.processes)
    jobs = []
    for index, ((name, design, point), rows) in enumerate(zip(cases, predicted)):
        period = grid.find(rows, point).prediction.period
        jobs.append(transient.job(design, point, args.out / "review_transient" / f"case_{index}", None, period))
    review = []
    results = transient.run_many(jobs, args.processes, stopped_ok=True)
    for (name, design, point), rows, result in zip(cases, predicted, results):
        prediction = grid.find(rows, point).prediction
        if isinstance(result, transient.Stopped):
            stopped = f"OUT stopped ({result.rises:g} {'rise' if result.rises == 1 else 'rises'})"
            measured = [stopped, stopped, f"{result.settled_low:.3f}"]
        else:
            measured = [f"{result.frequency:.4g}", f"{result.power_nw:.4g}", f"{result.low_v:.3f}"]
        review.append([name, design.label(), f"{design.ring_wiring_f() * 1e15:.1f}", grid.where(point),
                       f"{prediction.frequency:.4g}", measured[0], f"{prediction.power['total_nw']:.4g}", measured[1],
                       f"{prediction.buffer_trip:.3f}", f"{prediction.low[model.BUFFER_NODE]:.3f}", measured[2],
                       " ".join(flags([grid.find(rows, point)], limits)) or "-"])
        print("  ".join(review[-1]), flush=True)

    if args.doc:
        text = [".. written by python3 -m vernal_tick.sizing.trade (make sizing-trade); do not edit", "",
                f"Tables of {args.source}.", ""]
        text += grid.rst_table("The trade gave the figures below (power and margin from the model, margin the "
                               "least over the 15 points at 1.8 V, flags over all 17 points).", HEADER, lines)
        text += grid.rst_table("The chosen sizes are set beside a schematic transient below (errors in %).",
                               ["point", "model Hz", "transient Hz", "error", "model nW", "transient nW", "error"],
                               [check])
        text += grid.rst_table("The failing cases of the design review gave the figures below (model, and a "
                               "schematic transient of the same sizes, with the buffer trip and the lowest level "
                               "of the buffer input node in V, over the counted periods or, where OUT stopped, "
                               "over the second half of the run).",
                               ["case", "sizes", "ring wiring fF", "point", "model Hz", "transient Hz", "model nW", "transient nW",
                                "buffer trip", "model low", "transient low", "model flags"], review)
        args.doc.write_text("\n".join(text))
        print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
