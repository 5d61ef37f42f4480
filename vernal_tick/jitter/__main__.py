# ==============================================================================
# __main__.py  jitter bench beside its hand estimate
# ==============================================================================

import argparse
import concurrent.futures
import math
import pathlib
import re
import shutil
import sys

from vernal_tick.jitter import estimate, noise, sources
from vernal_tick.studies import sweep, values
from vernal_tick.studies.values import Point

POINT   = Point(sources.VDD_V, sources.TEMPERATURE, sources.CORNER)
NETLIST = pathlib.Path("build", "extracted", "wake_osc.spice")
ROW     = "jitter"

# the bench's figure and the hand estimate must agree within this factor
AGREEMENT = 2.0

AMPLITUDE_LINE = re.compile(r"^\.param noise_(starved|switch)=\S+$", re.MULTILINE)


def silent_bench(benches, folder):
    """A copy of the bench decks in which every noise source is zero, for the numerical floor."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for deck in pathlib.Path(benches).glob("*.sp"):
        shutil.copy(deck, folder / deck.name)
    jitter = folder / "jitter.sp"
    text, count = AMPLITUDE_LINE.subn(lambda match: f".param noise_{match[1]}=0", jitter.read_text())
    if count != 2:
        raise noise.NoiseError(f"{jitter}: {count} amplitude lines, expected 2")
    jitter.write_text(text)
    return folder


def bench_figures(call):
    """{period_jitter_ppm, jitter_periods, jitter_freq_hz} of one signoff sim call, from its values and log."""
    rows = sweep.run_call(call)
    if ROW not in rows:
        raise noise.NoiseError(f"{call.folder}: the jitter bench printed no figure")
    _, log = values.run_log(call.folder, "jitter", call.point)
    printed = {}
    for line in log.splitlines():
        match = values.FIGURE_LINE.match(line)
        if match:
            printed[match[1]] = float(match[2])
    wanted = ("period_jitter_ppm", "jitter_periods", "jitter_freq_hz")
    if any(name not in printed for name in wanted):
        raise noise.NoiseError(f"{call.folder}: the jitter log lacks one of {', '.join(wanted)}")
    if not math.isclose(printed["period_jitter_ppm"], rows[ROW], rel_tol=1e-6):
        raise noise.NoiseError(f"{call.folder}: values.csv reads {rows[ROW]}, the log {printed['period_jitter_ppm']}")
    return printed


def agree(bench_ppm, hand_ppm, factor=AGREEMENT):
    if bench_ppm <= 0 or hand_ppm <= 0:
        raise noise.NoiseError(f"jitter {bench_ppm} ppm against {hand_ppm} ppm: both must be positive")
    return max(bench_ppm, hand_ppm) / min(bench_ppm, hand_ppm) <= factor


def document(found, source):
    starved, switch = found["densities"]
    capacitances, falls, bench, floor = found["capacitances"], found["falls"], found["bench"], found["floor"]
    hand_period = sum(falls)
    bench_period = 1 / bench["jitter_freq_hz"]
    level = starved.bias.drain
    lines = [
        ".. written by python3 -m vernal_tick.jitter (make jitter); do not edit", "",
        f"The figures below come from {source}, at {POINT.corner}, {POINT.temp:g} C, {POINT.vdd:g} V.", "",
        "The noise densities of the two devices of a stage that conduct during a slow fall are",
        f"read by ``.noise`` over {sources.BAND_HZ[0]:g} Hz to {sources.BAND_HZ[1]:g} Hz, where each is flat,",
        "and the bench's sources are sized from them.", "",
        ".. list-table::", "   :header-rows: 1", "   :widths: 22 16 16 16 14 16", "",
        "   * - Device", "     - VDS", "     - Drain current", "     - Density", "     - Over 2qI",
        "     - Source rms"]
    for density, amplitude in ((starved, found["amplitudes"][0]), (switch, found["amplitudes"][1])):
        over = f"{density.density / density.shot:.3f}" if density.shot > 1e-30 else "n/a"
        lines += [f"   * - {density.bias.name}", f"     - {density.bias.drain - density.bias.source:.3f} V",
                  f"     - {density.current:.4g} A", f"     - {density.density:.4g} A^2/Hz",
                  f"     - {over}", f"     - {amplitude:.4g} A"]
    lines += ["", f"The ring nodes, each held at {level:.3f} V (the middle of a fall from VDD to the stage trip),",
              f"carry the capacitances below at {estimate.FREQUENCY_HZ / 1e6:g} MHz on the extracted netlist. Each fall is",
              f"the node's charge over {sources.VDD_V - sources.STAGE_TRIP_V:.3f} V at the starved device's current.", "",
              ".. list-table::", "   :header-rows: 1", "   :widths: 30 35 35", "",
              "   * - Node", "     - Capacitance", "     - Fall"]
    for node, farads, fall in zip(estimate.NODES, capacitances, falls):
        lines += [f"   * - ``{node}``", f"     - {farads * 1e15:.1f} fF", f"     - {fall * 1e3:.2f} ms"]
    lines += ["", "The hand estimate and the bench give the period jitter below.", "",
              ".. list-table::", "   :header-rows: 1", "   :widths: 50 25 25", "",
              "   * - Reading", "     - Period", "     - Period jitter",
              "   * - hand, falls from the node capacitances", f"     - {hand_period * 1e3:.2f} ms",
              f"     - {found['hand_ppm']:.1f} ppm",
              "   * - hand, falls scaled to the bench's period", f"     - {bench_period * 1e3:.2f} ms",
              f"     - {found['scaled_ppm']:.1f} ppm",
              f"   * - bench, {bench['jitter_periods']:.0f} periods", f"     - {bench_period * 1e3:.2f} ms",
              f"     - {bench['period_jitter_ppm']:.1f} ppm",
              f"   * - bench with every source at zero, {floor['jitter_periods']:.0f} periods",
              f"     - {1e3 / floor['jitter_freq_hz']:.2f} ms", f"     - {floor['period_jitter_ppm']:.1f} ppm",
              "", f"The bench reads {bench['period_jitter_ppm'] / found['hand_ppm']:.2f} times the hand estimate,",
              f"within the factor of {AGREEMENT:g} that the two must meet. With {bench['jitter_periods']:.0f} periods "
              f"its statistical error is about {100 / math.sqrt(2 * bench['jitter_periods']):.0f} %.",
              "The switching NMOS is left out of the hand estimate, because its noise current",
              "circulates through its own channel and barely reaches the falling node.",
              f"The kit's model gives the starved device {starved.density / starved.shot:.3f} of the full shot "
              "noise 2qI,",
              f"so a jitter from 2qI would read {found['hand_ppm'] * math.sqrt(starved.shot / starved.density):.0f} "
              "ppm by the same hand estimate."]
    return "\n".join(lines) + "\n"


def run(netlist, build, processes=2):
    starved, switch = sources.densities()
    committed = sources.current(sources.TESTBENCH.read_text())
    if committed != sources.block(starved, switch):
        raise noise.NoiseError(f"{sources.TESTBENCH} holds other amplitudes than .noise gives: "
                               "run make jitter-sources and make netlist")
    amplitudes = [noise.amplitude(found.density, sources.NOISE_STEP_S) for found in (starved, switch)]

    level = starved.bias.drain
    capacitances = [estimate.capacitance(netlist, node, level, sources.VDD_V, sources.CORNER, sources.TEMPERATURE)
                    for node in estimate.NODES]
    swing = sources.VDD_V - sources.STAGE_TRIP_V
    falls = estimate.fall_times(capacitances, swing, starved.current)

    build = pathlib.Path(build)
    silent = silent_bench("benches", build / "silent_benches")
    calls = [sweep.Call(("jitter",), POINT, build / "bench"),
             sweep.Call(("jitter",), POINT, build / "silent", variables=(("benches", str(silent)),))]
    with concurrent.futures.ThreadPoolExecutor(processes) as pool:
        bench, floor = pool.map(bench_figures, calls)

    bench_period = 1 / bench["jitter_freq_hz"]
    scaled = [fall * bench_period / sum(falls) for fall in falls]
    return {"densities": (starved, switch), "amplitudes": amplitudes, "capacitances": capacitances,
            "falls": falls, "bench": bench, "floor": floor,
            "hand_ppm": estimate.period_jitter_ppm(starved.density, starved.current, falls),
            "scaled_ppm": estimate.period_jitter_ppm(starved.density, starved.current, scaled)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter bench beside its hand estimate")
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build", "jitter"))
    parser.add_argument("--doc", type=pathlib.Path, required=True)
    parser.add_argument("--source", required=True)
    options = parser.parse_args(argv)

    found = run(options.netlist, options.out)
    text = document(found, options.source)
    print(text, end="")
    if not agree(found["bench"]["period_jitter_ppm"], found["hand_ppm"]):
        print(f"jitter: the bench and the hand estimate differ by more than a factor of {AGREEMENT:g}",
              file=sys.stderr)
        return 1
    options.doc.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
