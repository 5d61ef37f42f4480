# ==============================================================================
# document.py  tables and plot of the CACE datasheet
# ==============================================================================

import statistics

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from vernal_tick.datasheet import check

# display scale of a result, from its unit in the datasheet
SCALES = {"Hz": 1.0, "nW": 1e9, "%": 100.0, "periods": 1.0, "": 1.0}
CORNERS = ("tt", "ss", "ff", "sf", "fs")


def grid(header, rows):
    """An RST grid table."""
    cells = [header] + rows
    widths = [max(len(str(row[index])) for row in cells) for index in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    head = "+" + "+".join("=" * (width + 2) for width in widths) + "+"
    line = lambda row: "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) + " |"
    out = [rule, line(header), head]
    for row in rows:
        out += [line(row), rule]
    return "\n".join(out)


def figure(value, unit):
    return f"{value * SCALES.get(unit, 1.0):.4g}"


def limit(spec, key):
    entry = spec.get(key)
    if not entry:
        return ""
    value = entry["value"]
    if value == "any":
        return "any"
    unit = spec.get("unit", "")
    text = f"{value} {unit}".strip()
    return text if entry.get("fail", True) else f"{text} (no fail)"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def specification(sheet, parameters, results, statuses):
    rows = []
    for parameter in parameters:
        spec = sheet["parameters"][parameter.name]["spec"]
        expected = len(parameter.folders)
        for name in parameter.spec:
            found = [result.values[name] for result in results if result.parameter == parameter.name]
            unit = spec[name].get("unit", "")
            runs = len(found) if len(found) == expected else f"{len(found)} of {expected}"
            rows.append([parameter.name, name, limit(spec[name], "minimum"), limit(spec[name], "maximum"),
                         figure(min(found), unit), figure(statistics.median(found), unit),
                         figure(max(found), unit), unit or "", runs, statuses[name]])
    return grid(["Parameter", "Result", "Min limit", "Max limit", "Least", "Median", "Greatest", "Unit",
                 "Runs", "CACE"], rows)


def where(conditions):
    return f"{conditions['corner']}, {conditions['temperature']} C, {conditions['vdd']} V"


def corners(results):
    found = [result for result in results if result.parameter == "tran_corners"]
    order = lambda result: (CORNERS.index(result.conditions["corner"]), float(result.conditions["temperature"]),
                            float(result.conditions["vdd"]))
    rows = []
    for result in sorted(found, key=order):
        values = list(result.values.values())
        rows.append([where(result.conditions), f"{values[0]:.4g}", f"{values[1] * 1e9:.4g}",
                     f"{values[2] * 100:.3g}", f"{values[3] * 100:.4g}", f"{values[4] * 100:.3g}",
                     f"{values[5]:.3g}", f"{values[6] * 1e3:.4g}", f"{values[7]:g} / {values[8]:g}"])
    return grid(["Point", "Frequency (Hz)", "Power (nW)", "VOL (%)", "VOH (%)", "Duty (%)", "Start-up (periods)",
                 "Start-up (ms)", "Rises per ring period"], rows)


def supply(results):
    found = [result for result in results if result.parameter == "tran_supply"]
    temperatures = sorted({float(result.conditions["temperature"]) for result in found})
    supplies = sorted({float(result.conditions["vdd"]) for result in found})
    table = {(float(result.conditions["temperature"]), float(result.conditions["vdd"])): result for result in found}
    rows = []
    for vdd in supplies:
        row = [f"{vdd:g}"]
        for temperature in temperatures:
            values = list(table[(temperature, vdd)].values.values())
            row += [f"{values[0]:.4g}", f"{values[1] * 1e9:.4g}"]
        rows.append(row)
    header = ["VDD (V)"]
    for temperature in temperatures:
        header += [f"{temperature:g} C, Hz", f"{temperature:g} C, nW"]
    return grid(header, rows)


def readings(rows, samples=()):
    """Every run's figures beside the second reading's, the seed named on the runs of the parameters in samples."""
    out = []
    for row in rows:
        result = row.result
        label = where(result.conditions)
        if result.parameter in samples:
            label += f", seed {result.conditions['seed']}"
        out.append([result.parameter, label, f"{row.freq_hz:.6g}", f"{row.second.freq_hz:.6g}", f"{row.freq_pct:+.3f}",
                    f"{row.power_w * 1e9:.5g}", f"{row.second.power_w * 1e9:.5g}", f"{row.power_pct:+.3f}",
                    row.second.periods])
    return grid(["Parameter", "Point", "CACE Hz", "Second Hz", "Diff. %", "CACE nW", "Second nW", "Diff. %",
                 "Periods"], out)


def seeds_text(seeds):
    if len(seeds) == 1:
        return f"seed {seeds[0]}"
    return f"seeds {', '.join(str(seed) for seed in seeds[:-1])} and {seeds[-1]}"


def spread_line(spread):
    """One printed line of a mismatch point."""
    line = (f"{spread.parameter} at {where(spread.point)}: mean {spread.mean_hz:.5g} Hz, sigma "
            f"{spread.sigma_hz:.3g} Hz, sigma over mean {100 * spread.ratio:.3f} % over {spread.samples} of "
            f"{spread.runs} samples")
    if spread.silent_seeds:
        line += f", no frequency at {seeds_text(spread.silent_seeds)}"
    return line


def spread_table(spreads):
    rows = [[where(spread.point), spread.parameter, f"{spread.mean_hz:.5g}", f"{spread.sigma_hz:.3g}",
             f"{100 * spread.ratio:.3f}", f"{spread.samples} of {spread.runs}",
             ", ".join(spread.silent_seeds) or "none"] for spread in spreads]
    return grid(["Point", "Parameter", "Mean (Hz)", "Sigma (Hz)", "Sigma over mean (%)", "Samples with a frequency",
                 "Seeds without"], rows)


def silent_note(spreads):
    """A sentence on the samples that gave no frequency, or on their absence."""
    short = [spread for spread in spreads if spread.silent_seeds]
    if not short:
        return "Every sample gave a frequency."
    return " ".join(f"At {where(spread.point)}, {seeds_text(spread.silent_seeds)} gave no frequency, because the "
                    f"tran bench found too few edges on OUT, so the spread there is stated over {spread.samples} of "
                    f"{spread.runs} samples and CACE reports ``{spread.parameter}`` as Error." for spread in short)


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(results, path, source):
    found = [result for result in results if result.parameter == "tran_supply"]
    temperatures = sorted({float(result.conditions["temperature"]) for result in found})
    figure_, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 7.2), sharex=True)
    for temperature in temperatures:
        points = sorted((float(result.conditions["vdd"]), list(result.values.values()))
                        for result in found if float(result.conditions["temperature"]) == temperature)
        supplies = [vdd for vdd, _ in points]
        upper.semilogy(supplies, [values[0] for _, values in points], marker="o", label=f"{temperature:g} C")
        lower.semilogy(supplies, [values[1] * 1e9 for _, values in points], marker="o", label=f"{temperature:g} C")
    upper.set_ylabel("Frequency (Hz)")
    lower.set_ylabel("Total power (nW)")
    lower.set_xlabel("VDD (V)")
    upper.legend(title="tt")
    for axes in (upper, lower):
        axes.grid(True, which="both", alpha=0.3)
    upper.set_title(f"wake_osc at tt, CACE on the extracted netlist\n{source}", fontsize=9)
    figure_.tight_layout()
    figure_.savefig(path, dpi=110)
    plt.close(figure_)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def duty_note(results):
    """A sentence on the duty points outside the stretch row's window, which CACE marks as passing."""
    found = [result.values["duty"] for result in results if result.parameter == "tran_corners"]
    outside = [value for value in found if not 0.40 <= value <= 0.60]
    if not outside:
        return f"Duty lies inside 40 % to 60 % at all {len(found)} corner points."
    return (f"Duty is a stretch row and carries no fail in the datasheet, so CACE marks it as passing, but "
            f"{len(outside)} of the {len(found)} corner points lie outside 40 % to 60 % "
            f"({100 * min(found):.1f} % to {100 * max(found):.1f} %).")


