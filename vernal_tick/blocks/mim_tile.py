# ==============================================================================
# mim_tile.py  stage load of the Osc A ring
# ==============================================================================

from vernal_tick.primitives import mim_tile

NAME = "mim_tile"

# ------------------------------------------------------------------------------
# Size (um, plate sides)
# ------------------------------------------------------------------------------

W = 9.1
L = 9.1


def layout(cache="build/footprints"):
    return mim_tile.layout(NAME, W, L, cache=cache)
