# ==============================================================================
# osc_b_stage.py  starved inverter stage of Osc B
# ==============================================================================

from vernal_tick.blocks import osc_a_stage
from vernal_tick.primitives import inverter_cell

NAME = "osc_b_stage"

# the Osc A sizes, with the starved NMOS moved to the VSS side of the switch
HEADER    = osc_a_stage.HEADER
PULL_UP   = osc_a_stage.PULL_UP
STARVE    = osc_a_stage.STARVE
PULL_DOWN = osc_a_stage.PULL_DOWN


def layout(cache="build/footprints"):
    return inverter_cell.layout(NAME, PULL_UP, PULL_DOWN, header=HEADER, starve=STARVE,
                                starved_at="vss", cache=cache)
