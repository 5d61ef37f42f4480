# ==============================================================================
# sources.py  trrandom amplitudes of the jitter bench from .noise
# ==============================================================================

import argparse
import pathlib
import re
import sys

from vernal_tick.jitter import noise

TESTBENCH = pathlib.Path("xschem", "jitter_tb.sch")

# ------------------------------------------------------------------------------
# Sizing point
# ------------------------------------------------------------------------------

CORNER       = "tt"
TEMPERATURE  = 27
VDD_V        = 1.2
STAGE_TRIP_V = 0.723        # doc/sizing_grid.rst at tt, 27 C, 1.2 V
NOISE_STEP_S = 500e-6
BAND_HZ      = (20.0, 1 / (2 * NOISE_STEP_S))

# A falling node runs from VDD down to the next stage's trip point, so the
# starved device is read at the middle of that swing, with its foot at VSS
# through the switch that conducts. The switch itself is read at VDS = 0.
STARVED = noise.Bias("starved NMOS", "nfet_01v8", 10, 0.5, 28,
                     drain=(VDD_V + STAGE_TRIP_V) / 2, gate=0.0)
SWITCH  = noise.Bias("switching NMOS", "nfet_01v8", 0.42, 0.15, 1,
                     drain=0.0, gate=VDD_V)

BEGIN = "* <jitter sources>"
END   = "* </jitter sources>"
BLOCK = re.compile(rf"^{re.escape(BEGIN)}\n.*?^{re.escape(END)}\n", re.MULTILINE | re.DOTALL)


def densities(folder=None):
    return [noise.measure(bias, CORNER, TEMPERATURE, BAND_HZ, folder) for bias in (STARVED, SWITCH)]


def block(starved, switch, step=NOISE_STEP_S):
    """Parameter lines of the bench, with the densities they come from."""
    lines = [BEGIN,
             "* written by python -m vernal_tick.jitter.sources from .noise of each device at",
             f"* {CORNER}, {TEMPERATURE} C, {VDD_V:g} V, density over {BAND_HZ[0]:g} Hz to {BAND_HZ[1]:g} Hz:"]
    for found in (starved, switch):
        lines.append(f"* {found.bias.name} {found.density:.4e} A^2/Hz at VDS {found.bias.drain - found.bias.source:.3f} V, "
                     f"ID {found.current:.4e} A")
    lines += [f".param noise_step={step:.6g}",
              f".param noise_starved={noise.amplitude(starved.density, step):.4e}",
              f".param noise_switch={noise.amplitude(switch.density, step):.4e}",
              f".param noise_vdd={VDD_V:g}",
              END]
    return "\n".join(lines) + "\n"


def current(text):
    """The one block of source lines in a testbench."""
    found = BLOCK.findall(text)
    if len(found) != 1:
        raise noise.NoiseError(f"expected one block from '{BEGIN}' to '{END}', found {len(found)}")
    return found[0]


def replace(text, new_block):
    current(text)
    return BLOCK.sub(lambda match: new_block, text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="trrandom amplitudes of the jitter bench from .noise")
    parser.add_argument("--testbench", type=pathlib.Path, default=TESTBENCH)
    parser.add_argument("--check", action="store_true", help="exit 1 where the testbench holds other amplitudes")
    options = parser.parse_args(argv)

    starved, switch = densities()
    new_block = block(starved, switch)
    text = options.testbench.read_text()
    if options.check:
        if current(text) != new_block:
            print(f"jitter sources: {options.testbench} holds other amplitudes than .noise gives", file=sys.stderr)
            return 1
        return 0
    options.testbench.write_text(replace(text, new_block))
    print(new_block, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
