# ==============================================================================
# osc_a_stage.py  starved inverter stage of Osc A
# ==============================================================================

from vernal_tick.primitives import inverter_cell
from vernal_tick.primitives.inverter_cell import Size

NAME = "osc_a_stage"

# ------------------------------------------------------------------------------
# Sizes (um, width per finger)
# ------------------------------------------------------------------------------

HEADER    = Size(w=2.0,  l=0.15)
PULL_UP   = Size(w=0.42, l=1.0)
STARVE    = Size(w=10.0, l=0.5, nf=28)
PULL_DOWN = Size(w=0.42, l=0.15)


def layout(cache="build/footprints", name=NAME, header=HEADER, starved_at="output"):
    """The stage, or a rival of it with the header left out or the starved NMOS moved to VSS."""
    return inverter_cell.layout(name, PULL_UP, PULL_DOWN, header=header, starve=STARVE,
                                starved_at=starved_at, cache=cache)
