# ==============================================================================
# osc_latch.py  Osc A ring with its nodes brought out
# ==============================================================================

from vernal_tick.blocks import osc_a

NAME     = "osc_latch"
CHILDREN = ("osc_a_stage", "mim_tile")

# the tile over stage 3 loads its input, node 2, so nodes 1, 2, 2 and 4 carry tiles
STRAPPED = ("n1", "n2", "n2", "n4")


def layout(children):
    return osc_a.ring_layout(NAME, CHILDREN[0], children, strapped=STRAPPED, taps=True)
