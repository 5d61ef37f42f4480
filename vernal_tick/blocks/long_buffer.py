# ==============================================================================
# long_buffer.py  long-device output inverter
# ==============================================================================

from vernal_tick.primitives import inverter_cell
from vernal_tick.primitives.inverter_cell import Size

NAME = "long_buffer"

# ------------------------------------------------------------------------------
# Sizes (um, length of each device in a column)
# ------------------------------------------------------------------------------

# nfet_01v8 0.42/20 stops ngspice at ss, so the NMOS is a column of two
PULL_UP   = Size(w=0.42, l=17.5, series=1, column=True)
PULL_DOWN = Size(w=0.42, l=17.5, series=2, column=True)


def layout(cache="build/footprints"):
    return inverter_cell.layout(NAME, PULL_UP, PULL_DOWN, cache=cache)
