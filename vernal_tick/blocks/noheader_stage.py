# ==============================================================================
# noheader_stage.py  Osc A stage without the always-on PMOS
# ==============================================================================

from vernal_tick.blocks import osc_a_stage
from vernal_tick.primitives import inverter_cell

NAME = "noheader_stage"

# the Osc A sizes, with the switching PMOS's source at VDD
PULL_UP   = osc_a_stage.PULL_UP
STARVE    = osc_a_stage.STARVE
PULL_DOWN = osc_a_stage.PULL_DOWN


def layout(cache="build/footprints"):
    return inverter_cell.layout(NAME, PULL_UP, PULL_DOWN, header=None, starve=STARVE,
                                starved_at="output", cache=cache)
