# ==============================================================================
# document.py  tables and text of doc/studies.rst
# ==============================================================================

import textwrap

from vernal_tick.sizing.grid import rst_table
from vernal_tick.studies import figures, header
from vernal_tick.studies.figures import NO_FULL_SWING, NO_OSCILLATION
from vernal_tick.studies.sweep import NOHEADER, OSC_A, OSC_B, SCHMITT
from vernal_tick.studies.values import StudyError

LETTER = "The Letter"
TITLE  = ("*Starved picowatt oscillator for remote sensor wake-up timer* (J.A. Kitchener and B.J. Phillips, "
          "Electronics Letters, 2012)")
WIDTH  = 78

# Osc A's ring and tran benches read the same ring, so they must agree this closely
BENCH_AGREEMENT = 0.02

# a header whose removal changes frequency and power by less than this gets the width sweep
SWEEP_BELOW_PCT   = 2.0
LETTER_SAVING_PCT = 20.0

# the long buffer's saving against the Schmitt trigger, averaged, in the Letter
LETTER_BUFFER_SAVING_PCT = 49.0
# start-up limit of the specification, in steady periods
START_MAX_PERIODS = 3.0
EXTRA_EDGES       = "extra edges"
NO_WHOLE_PERIOD   = "no ring period"


def table(title, columns, rows):
    return rst_table(fill(title), columns, rows)


def fill(text):
    return textwrap.fill(text, WIDTH, break_long_words=False, break_on_hyphens=False)


def number(value):
    return f"{value:.4g}"


def volts(vdd):
    return f"{vdd:.1f} V"


def out_cells(reading):
    """Frequency, power and energy at OUT, or the status in their place."""
    status = figures.out_status(reading)
    if status != "full swing":
        return [status, "", ""]
    out = reading.out
    return [number(out["freq"]), number(out["power"]), number(figures.energy_pj(out["power"], out["freq"]))]


def ring_cells(reading):
    if reading.ring is None:
        return [NO_OSCILLATION, "", "", "", ""]
    ring = reading.ring
    return [number(ring["freq"]), number(ring["power"]), number(figures.energy_pj(ring["power"], ring["freq"])),
            level(ring["low"]), level(ring["high"])]


def percent(value, digits=3):
    """A share in percent, without a minus sign on a figure that rounds to zero."""
    value = 0.0 if round(value, digits) == 0 else value
    return f"{value:.{digits}f}"


def level(value):
    """A node level in V, with the solver's few microvolts under zero read as zero."""
    return f"{0.0 if abs(value) < 5e-4 else value:.3f}"


def listing(supplies, run):
    """Supplies as words: every supply, a span of neighbours in the sweep, or a list."""
    supplies = sorted(supplies)
    if not supplies:
        return "none of the supplies run"
    if supplies == sorted(run):
        return f"every supply run ({volts(supplies[0])} to {volts(supplies[-1])})"
    ordered = sorted(run)
    first = ordered.index(supplies[0])
    if len(supplies) > 2 and ordered[first:first + len(supplies)] == supplies:
        return f"{volts(supplies[0])} to {volts(supplies[-1])}"
    return ", ".join(volts(vdd) for vdd in supplies)


# ------------------------------------------------------------------------------
# 1. Osc A against Osc B
# ------------------------------------------------------------------------------

def bench_agreement(readings, supplies):
    """Osc A's ring-bench figures against its tran bench at every supply; StudyError past 2 %."""
    worst = []
    for vdd in supplies:
        reading = readings[OSC_A.cell, vdd]
        if not figures.full_swing(reading) or reading.ring is None:
            raise StudyError(f"Osc A at {volts(vdd)}: no full swing at OUT, so its benches cannot be compared")
        for name in ("freq", "power"):
            ring, out = reading.ring[name], reading.out[name]
            if not figures.within(ring, out, BENCH_AGREEMENT):
                raise StudyError(f"Osc A at {volts(vdd)}: ring bench {name} {ring:.6g} against tran bench "
                                 f"{out:.6g}, outside {BENCH_AGREEMENT * 100:g} %")
            worst.append(((name, vdd), abs(figures.difference_pct(ring, out))))
    return figures.extreme(worst)


