# ==============================================================================
# osc_noheader.py  five-stage header-less ring with its MIM loads
# ==============================================================================

from vernal_tick.blocks import osc_a

NAME     = "osc_noheader"
CHILDREN = ("noheader_stage", "mim_tile")


def layout(children):
    return osc_a.ring_layout(NAME, CHILDREN[0], children)
