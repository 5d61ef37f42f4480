# ==============================================================================
# rise_latch.py  ring-node latch in place of the output buffer
# ==============================================================================

from vernal_tick.primitives import latch_cell
from vernal_tick.primitives.floorplan import Plan
from vernal_tick.primitives.inverter_cell import Size

NAME = "rise_latch"

# ------------------------------------------------------------------------------
# Sizes (um)
# ------------------------------------------------------------------------------

SENSE_UP   = Size(w=0.42, l=17.5, series=1, column=True)
SENSE_DOWN = Size(w=0.42, l=17.5, column=True)
LATCH      = Size(w=0.42, l=1.0)

# The search over every plan takes about 20 s and picks this one (1675 um2),
# so the build tries it alone. PLANS = None searches again.
PLANS = (Plan(rows=(6, 8), arrangement="stacked"),)


def layout(cache="build/footprints"):
    return latch_cell.layout(NAME, SENSE_UP, SENSE_DOWN, LATCH, cache=cache, plans=PLANS)