def ring_ratios(readings, supplies):
    """(vdd, Osc B over Osc A) of ring frequency and of ring energy, where both rings ran."""
    speed, energy = [], []
    for vdd in supplies:
        a, b = readings[OSC_A.cell, vdd].ring, readings[OSC_B.cell, vdd].ring
        if a is None or b is None:
            continue
        speed.append((vdd, b["freq"] / a["freq"]))
        energy.append((vdd, figures.energy_pj(b["power"], b["freq"]) / figures.energy_pj(a["power"], a["freq"])))
    return speed, energy


def section_osc_b(readings, supplies, source):
    lines = ["1. Osc A against Osc B", "----------------------", "",
             fill("Osc B is the Osc A ring with the starved NMOS of every stage moved to the VSS side of the switching "
             "NMOS, with the same devices, MIM loads and long buffer (``wake_osc_b``). When the switching NMOS "
             "turns on, the output shares its charge with the foot node, which carries the starved device's drain, "
             "so each fall starts with a step. Both blocks were run at tt, 27 C, from 1.0 V to 1.8 V on their "
             f"extracted netlists, {source}."), ""]

    rows = [[volts(vdd)] + out_cells(readings[OSC_A.cell, vdd]) + out_cells(readings[OSC_B.cell, vdd])
            for vdd in supplies]
    lines += ["1.1 Figures at OUT", "~~~~~~~~~~~~~~~~~~", ""]
    lines += table("The table below gives the tran bench's frequency, total power and energy per cycle at OUT "
                       "(Hz, nW, pJ). A step where OUT does not swing from under 10 % to over 90 % of VDD is marked "
                       f"{NO_FULL_SWING}, and one where neither OUT nor the ring node runs is marked {NO_OSCILLATION}.",
                       ["VDD", "Osc A Hz", "Osc A nW", "Osc A pJ", "Osc B Hz", "Osc B nW", "Osc B pJ"], rows)

    rows = [[volts(vdd)] + ring_cells(readings[OSC_A.cell, vdd]) + ring_cells(readings[OSC_B.cell, vdd])
            for vdd in supplies]
    lines += ["1.2 Figures at the ring", "~~~~~~~~~~~~~~~~~~~~~~~", ""]
    lines += table("The ring bench reads each ring at the buffer input node (``ring``) in the table below: "
                       "its frequency counted at the node's own mid-level, the block's total power over those "
                       "periods, "
                       "the energy per cycle, and the node's lowest and highest levels (Hz, nW, pJ, V).",
                       ["VDD", "A Hz", "A nW", "A pJ", "A low", "A high",
                        "B Hz", "B nW", "B pJ", "B low", "B high"], rows)
    (name, vdd), worst = bench_agreement(readings, supplies)
    lines += [fill("Osc A's OUT follows its ring, so its two benches read the same periods over different windows. "
              f"Their frequency and power agree within {worst:.3f} % at every supply (the largest difference in "
              f"{'frequency' if name == 'freq' else 'power'} at {volts(vdd)})."), ""]

    swing = {design.cell: [vdd for vdd in supplies if figures.full_swing(readings[design.cell, vdd])]
             for design in (OSC_A, OSC_B)}
    speed, energy = ring_ratios(readings, supplies)
    lines += ["1.3 Comparison with the Letter", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", ""]
    text = [f"{LETTER} (section Oscillator, Figs. 3 and 4) reports that Osc B saves power under some load "
            "conditions and that Osc A oscillates more slowly under the same conditions. Both blocks here drive "
            "the same long buffer and 10 fF.",
            f"OUT gives full swing at {listing(swing[OSC_A.cell], supplies)} with Osc A and at "
            f"{listing(swing[OSC_B.cell], supplies)} with Osc B."]
    if speed:
        slow, fast = figures.extreme(speed, greatest=False), figures.extreme(speed)
        text.append(f"Osc B's ring runs {slow[1]:.2f} times ({volts(slow[0])}) to {fast[1]:.2f} times "
                    f"({volts(fast[0])}) as fast as Osc A's, so Osc A oscillates more slowly, as the Letter "
                    "reports." if slow[1] > 1 else
                    f"Osc B's ring runs {slow[1]:.2f} times ({volts(slow[0])}) to {fast[1]:.2f} times "
                    f"({volts(fast[0])}) as fast as Osc A's, so the Letter's slower Osc A is not reproduced at "
                    "every supply.")
    blocked = [vdd for vdd in supplies if vdd not in swing[OSC_B.cell] and readings[OSC_B.cell, vdd].ring]
    if blocked:
        lows = [(vdd, readings[OSC_B.cell, vdd].ring["low"]) for vdd in blocked]
        least, most = figures.extreme(lows, greatest=False), figures.extreme(lows)
        text.append(f"At {listing(blocked, supplies)} Osc B's buffer input falls no lower than "
                    f"{least[1]:.3f} V ({volts(least[0])}) to {most[1]:.3f} V ({volts(most[0])}), and the tran bench "
                    "finds no full swing at OUT, so the block gives no clock.")
        cheaper = [vdd for vdd in blocked if readings[OSC_A.cell, vdd].ring is not None
                   and readings[OSC_B.cell, vdd].ring["power"] < readings[OSC_A.cell, vdd].ring["power"]]
        if cheaper:
            text.append(f"The block then draws less than Osc A at {listing(cheaper, supplies)} (section 1.2), "
                        "because its buffer input stays near VDD, where the buffer draws little through-current. "
                        "That is no saving, since the block gives no clock there.")
    both = [vdd for vdd in supplies if vdd in swing[OSC_A.cell] and vdd in swing[OSC_B.cell]]
    if both:
        savings = [(vdd, figures.saving_pct(readings[OSC_B.cell, vdd].out["power"],
                                            readings[OSC_A.cell, vdd].out["power"])) for vdd in both]
        best = figures.extreme(savings)
        text.append(f"Where both give full swing, Osc B's total power at OUT is {best[1]:.1f} % under Osc A's at "
                    f"best ({volts(best[0])}); a negative figure is a loss.")
    else:
        text.append("No supply gives full swing with both blocks, so the Letter's saving for Osc B cannot be "
                    "read at OUT in this kit.")
    lines += [fill(" ".join(text)), ""]
    return lines


# ------------------------------------------------------------------------------
# 2. With and without the wide PMOS
# ------------------------------------------------------------------------------

def header_pairs(readings, supplies):
    """(vdd, frequency difference %, saving %) where both blocks give full swing."""
    found = []
    for vdd in supplies:
        with_part, without = readings[OSC_A.cell, vdd], readings[NOHEADER.cell, vdd]
        if not (figures.full_swing(with_part) and figures.full_swing(without)):
            continue
        found.append((vdd, figures.difference_pct(with_part.out["freq"], without.out["freq"]),
                      figures.saving_pct(with_part.out["power"], without.out["power"])))
    return found


def needs_sweep(pairs):
    """Whether the extracted pair differs by less than the sweep threshold in frequency and power."""
    return bool(pairs) and all(abs(freq) < SWEEP_BELOW_PCT and abs(saving) < SWEEP_BELOW_PCT
                               for _, freq, saving in pairs)


def sweep_cells(found, width, vdd):
    figures_at = found[width, vdd]
    if figures_at is None:
        return [NO_OSCILLATION, "", ""]
    none = found[None, vdd]
    saving = "" if none is None else percent(figures.saving_pct(figures_at["power"], none["power"]))
    return [number(figures_at["freq"]), number(figures_at["power"]), saving]


def section_header(readings, supplies, source, swept=None, sweep_source=""):
    lines = ["2. With and without the wide PMOS", "---------------------------------", "",
             fill("The header-less rival drops the always-on 2/0.15 um PMOS from every stage and puts the switching "
             "PMOS's source at VDD, with every other size unchanged (``wake_osc_noheader``). Both blocks were run "
             f"at tt, 27 C, from 1.0 V to 1.8 V on their extracted netlists, {source}."), ""]
    rows = []
    pairs = {vdd: (freq, saving) for vdd, freq, saving in header_pairs(readings, supplies)}
    for vdd in supplies:
        cells = out_cells(readings[OSC_A.cell, vdd])[:2] + out_cells(readings[NOHEADER.cell, vdd])[:2]
        cells += [percent(pairs[vdd][0]), percent(pairs[vdd][1])] if vdd in pairs else ["", ""]
        rows.append([volts(vdd)] + cells)
    lines += ["2.1 Figures at OUT", "~~~~~~~~~~~~~~~~~~", ""]
    lines += table("The table below sets ``wake_osc`` beside the header-less rival (Hz, nW), with the frequency "
                       "difference and the power saved by the header in percent of the rival's power.",
                       ["VDD", "with Hz", "with nW", "without Hz", "without nW", "freq diff %", "saving %"], rows)

    text = [f"{LETTER} (section Oscillator) reports that the wide always-on PMOS reduced power by "
            f"{LETTER_SAVING_PCT:.0f} %."]
    listed = [(vdd, saving) for vdd, (_, saving) in pairs.items()]
    if listed:
        best = figures.extreme(listed)
        worst = figures.extreme(listed, greatest=False)
        text.append(f"Here the header saves {percent(worst[1])} % ({volts(worst[0])}) to {percent(best[1])} % "
                    f"({volts(best[0])}) of the power, so the Letter's saving is "
                    + ("reproduced." if best[1] >= LETTER_SAVING_PCT else "not reproduced by this pair."))
    else:
        text.append("No supply gave full swing with both blocks, so no saving was read.")
    lines += ["2.2 Comparison with the Letter", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", "", fill(" ".join(text)), ""]

    if swept is not None:
        lines += ["2.3 Header width", "~~~~~~~~~~~~~~~~", "",
                  fill(f"The extracted pair differs by less than {SWEEP_BELOW_PCT:g} % in frequency and power at every "
                  "supply, so the header width was swept on the schematic of ``wake_osc`` (none, then 0.42 um to "
                  f"8 um at 0.15 um) at tt, 27 C, {sweep_source}. Without a header the header-less rival's own "
                  "schematic was run."), ""]
        volts_run = sorted({vdd for _, vdd in swept})
        rows = [[header.label(width)] + [cell for vdd in volts_run for cell in sweep_cells(swept, width, vdd)]
                for width in header.WIDTHS]
        columns = ["header"] + [name for vdd in volts_run
                                for name in (f"{vdd:.1f} V Hz", f"{vdd:.1f} V nW", "saving %")]
        lines += table("The table below gives frequency, total power and the power saved against no header, "
                           "in percent, at each width (Hz, nW).", columns, rows)
        savings = [((width, vdd), figures.saving_pct(swept[width, vdd]["power"], swept[None, vdd]["power"]))
                   for width in header.WIDTHS[1:] for vdd in volts_run
                   if swept[width, vdd] is not None and swept[None, vdd] is not None]
        if savings:
            (width, vdd), best = figures.extreme(savings)
            verdict = ("which reaches" if best >= LETTER_SAVING_PCT else "so no width run gives")
            text = (f"The largest saving of the sweep is {percent(best)} % ({header.label(width)} at "
                    f"{volts(vdd)}), {verdict} the Letter's {LETTER_SAVING_PCT:.0f} %.")
            if best < LETTER_SAVING_PCT:
                text += (" The 0.42/1 um switching PMOS in series with the header is far weaker than any header "
                         "width run, so the header barely moves the current that a stage draws. The Letter's "
                         "figure rests on its own process (0.35 um) and sizes, which its text does not give, and "
                         "is not reproduced by this ring in this kit.")
            lines += [fill(text), ""]
        else:
            lines += ["No width gave figures beside a run without a header, so no saving was read.", ""]
    return lines


# ------------------------------------------------------------------------------
# 3. Long buffer against Schmitt trigger
# ------------------------------------------------------------------------------

def edges_text(out):
    """OUT rises per ring period as printed: one figure, or least to greatest."""
    if out.get("edges") is None:
        return NO_WHOLE_PERIOD
    least, greatest = out["edges"]
    return f"{least:g}" if least == greatest else f"{least:g} to {greatest:g}"


def one_edge(out):
    return out is not None and out.get("edges") == (1, 1)


def buffer_status(out):
    """Status at OUT from the tran bench alone: a point without figures is no oscillation."""
    if out is None:
        return NO_OSCILLATION
    if out["vol"] > figures.VOL_MAX_PCT or out["voh"] < figures.VOH_MIN_PCT:
        return NO_FULL_SWING
    if not one_edge(out):
        return EXTRA_EDGES
    return "full swing"


def in_range(out):
    """Starts within the specification's periods, full swing and one OUT rise per ring period."""
    return buffer_status(out) == "full swing" and out["start"] <= START_MAX_PERIODS


def buffer_cells(out):
    """Frequency, power, energy and edges of one block at one supply.

    A point with other than one OUT rise per ring period gets its edges and
    power but no frequency, so that an edge count is never read as a clock.
    """
    status = buffer_status(out)
    if status in (NO_OSCILLATION, NO_FULL_SWING):
        return [status, "", "", ""]
    if status == EXTRA_EDGES:
        return [EXTRA_EDGES, number(out["power"]), "", edges_text(out)]
    return [number(out["freq"]), number(out["power"]), number(figures.energy_pj(out["power"], out["freq"])),
            edges_text(out)]


def buffer_savings(readings, supplies):
    """(vdd, saving %) of the long buffer against the Schmitt trigger where both give a clean clock."""
    found = []
    for vdd in supplies:
        long_out, schmitt_out = readings[OSC_A.cell, vdd].out, readings[SCHMITT.cell, vdd].out
        if buffer_status(long_out) == "full swing" and buffer_status(schmitt_out) == "full swing":
            found.append((vdd, figures.saving_pct(long_out["power"], schmitt_out["power"])))
    return found


def mean(pairs):
    if not pairs:
        raise StudyError("no values to average")
    return sum(value for _, value in pairs) / len(pairs)


def corner_label(point):
    return f"{point.corner}, {point.temp:g} C, {volts(point.vdd)}"


def range_cells(out):
    if out is None:
        return [NO_OSCILLATION, "", "", ""]
    swing = "yes" if buffer_status(out) != NO_FULL_SWING else "no"
    return [number(out["start"]), swing, edges_text(out), number(out["power"])]


def femto(value):
    return f"{value * 1e15:.1f}"


def section_cell(result, source):
    """Section 3.1 from a cell.CellStudy: trip points and gate capacitance of the extracted cells."""
    lines = ["3.1 Figures of the cell", "~~~~~~~~~~~~~~~~~~~~~~~", ""]
    rows = [[volts(point.vdd), f"{point.upper:.3f}", f"{point.lower:.3f}", f"{point.hysteresis * 1e3:.0f}",
             f"{100 * point.hysteresis / point.vdd:.0f}"] for point in result.trips]
    lines += table("The trip points of ``schmitt_buffer`` come from an up and a down DC sweep of IN in 1 mV "
                   f"steps on its extracted netlist at tt, 27 C, with OUT unloaded, {source}. The upper trip is "
                   "read where OUT falls through VDD/2 on the rising sweep and the lower trip where OUT rises "
                   "through VDD/2 on the falling sweep. The table below gives both trips (V) and the hysteresis "
                   "(mV and percent of VDD). The long buffer, swept the same way as a check of the method, reads "
                   "no hysteresis at any of these supplies.",
                   ["VDD", "upper", "lower", "hysteresis", "% of VDD"], rows)

    rows = []
    for capacitance in (result.schmitt_cap, result.long_buffer_cap):
        hand = capacitance.hand
        rows.append([f"``{capacitance.cell}``", femto(capacitance.up_f), femto(capacitance.down_f),
                     femto(capacitance.mean_f), f"{hand.area_um2:.2f}", femto(hand.total_f),
                     f"{hand.total_f / capacitance.mean_f:.2f}"])
    lines += table("The gate capacitance that the ring sees is read the same way for both cells on their "
                   "extracted netlists at tt, 27 C, 1.2 V. IN ramps from 0 V to VDD in 1 ms and back, with 10 fF "
                   "on OUT, and the charge drawn through IN over each ramp is divided by VDD. The hand figure "
                   "sums Cox W L (VDD - Vt)/VDD over the gates on IN, their overlap, and the wiring capacitance "
                   "of IN in the extracted netlist. It leaves out the charge below threshold, so it reads low. "
                   "The table below gives the ramps, their mean and the hand figure (fF), with the gate area on "
                   "IN (um2).", ["cell", "rising", "falling", "mean", "gate area", "hand", "hand/mean"], rows)
    lines += [fill(f"The Schmitt trigger presents {100 * result.ratio:.1f} % of the long buffer's gate capacitance "
                   "to the ring, so at most the long buffer's, and the ring's MIM loads keep their margin "
                   "over the buffer gate." if result.ratio <= 1 else
                   f"The Schmitt trigger presents {100 * result.ratio:.1f} % of the long buffer's gate capacitance "
                   "to the ring, more than the long buffer's, so the ring's loads were sized for a lighter buffer "
                   "than this one."), ""]
    return lines


def section_buffers(readings, supplies, corners, points, source, corner_source, cell_lines, methods=None,
                    method_source=""):
    lines = ["3. Long buffer against Schmitt trigger", "--------------------------------------", "",
             fill("``wake_osc_schmitt`` drives a six-transistor Schmitt trigger (``schmitt_buffer``) from the Osc A "
                  "ring of ``wake_osc`` in place of the long buffer, with every other device and load unchanged. "
                  "Its sizes and the reasons for them are given in ``doc/schmitt_buffer.rst``. Each tran bench "
                  "also counts the ring's periods at the buffer input node over the window of its OUT figures, and "
                  "prints the least and greatest count of OUT rises in one ring period. A point where that is not "
                  f"exactly one is printed as {EXTRA_EDGES} with its power, and never as a frequency."), ""]
    lines += cell_lines

    rows = []
    savings = dict(buffer_savings(readings, supplies))
    for vdd in supplies:
        cells = buffer_cells(readings[OSC_A.cell, vdd].out) + buffer_cells(readings[SCHMITT.cell, vdd].out)
        rows.append([volts(vdd)] + cells + [percent(savings[vdd], 1) if vdd in savings else ""])
    lines += ["3.2 Figures over supply", "~~~~~~~~~~~~~~~~~~~~~~~", ""]
    lines += table("Both blocks were run at tt, 27 C, from 1.0 V to 1.8 V on their extracted netlists, "
                   f"{source}. The table below gives the frequency, total power and energy per cycle at OUT (Hz, nW, "
                   "pJ), the OUT rises per ring period, and the power that the long buffer saves against the "
                   "Schmitt trigger in percent of the Schmitt trigger's power.",
                   ["VDD", "long Hz", "long nW", "long pJ", "long edges",
                    "Schmitt Hz", "Schmitt nW", "Schmitt pJ", "Schmitt edges", "saving %"], rows)

    rows = []
    for vdd in supplies:
        cells = []
        for design in (OSC_A, SCHMITT):
            ring = readings[design.cell, vdd].ring
            cells += ([NO_OSCILLATION, "", ""] if ring is None
                      else [number(ring["freq"]), level(ring["low"]), level(ring["high"])])
        rows.append([volts(vdd)] + cells)
    lines += ["3.3 Figures at the ring", "~~~~~~~~~~~~~~~~~~~~~~~", ""]
    lines += table("The ring bench reads the buffer input node of each block in the table below: the ring "
                   "frequency at the node's own mid-level and the node's lowest and highest levels (Hz, V). A "
                   "buffer that kicks its input through its gate capacitance as OUT switches would lift the highest "
                   "level above VDD.", ["VDD", "long Hz", "long low", "long high",
                                        "Schmitt Hz", "Schmitt low", "Schmitt high"], rows)

    rows = [[corner_label(point)] + range_cells(corners[OSC_A.cell, point]) + range_cells(corners[SCHMITT.cell, point])
            for point in points]
    lines += ["3.4 Operating range", "~~~~~~~~~~~~~~~~~~~", ""]
    lines += table("Both blocks were run at the 20 corner points of the specification's vol, voh and startup rows "
                   f"on their extracted netlists, {corner_source}. The table below gives the start-up time in steady "
                   "periods, whether OUT swings from at most 10 % to at least 90 % of VDD, the OUT rises per ring "
                   f"period and the total power (nW). A point where the tran bench printed no figure is marked "
                   f"{NO_OSCILLATION}.",
                   ["point", "long start", "long swing", "long edges", "long nW",
                    "Schmitt start", "Schmitt swing", "Schmitt edges", "Schmitt nW"], rows)

    if methods is not None:
        lines += section_methods(methods, method_source)
    lines += ["3.6 Comparison with the Letter", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", ""]
    lines += [fill(" ".join(buffer_verdict(readings, supplies, corners, points))), ""]
    return lines


NO_FIGURES = "no figures"


def method_cells(out):
    if out is None:
        return [NO_FIGURES, "", ""]
    status = buffer_status(out)
    frequency = number(out["freq"]) if status == "full swing" else status
    return [frequency, number(out["power"]), edges_text(out)]


def method_verdict(methods, points):
    """Sentences on the extra edges under each method, from the figures alone."""
    def labels(chosen):
        return "; ".join(corner_label(point) for point in chosen)

    text = []
    for method, name in (("gear", "Gear integration"), ("trap", "the trapezoidal rule")):
        found = {point: methods[method, point] for point in points}
        one = [point for point, out in found.items() if one_edge(out)]
        extra = [point for point, out in found.items() if out is not None and not one_edge(out)]
        none = [point for point, out in found.items() if out is None]
        sentence = f"With {name} the cell gives one OUT rise per ring period at {len(one)} of {len(points)} points"
        if extra:
            sentence += f", other counts at {labels(extra)}"
        if none:
            sentence += f", and no figures at {labels(none)}"
        text.append(sentence + ".")
    ratios = [(point, max(methods["gear", point]["power"] / methods["trap", point]["power"],
                          methods["trap", point]["power"] / methods["gear", point]["power"]))
              for point in points if methods["gear", point] is not None and methods["trap", point] is not None]
    if ratios:
        point, worst = figures.extreme(ratios)
        text.append(f"Where both printed, the power read with the trapezoidal rule differs from Gear's by up to "
                    f"{worst:.2f} times ({corner_label(point)}).")
    if all(one_edge(methods["gear", point]) for point in points):
        text.append("The review's extra rises are not reproduced by this bench with Gear integration, with which "
                    "every bench of the project runs. The edges rows hold every block to one rise per period in "
                    "each run all the same.")
    return text


def section_methods(methods, source):
    points = list(dict.fromkeys(point for _, point in methods))
    lines = ["3.5 Extra edges and the integration method", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
             fill("The plan's review saw extra OUT rises with a Schmitt trigger of 0.42/5 um input and feedback "
                  "devices on this ring (``doc/design_review.rst``, T3). That cell was put in place of "
                  "``schmitt_buffer`` and run in the Schmitt rival's tran bench on the schematic, "
                  f"{source}, once as committed with Gear integration and once with the bench's "
                  "``.option method=gear`` line removed, so that ngspice integrates by its default trapezoidal "
                  "rule. Both runs cap the step at 1/2000 of the period."), ""]
    rows = [[corner_label(point)] + method_cells(methods["gear", point]) + method_cells(methods["trap", point])
            for point in points]
    lines += table("The table below gives the frequency (Hz) and total power (nW) at OUT and the OUT rises per ring "
                   f"period with each method. A run that printed no figures is marked {NO_FIGURES}.",
                   ["point", "Gear Hz", "Gear nW", "Gear edges", "trap Hz", "trap nW", "trap edges"], rows)
    lines += [fill(" ".join(method_verdict(methods, points))), ""]
    return lines


def buffer_verdict(readings, supplies, corners, points):
    text = [f"{LETTER} (section Shaping load, Fig. 5) reports that its long inverters used "
            f"{LETTER_BUFFER_SAVING_PCT:.0f} % less total power than a Schmitt trigger on average, and that they "
            "had the wider operating range."]
    savings = buffer_savings(readings, supplies)
    if savings:
        least, most = figures.extreme(savings, greatest=False), figures.extreme(savings)
        average = mean(savings)
        text.append(f"Here the long buffer saves {percent(average, 1)} % on average over "
                    f"{listing([vdd for vdd, _ in savings], supplies)} at tt, 27 C, from {percent(least[1], 1)} % "
                    f"({volts(least[0])}) to {percent(most[1], 1)} % ({volts(most[0])}).")
        if average >= LETTER_BUFFER_SAVING_PCT:
            text.append("The Letter's average saving is reproduced.")
        elif average > 0:
            text.append("The long buffer keeps the lower power, as in the Letter, but saves less than the Letter's "
                        f"{LETTER_BUFFER_SAVING_PCT:.0f} %.")
        else:
            text.append("The Schmitt trigger draws less on average, so the Letter's result is not reproduced.")
        wins = [(vdd, -saving) for vdd, saving in savings if saving < 0]
        if wins:
            best = figures.extreme(wins)
            text.append(f"The Schmitt trigger draws less at {listing([vdd for vdd, _ in wins], supplies)}, by up to "
                        f"{percent(best[1], 1)} % of its own power ({volts(best[0])}).")
    else:
        text.append("No supply gave a clean clock with both blocks, so no saving was read.")

    counts = {design.cell: [point for point in points if in_range(corners[design.cell, point])]
              for design in (OSC_A, SCHMITT)}
    long_count, schmitt_count = len(counts[OSC_A.cell]), len(counts[SCHMITT.cell])
    text.append(f"At the 20 corner points, the long buffer starts within {START_MAX_PERIODS:g} periods with full "
                f"swing and one OUT rise per ring period at {long_count}, and the Schmitt trigger at "
                f"{schmitt_count}.")
    if long_count > schmitt_count:
        text.append("The long buffer has the wider operating range, as in the Letter.")
    elif long_count == schmitt_count:
        text.append("Neither has the wider operating range over these points, which differs from the Letter.")
    else:
        text.append("The Schmitt trigger has the wider operating range here, which differs from the Letter.")
    only = [point for point in counts[SCHMITT.cell] if point not in counts[OSC_A.cell]]
    if only:
        text.append("Only the Schmitt trigger works at " + "; ".join(corner_label(point) for point in only) + ".")
    only = [point for point in counts[OSC_A.cell] if point not in counts[SCHMITT.cell]]
    if only:
        text.append("Only the long buffer works at " + "; ".join(corner_label(point) for point in only) + ".")
    cheaper = [(point, figures.saving_pct(corners[SCHMITT.cell, point]["power"], corners[OSC_A.cell, point]["power"]))
               for point in points if in_range(corners[OSC_A.cell, point]) and in_range(corners[SCHMITT.cell, point])]
    wins = [(point, saving) for point, saving in cheaper if saving > 0]
    if cheaper and wins:
        best = figures.extreme(wins)
        text.append(f"Where both work, the Schmitt trigger draws less at {len(wins)} of {len(cheaper)} points, by up "
                    f"to {percent(best[1], 1)} % of the long buffer's power ({corner_label(best[0])}).")
    elif cheaper:
        text.append(f"Where both work ({len(cheaper)} points), the long buffer draws less at every one.")
    return text


def write(path, readings, supplies, source, plot_name, swept=None, sweep_source="", checked="",
          buffers=None):
    """The document; buffers holds the arguments of section 3 after the supplies, where it was run."""
    text = [".. written by python3 -m vernal_tick.studies (make study); do not edit", "",
            "Studies of wake_osc and its rivals", "==================================", "",
            fill("Each rival changes one thing in ``wake_osc`` and is drawn by the same block code, so that the "
                 f"comparisons of {TITLE}, the Letter below, can be run in this kit. {checked}"), ""]
    text += section_osc_b(readings, supplies, source)
    text += [f".. figure:: {plot_name}", "",
             "   Frequency and total power against supply at tt, 27 C, at OUT where it gives full swing "
             "(solid) and at the ring node (dashed).", ""]
    text += section_header(readings, supplies, source, swept, sweep_source)
    if buffers is not None:
        text += section_buffers(readings, supplies, *buffers)
    with open(path, "w") as handle:
        handle.write("\n".join(text))
