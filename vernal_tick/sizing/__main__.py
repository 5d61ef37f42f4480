# ==============================================================================
# __main__.py  sizing grid of the centred design
# ==============================================================================

import argparse
import pathlib
import sys
import time

from vernal_tick.sizing import design as sizes, grid, transient


def rst_table(title, header, lines):
    widths = [max(len(str(line[index])) for line in [header] + lines) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    body = [rule, "  ".join(str(value).ljust(width) for value, width in zip(header, widths)).rstrip(), rule]
    body += ["  ".join(str(value).ljust(width) for value, width in zip(line, widths)).rstrip() for line in lines]
    return [title, ""] + body + [rule, ""]


def write_doc(path, design, rows, goal_list, parts, check):
    cells = [line.split() for line in grid.table(rows).splitlines()]
    lines = [".. written by python3 -m vernal_tick.sizing (make sizing); do not edit", "",
             f"Design: {design.label()}.", ""]
    lines += rst_table("The model gives the figures below at every grid point.", cells[0], cells[1:])
    lines += rst_table("The goals of the centred sizes are checked against the grid below.",
                       ["goal", "where", "figure", "bound", "status"],
                       [[g.name, g.where, g.figure, g.bound, "met" if g.met else "missed"] for g in goal_list])
    if parts:
        lines += rst_table("The area estimate is built from the drawn cells as below.",
                           ["part", "um2"], [[key.replace("_um2", ""), f"{value:.0f}"] for key, value in parts.items()])
    if check:
        lines += rst_table("The schematic transient at tt, 27 C, 1.2 V is set beside the model below.",
                           ["figure", "model", "transient", "model error"], check)
    pathlib.Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vernal_tick.sizing")
    parser.add_argument("--out", default="build/sizing", type=pathlib.Path)
    parser.add_argument("--processes", type=int, default=None)
    parser.add_argument("--doc", type=pathlib.Path, help="write the tables as reStructuredText here")
    parser.add_argument("--netlists", default="netlist", type=pathlib.Path)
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

    # one transient beside the model at the typical point
    typical = grid._find(rows, grid.TYPICAL)
    result = transient.run(design, grid.TYPICAL, args.out / "transient", args.netlists, typical.prediction.period)
    model_f, model_p = typical.prediction.frequency, typical.prediction.power["total_nw"]
    check = [["frequency, Hz", f"{model_f:.4g}", f"{result.frequency:.4g}",
              f"{(model_f / result.frequency - 1) * 100:+.0f} %"],
             ["power, nW", f"{model_p:.4g}", f"{result.power_nw:.4g}",
              f"{(model_p / result.power_nw - 1) * 100:+.0f} %"]]
    print(f"\ntransient at tt, 27 C, 1.2 V: {result.frequency:.4g} Hz, {result.power_nw:.4g} nW "
          f"(model {model_f:.4g} Hz, {model_p:.4g} nW)")
    print(f"run time: model {typical.seconds:.1f} s a point ({wall:.0f} s for {len(rows)} points), "
          f"transient {result.seconds:.1f} s, ratio transient/model {result.seconds / typical.seconds:.2f}")

    if args.doc:
        write_doc(args.doc, design, rows, goal_list, parts, check)
        print(f"wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
