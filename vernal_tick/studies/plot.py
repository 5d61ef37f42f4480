# ==============================================================================
# plot.py  frequency and power against supply
# ==============================================================================

import math

import matplotlib

matplotlib.use("Agg")

from matplotlib import pyplot, ticker  # noqa: E402

from vernal_tick.studies import figures  # noqa: E402
from vernal_tick.studies.sweep import DESIGNS  # noqa: E402

COLOURS = {"wake_osc": "tab:blue", "wake_osc_b": "tab:red", "wake_osc_noheader": "tab:green"}
# the header-less rival lies on Osc A, so it is drawn thin and dotted over it
STYLES  = {"wake_osc": ("-o", "--"), "wake_osc_b": ("-o", "--"), "wake_osc_noheader": (":x", None)}


def series(readings, cell, supplies, part):
    """(supplies, frequencies, powers) of one design, at OUT where it gives full swing or at the ring."""
    found = []
    for vdd in supplies:
        reading = readings[cell, vdd]
        if part == "out" and figures.full_swing(reading):
            found.append((vdd, reading.out["freq"], reading.out["power"]))
        elif part == "ring" and reading.ring is not None:
            found.append((vdd, reading.ring["freq"], reading.ring["power"]))
    return [list(column) for column in zip(*found)] if found else [[], [], []]


def minor_label(value, _):
    """Labels on the minor ticks of 2 and 5 of each decade."""
    leading = round(value / 10 ** math.floor(math.log10(value)))
    return f"{value:g}" if leading in (2, 5) else ""


def write(path, readings, supplies):
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7.5, 3.2), dpi=100)
    for design in DESIGNS:
        colour = COLOURS[design.cell]
        for part, style in zip(("out", "ring"), STYLES[design.cell]):
            if style is None:
                continue
            vdd, freq, power = series(readings, design.cell, supplies, part)
            if not vdd:
                continue
            name = f"{design.title}, {'OUT' if part == 'out' else 'ring'}"
            left.plot(vdd, freq, style, color=colour, markersize=3, label=name)
            right.plot(vdd, power, style, color=colour, markersize=3, label=name)
    left.set(xlabel="VDD (V)", ylabel="frequency (Hz)", yscale="log")
    right.set(xlabel="VDD (V)", ylabel="total power (nW)", yscale="log")
    for axes in (left, right):
        axes.grid(True, which="both", linewidth=0.3)
        axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
        axes.yaxis.set_minor_formatter(ticker.FuncFormatter(minor_label))
    right.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)
