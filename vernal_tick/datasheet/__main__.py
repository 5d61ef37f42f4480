# ==============================================================================
# __main__.py  make datasheet
# ==============================================================================

import argparse
import pathlib
import shutil
import sys
import time

from vernal_tick.datasheet import check, document, runs
from vernal_tick.datasheet.runs import DatasheetError
from vernal_tick.sizing.runs import default_processes
from vernal_tick.studies import sweep
from vernal_tick.studies.values import Point, StudyError


def cace_command():
    """The cace script of the running Python's environment, else the one on PATH."""
    local = pathlib.Path(sys.executable).parent / "cace"
    return str(local) if local.is_file() else (shutil.which("cace") or "cace")


def signoff_typical(folder):
    """signoff's freq_tt and power_tt from a signoff sim call of the tran bench at tt, 27 C, 1.2 V."""
    point = Point(1.2, 27, "tt")
    call = sweep.Call(("tran",), point, pathlib.Path(folder))
    try:
        rows = sweep.run_call(call)
        figures = sweep.out_figures(sweep.OSC_A, rows, call.folder, point)
    except StudyError as error:
        raise DatasheetError(f"signoff sim at tt, 27 C, 1.2 V: {error}") from None
    if figures is None:
        raise DatasheetError("signoff sim at tt, 27 C, 1.2 V printed no figures")
    return figures["freq"], figures["power"]


def cace_failures(status, statuses, parameters, silent):
    """CACE's exit status and summary rows that fail the run.

    A silent sample is a finding of its own, printed and written into the
    document, so CACE's exit status 1 and the Error rows of its parameter,
    which follow from it, are not counted again.
    """
    short = {sample.parameter for sample in silent}
    stopped = {result for parameter in parameters if parameter.name in short for result in parameter.spec}
    failed = []
    if status not in (0, None) and not (status == 1 and silent):
        failed.append(f"CACE exited {status}")
    failed += [f"{result} {state}" for result, state in statuses.items() if state != "Pass" and result not in stopped]
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vernal_tick.datasheet")
    parser.add_argument("--datasheet", default="cace/wake_osc.yaml", type=pathlib.Path)
    parser.add_argument("--extracted", default="build/extracted/wake_osc.spice", type=pathlib.Path)
    parser.add_argument("--netlist", default="build/cace/netlist", type=pathlib.Path)
    parser.add_argument("--layout", default="build/gds/wake_osc.gds", type=pathlib.Path)
    parser.add_argument("--build", default="build/cace", type=pathlib.Path)
    parser.add_argument("--doc", type=pathlib.Path, help="folder of the datasheet's document and plot")
    parser.add_argument("--source", default="this run", help="the run named in the document")
    parser.add_argument("--parameters", nargs="+", help="run only these parameters")
    parser.add_argument("--no-signoff", action="store_true", help="skip the comparison with signoff's tt figures")
    parser.add_argument("--finished", type=pathlib.Path, help="read this finished CACE run folder again, no new run")
    args = parser.parse_args(argv)

    jobs = default_processes()
    try:
        sheet, parameters = runs.load(args.datasheet)
        if args.parameters:
            unknown = sorted(set(args.parameters) - {parameter.name for parameter in parameters})
            if unknown:
                raise DatasheetError(f"no parameter {', '.join(unknown)} in {args.datasheet}")
            parameters = [parameter for parameter in parameters if parameter.name in args.parameters]
        runs.check_netlist(args.extracted, args.netlist, args.layout)

        # CACE
        if args.finished:
            status, folder, minutes = None, args.finished, None
            print(f"datasheet: reading {folder} again, CACE not run, so its exit status is not known")
        else:
            started = time.time()
            status, folder, output = runs.run(args.datasheet, args.build / "runs", args.build, jobs,
                                              [parameter.name for parameter in parameters], cace=cace_command())
            minutes = (time.time() - started) / 60
            (args.build / "cace.out").write_text(output)
            print(f"datasheet: CACE exited {status} after {minutes:.1f} minutes, run folder {folder}")
        runs.check_log(folder)
        results, silent = runs.count(folder, parameters, args.extracted)
        statuses = runs.summary(folder, parameters, silent)
        if silent:
            print(f"datasheet: {len(results) + len(silent)} runs counted, {len(results)} with their result line and "
                  f"raw vectors, {len(silent)} mismatch sample{'s' if len(silent) > 1 else ''} without a frequency")
        else:
            print(f"datasheet: {len(results)} runs counted, every one with its result line and raw vectors")
        for sample in silent:
            print(f"datasheet: {sample.parameter} at {document.where(sample.conditions)}, seed {sample.seed}, gave no "
                  f"frequency ({sample.folder})")

        # mismatch spread
        spreads = check.spreads(parameters, results, silent)
        for spread in spreads:
            print(f"datasheet: {document.spread_line(spread)}")

        # second reading
        rows = check.second_readings(results)
        samples = {spread.parameter for spread in spreads}
        print(document.readings(rows, samples))
        disagree = [row for row in rows if not row.agrees]

        # signoff at tt, 27 C, 1.2 V
        signoff = None
        if not args.no_signoff:
            typical = check.typical(rows)
            freq_hz, power_nw = signoff_typical(args.build / "signoff_tt")
            signoff = {"freq_hz": freq_hz, "power_nw": power_nw,
                       "pct": check.against_signoff(typical, freq_hz, power_nw),
                       "source": "signoff sim of the tran bench on the same netlist"}
            print(f"datasheet: second reading at tt, 27 C, 1.2 V against signoff {signoff['pct'][0]:+.3f} % in "
                  f"frequency and {signoff['pct'][1]:+.3f} % in power")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    findings = [f"{sample.parameter} gave no frequency at seed {sample.seed}" for sample in silent]
    failed = cace_failures(status, statuses, parameters, silent)
    failed += [f"second reading of {row.result.folder} is {row.freq_pct:+.3f} % and {row.power_pct:+.3f} % from CACE"
               for row in disagree]
    if signoff and max(abs(value) for value in signoff["pct"]) > check.SIGNOFF_LIMIT_PCT:
        failed.append("the second reading at tt, 27 C, 1.2 V is more than 2 % from signoff")

    if args.doc and not failed and signoff and not args.parameters and not args.finished:
        args.doc.mkdir(parents=True, exist_ok=True)
        plot_name = "wake_osc_supply.png"
        document.plot(results, args.doc / plot_name, args.source)
        text = document.text(sheet, parameters, results, silent, statuses, rows, signoff, spreads,
                             args.source, plot_name, minutes, jobs)
        (args.doc / "wake_osc.rst").write_text(text)
        summary = (folder / "summary.md").read_text()
        (args.doc / "summary.md").write_text(f"<!-- CACE's own summary, {args.source} -->\n\n{summary}")
        print(f"datasheet: wrote {args.doc / 'wake_osc.rst'}")

    for line in failed + findings:
        print(f"datasheet: {line}", file=sys.stderr)
    return 1 if failed or findings else 0


if __name__ == "__main__":
    sys.exit(main())
