# ==============================================================================
# osc_b.py  five-stage Osc B ring with its MIM loads
# ==============================================================================

from vernal_tick.blocks import osc_a

NAME     = "osc_b"
CHILDREN = ("osc_b_stage", "mim_tile")


def layout(children):
    return osc_a.ring_layout(NAME, CHILDREN[0], children)
