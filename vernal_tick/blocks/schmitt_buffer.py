# ==============================================================================
# schmitt_buffer.py  long-device Schmitt trigger output buffer
# ==============================================================================

from vernal_tick.primitives import schmitt_cell
from vernal_tick.primitives.inverter_cell import Size

NAME = "schmitt_buffer"

# ------------------------------------------------------------------------------
# Sizes (um, length of each device in a column)
# ------------------------------------------------------------------------------

OUTER_UP      = Size(w=0.42, l=15.0, series=1, column=True)
INNER_UP      = Size(w=0.42, l=0.5)
INNER_DOWN    = Size(w=0.42, l=0.5)
OUTER_DOWN    = Size(w=0.42, l=15.0, series=2, column=True)
FEEDBACK_UP   = Size(w=0.42, l=15.0, series=4, column=True)
FEEDBACK_DOWN = Size(w=0.42, l=15.0, series=6, column=True)


def layout(cache="build/footprints"):
    return schmitt_cell.layout(NAME, OUTER_UP, INNER_UP, INNER_DOWN, OUTER_DOWN, FEEDBACK_UP, FEEDBACK_DOWN,
                               cache=cache)
