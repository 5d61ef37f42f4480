# ==============================================================================
# starved_stack.py  series device with its gate tied off
# ==============================================================================

from vernal_tick.primitives.mos import Mos

RAIL = {"n": "VSS", "p": "VDD"}


def starved(name, model, w, l, nf, drain, source):
    """An NMOS with its gate at VSS or a PMOS with its gate at VDD, carrying only its off-current."""
    kind = "n" if model.startswith("nfet") else "p"
    return Mos(name, model, w, l, nf, d=drain, g=RAIL[kind], s=source, b=RAIL[kind], role="starved")


def always_on(name, w, l, nf, drain, source):
    """A PMOS header with its gate at VSS."""
    return Mos(name, "pfet_01v8", w, l, nf, d=drain, g="VSS", s=source, b="VDD", role="header")
