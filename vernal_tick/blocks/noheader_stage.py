# ==============================================================================
# noheader_stage.py  Osc A stage without the always-on PMOS
# ==============================================================================

from vernal_tick.blocks import osc_a_stage

NAME = "noheader_stage"


def layout(cache="build/footprints"):
    return osc_a_stage.layout(cache, name=NAME, header=None)
