# ==============================================================================
# schmitt_cell.py  six-transistor Schmitt trigger with long columns
# ==============================================================================

from vernal_tick.primitives import floorplan, inverter_cell, rows

PORTS = ["IN", "OUT", "VDD", "VSS"]

# rows a region may take; the columns are long, so a squat cell needs many
MAX_ROWS = 8


def _device(name, model, size, top, bottom, gate, inner=None):
    """A column of devices with its dummies, named name_1 on, or one device of that name."""
    return inverter_cell.sized(name + "_", name, model, size, top, bottom, gate, inner or name.lower())


def regions(outer_up, inner_up, inner_down, outer_down, feedback_up, feedback_down):
    """NMOS region and PMOS region.

    The input stack runs from VDD through pmid, OUT and nmid to VSS. The
    feedback PMOS pulls pmid towards VSS and the feedback NMOS pulls nmid
    towards VDD, both gated by OUT. Each region holds its input column, then
    its feedback column, then its short device.
    """
    nmos = _device("MN1", "nfet_01v8", outer_down, "nmid", "VSS", "IN", "nlow")
    nmos += _device("MNF", "nfet_01v8", feedback_down, "VDD", "nmid", "OUT", "nfb")
    nmos += _device("MN2", "nfet_01v8", inner_down, "OUT", "nmid", "IN")

    pmos = _device("MP1", "pfet_01v8", outer_up, "pmid", "VDD", "IN", "phigh")
    pmos += _device("MPF", "pfet_01v8", feedback_up, "VSS", "pmid", "OUT", "pfb")
    pmos += _device("MP2", "pfet_01v8", inner_up, "OUT", "pmid", "IN")

    return [rows.Region("n", nmos, MAX_ROWS), rows.Region("p", pmos, MAX_ROWS)]


def layout(name, outer_up, inner_up, inner_down, outer_down, feedback_up, feedback_down, cache="build/footprints",
           plans=None):
    cell_regions = regions(outer_up, inner_up, inner_down, outer_down, feedback_up, feedback_down)
    return floorplan.build(name, cell_regions, PORTS, cache, plans, dense=True)
