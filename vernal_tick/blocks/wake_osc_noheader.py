# ==============================================================================
# wake_osc_noheader.py  header-less ring with the long-device buffer
# ==============================================================================

from vernal_tick.blocks import wake_osc

NAME     = "wake_osc_noheader"
CHILDREN = ("osc_noheader", "long_buffer")


def layout(children):
    return wake_osc.block_layout(NAME, CHILDREN[0], children)
