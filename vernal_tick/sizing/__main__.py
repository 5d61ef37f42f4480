# ==============================================================================
# __main__.py  sizing grid of the centred design
# ==============================================================================

import argparse
import pathlib
import sys
import time

from vernal_tick.sizing import design as sizes, grid, transient

# least cost of one transient over one model point
COST_RATIO = 5.0


def write_doc(path, design, rows, goal_list, parts, check, timing, source):
    cells = [line.split() for line in grid.table(rows).splitlines()]
    lines = [".. written by python3 -m vernal_tick.sizing (make sizing); do not edit", "",
             f"Design: {design.label()}. Tables of {source}.", ""]
    lines += grid.rst_table("The model gives the figures below at every grid point.", cells[0], cells[1:])
    lines += grid.rst_table("The goals of the centred sizes are checked against the grid below.",
                            ["goal", "where", "figure", "bound", "status"],
                            [[goal.name, goal.where, goal.figure, goal.bound, "met" if goal.met else "missed"]
                             for goal in goal_list])
    lines += grid.rst_table("The area estimate is built from the drawn cells as below.",
                            ["part", "um2"],
                            [[key.replace("_um2", ""), f"{value:.0f}"] for key, value in parts.items()])
    lines += grid.rst_table("The schematic transients are set beside the model below "
                            "(errors in %, lowest level of node 5 in V).",
                            ["point", "model Hz", "transient Hz", "error", "model nW", "transient nW", "error",
                             "model low V", "transient low V"],
                            check)
    lines += [timing, ""]
    pathlib.Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vernal_tick.sizing")
    parser.add_argument("--out", default="build/sizing", type=pathlib.Path)
    parser.add_argument("--processes", type=int, default=None)
    parser.add_argument("--doc", type=pathlib.Path, help="write the tables as reStructuredText here")
    parser.add_argument("--netlists", default="netlist", type=pathlib.Path)
    parser.add_argument("--source", default="an unnamed run", help="the run named in the document")
    args = parser.parse_args(argv)

    design = sizes.centred()
    print(f"sizing: {design.label()}")
    started = time.monotonic()
    rows = grid.evaluate(design, grid.points(), args.out / "points", args.processes)
    wall = time.monotonic() - started
    parts = grid.area(design)
    goal_list = grid.goals(rows, parts)

    print(grid.table(rows))
    print()
    for goal in goal_list:
        print(f"{goal.name:<22}  {goal.where:<22}  {goal.figure:<12}  {goal.bound:<20}  "
              f"{'met' if goal.met else 'MISSED'}")
    for key, value in parts.items():
        print(f"{key:<12} {value:8.0f}")
    grid.write_csv(rows, args.out / "grid.csv")

    # schematic transients beside the model at the typical and the extreme points
    checked = [grid.find(rows, point) for point in grid.CHECKED]
    jobs = [transient.job(design, row.point, args.out / "transient" / row.point.name, args.netlists,
                          row.prediction.period) for row in checked]
    results = transient.run_many(jobs, args.processes)
    check = []
    print()
    for row, result in zip(checked, results):
        model_f, model_p = row.prediction.frequency, row.prediction.power["total_nw"]
        error_f = (model_f / result.frequency - 1) * 100
        error_p = (model_p / result.power_nw - 1) * 100
        model_low = row.prediction.low[-1]
        check.append([grid.where(row.point), f"{model_f:.4g}", f"{result.frequency:.4g}", f"{error_f:+.1f}",
                      f"{model_p:.4g}", f"{result.power_nw:.4g}", f"{error_p:+.1f}",
                      f"{model_low:.3f}", f"{round(result.low_v, 3) + 0.0:.3f}"])
        print(f"transient at {grid.where(row.point):<18}: {result.frequency:9.4g} Hz {result.power_nw:9.4g} nW "
              f"low {result.low_v:.3f} V, model {error_f:+.1f} %, {error_p:+.1f} %, low {model_low:.3f} V")
    typical, typical_result = checked[0], results[0]
    ratio = typical_result.seconds / typical.seconds
    shared = sum(1 for row in rows if row.point.corner == typical.point.corner)
    timing = (f"Cost at tt, 27 C, 1.2 V: model point {typical.seconds:.2f} s (its share of one ngspice run of "
              f"{shared} points), transient {typical_result.seconds:.1f} s, ratio transient/model {ratio:.1f}, "
              f"{'met' if ratio >= COST_RATIO else 'missed'} against at least {COST_RATIO:g} "
              f"({wall:.0f} s for the {len(rows)} model points).")
    print(timing)

    if args.doc:
        write_doc(args.doc, design, rows, goal_list, parts, check, timing, args.source)
        print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
