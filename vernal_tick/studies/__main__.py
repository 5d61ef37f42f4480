# ==============================================================================
# __main__.py  make study: the rivals over supply, into doc/studies.rst
# ==============================================================================

import argparse
import pathlib
import sys

from vernal_tick import devices
from vernal_tick.studies import cell, document, figures, header, integration, plot, sweep, values
from vernal_tick.studies.values import Point, StudyError

SIGNOFF_VALUES = pathlib.Path("build/signoff/wake_osc/spec/values.csv")
TYPICAL        = Point(1.2)
# the study's wake_osc figures at tt, 27 C, 1.2 V must equal signoff's within this share
AGREEMENT      = 0.02
SIGNOFF_ROWS   = {"freq": "freq_tt", "power": "power_tt"}


def against_signoff(readings, path):
    """Lines that set the study's wake_osc figures beside signoff's freq_tt and power_tt; StudyError past 2 %."""
    rows = values.read_values(path, [TYPICAL], "layout", others=True)[TYPICAL]
    study = readings[sweep.OSC_A.cell, TYPICAL.vdd].out
    if study is None:
        raise StudyError(f"the study read no wake_osc figure at {TYPICAL.where}")
    found = []
    for name, row in SIGNOFF_ROWS.items():
        if row not in rows:
            raise StudyError(f"{path} holds no {row} at {TYPICAL.where}")
        if not figures.within(study[name], rows[row], AGREEMENT):
            raise StudyError(f"study {name} {study[name]:.6g} against signoff {row} {rows[row]:.6g}, "
                             f"outside {AGREEMENT * 100:g} %")
        found.append(f"{row} {rows[row]:.4g} against {study[name]:.4g}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vernal_tick.studies")
    parser.add_argument("--out", default="build/study", type=pathlib.Path)
    parser.add_argument("--config", default=sweep.CONFIG)
    parser.add_argument("--signoff", default=SIGNOFF_VALUES, type=pathlib.Path,
                        help="values.csv of the signoff run of the same commit")
    parser.add_argument("--signoff-source", default="the last signoff run", help="that run, named in the document")
    parser.add_argument("--doc", type=pathlib.Path)
    parser.add_argument("--plot", type=pathlib.Path)
    parser.add_argument("--source", default="this run", help="the run named in the document")
    parser.add_argument("--processes", type=int, default=None)
    parser.add_argument("--cells", default="build/extracted", type=pathlib.Path,
                        help="folder that signoff extract writes the extracted buffer cells into")
    args = parser.parse_args(argv)

    try:
        sweep.check_designs(args.config)
        readings, _ = sweep.supply_sweep(args.out / "supply", config=args.config, processes=args.processes)
        for vdd in sweep.SUPPLIES:
            for design in sweep.ALL:
                print(f"{design.cell:18s} {vdd:.1f} V  {figures.out_status(readings[design.cell, vdd]):14s} "
                      f"out {readings[design.cell, vdd].out}  ring {readings[design.cell, vdd].ring}")
        agreement = against_signoff(readings, args.signoff)
        print("signoff against study: " + "; ".join(agreement))

        swept = None
        if document.needs_sweep(document.header_pairs(readings, sweep.SUPPLIES)):
            swept = header.run(args.out / "header", config=args.config, processes=args.processes)
            for (width, vdd), found in swept.items():
                print(f"header {header.label(width):8s} {vdd:.1f} V  {found}")

        corners = sweep.corner_sweep(args.out / "corners", config=args.config, processes=args.processes)
        for point in sweep.CORNER_POINTS:
            for design in sweep.BUFFERS:
                print(f"{design.cell:18s} {point.where:22s} {corners[design.cell, point]}")
        methods = integration.run(args.out / "integration", config=args.config, processes=args.processes)
        for (method, point), found in methods.items():
            print(f"review Schmitt {method:5s} {point.where:22s} {found}")
        cell.extract()
        cells = cell.study(args.cells / f"{cell.SCHMITT}.spice", args.cells / f"{cell.LONG_BUFFER}.spice",
                           args.out / "cell", processes=args.processes)
        print("\n".join(cell.table(cells)))
    except (StudyError, cell.CellError, devices.SetupError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1

    if args.doc:
        plot_path = args.plot or args.doc.with_suffix(".png")
        plot.write(plot_path, readings, sweep.SUPPLIES)
        checked = (f"The study's ``wake_osc`` figures at tt, 27 C, 1.2 V lie within {AGREEMENT * 100:g} % of "
                   f"{args.signoff_source} ({'; '.join(agreement)}).")
        source = f"{args.source}, one signoff sim call a supply"
        cell_lines = document.section_cell(cells, f"{args.source}, on the netlists of ``signoff extract``")
        buffers = (corners, sweep.CORNER_POINTS, source, f"{args.source}, one signoff sim call a point", cell_lines,
                   methods, f"{args.source}, on the schematic")
        document.write(args.doc, readings, sweep.SUPPLIES, source, plot_path.name, swept,
                       f"{args.source}, one signoff sim call a width and supply", checked, buffers)
        print(f"wrote {args.doc} and {plot_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
