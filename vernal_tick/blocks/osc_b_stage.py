# ==============================================================================
# osc_b_stage.py  starved inverter stage of Osc B
# ==============================================================================

from vernal_tick.blocks import osc_a_stage

NAME = "osc_b_stage"


def layout(cache="build/footprints"):
    return osc_a_stage.layout(cache, name=NAME, starved_at="vss")