def seed_range(parameters):
    """The seeds of the mismatch parameters, as one range where they share them."""
    shared = {tuple(parameter.conditions[parameter.collate]) for parameter in check.mismatch(parameters)}
    if len(shared) != 1:
        return "the seeds of each parameter"
    seeds = shared.pop()
    return f"the same {len(seeds)} seeds ({seeds[0]} to {seeds[-1]})"


def text(sheet, parameters, results, silent, statuses, rows, signoff, spreads, source, plot_name, minutes, jobs):
    typical = check.typical(rows)
    freq_pct, power_pct = signoff["pct"]
    worst_freq = max(rows, key=lambda row: abs(row.freq_pct))
    worst_power = max(rows, key=lambda row: abs(row.power_pct))
    samples = {spread.parameter for spread in spreads}
    written = "Every run" if not silent else f"Every run but the {len(silent)} mismatch samples of section 4"
    lines = [
        "wake_osc CACE datasheet",
        "=======================",
        "",
        f"CACE 2.13.0 ran the datasheet ``cace/wake_osc.yaml`` on the netlist that ``signoff extract`` writes for "
        f"``wake_osc`` ({source}). The {len(results) + len(silent)} runs took {minutes:.1f} minutes with {jobs} "
        f"jobs. {written} of the tran testbench template (``cace/templates/tran_tb.sch``) wrote its figures and its "
        f"raw vectors, and each raw file was read again by ``vernal_tick.datasheet.reading``. Area, drc and lvs are "
        f"judged by ``signoff run`` and are not part of this datasheet.",
        "",
        "1. Specification",
        "----------------",
        "",
        "The table below gives each result of the datasheet with its limits, the least, median and greatest value "
        "over the result's conditions, and CACE's status.",
        "",
        specification(sheet, parameters, results, statuses),
        "",
        duty_note(results),
        "",
        "2. Corner points",
        "----------------",
        "",
        "The 20 corner points of the specification read as follows (parameter ``tran_corners``). Start-up is "
        "counted in periods from the end of the 100 us supply ramp.",
        "",
        corners(results),
        "",
        "3. Supply and temperature",
        "-------------------------",
        "",
        f"Frequency and total power at tt over supply and temperature (parameter ``tran_supply``) are tabled below "
        f"and plotted in ``{plot_name}``.",
        "",
        supply(results),
        "",
        f".. image:: {plot_name}",
        "",
        "4. Mismatch",
        "-----------",
        "",
        f"The frequency under mismatch was run at the points below with {seed_range(parameters)}, each in the "
        f"kit's mismatch section of its corner. Sigma is the sample standard deviation over the samples that gave a "
        f"frequency. {silent_note(spreads)}",
        "",
        spread_table(spreads),
        "",
        "5. Second reading",
        "-----------------",
        "",
        f"The second reading counts rising crossings of OUT through VDD/2 over whole periods and integrates the "
        f"supply charge over the same periods, with its own window and crossing search, and checks that the last "
        f"sample of v(VDD) equals the condition's supply within 1 mV. It agrees with CACE's figures within "
        f"{check.READING_LIMIT_PCT:g} % at every run. The largest differences are {worst_freq.freq_pct:+.4f} % in "
        f"frequency ({worst_freq.result.parameter}, {where(worst_freq.result.conditions)}) and "
        f"{worst_power.power_pct:+.4f} % in power ({worst_power.result.parameter}, "
        f"{where(worst_power.result.conditions)}). At tt, 27 C, 1.2 V the second reading gives "
        f"{typical.second.freq_hz:.5g} Hz and {typical.second.power_w * 1e9:.5g} nW, against signoff's freq_tt of "
        f"{signoff['freq_hz']:.5g} Hz and power_tt of {signoff['power_nw']:.5g} nW ({signoff['source']}), "
        f"{freq_pct:+.3f} % and {power_pct:+.3f} % apart, inside the {check.SIGNOFF_LIMIT_PCT:g} % allowed.",
        "",
        "The table below gives every run.",
        "",
        readings(rows, samples),
        "",
    ]
    return "\n".join(lines)
