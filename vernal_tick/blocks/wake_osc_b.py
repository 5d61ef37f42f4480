# ==============================================================================
# wake_osc_b.py  Osc B ring with the long-device buffer
# ==============================================================================

from vernal_tick.blocks import wake_osc

NAME     = "wake_osc_b"
CHILDREN = ("osc_b", "long_buffer")


def layout(children):
    return wake_osc.block_layout(NAME, CHILDREN[0], children)
