# ==============================================================================
# wake_osc_schmitt.py  Osc A ring with the Schmitt trigger buffer
# ==============================================================================

from vernal_tick.blocks import wake_osc

NAME     = "wake_osc_schmitt"
CHILDREN = ("osc_a", "schmitt_buffer")


def layout(children):
    return wake_osc.block_layout(NAME, CHILDREN[0], children, CHILDREN[1])
