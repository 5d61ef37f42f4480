# ==============================================================================
# document.py  tables and text of doc/studies.rst
# ==============================================================================

import textwrap

from vernal_tick.sizing.grid import rst_table
from vernal_tick.studies import figures, header
from vernal_tick.studies.figures import NO_FULL_SWING, NO_OSCILLATION
from vernal_tick.studies.sweep import NOHEADER, OSC_A, OSC_B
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


def write(path, readings, supplies, source, plot_name, swept=None, sweep_source="", checked=""):
    text = [".. written by python3 -m vernal_tick.studies (make study); do not edit", "",
            "Studies of wake_osc and its rivals", "==================================", "",
            fill("Each rival changes one thing in ``wake_osc`` and is drawn by the same block code, so that the "
                 f"comparisons of {TITLE}, the Letter below, can be run in this kit. {checked}"), ""]
    text += section_osc_b(readings, supplies, source)
    text += [f".. figure:: {plot_name}", "",
             "   Frequency and total power against supply at tt, 27 C, at OUT where it gives full swing "
             "(solid) and at the ring node (dashed).", ""]
    text += section_header(readings, supplies, source, swept, sweep_source)
    with open(path, "w") as handle:
        handle.write("\n".join(text))
