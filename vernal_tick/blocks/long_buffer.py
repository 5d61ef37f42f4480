# ==============================================================================
# long_buffer.py  long-device output inverter
# ==============================================================================

from vernal_tick.primitives import inverter_cell
from vernal_tick.primitives.inverter_cell import Size

NAME = "long_buffer"

# ------------------------------------------------------------------------------
# Sizes (um, length of each device in a column)
# ------------------------------------------------------------------------------

PULL_UP   = Size(w=0.42, l=5.0, series=1, column=True)
PULL_DOWN = Size(w=0.42, l=5.0, series=2, column=True)


def layout(cache="build/footprints"):
    return inverter_cell.layout(NAME, PULL_UP, PULL_DOWN, cache=cache)
