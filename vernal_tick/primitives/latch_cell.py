# ==============================================================================
# latch_cell.py  NAND set and reset gates with a NAND latch
# ==============================================================================

from vernal_tick.primitives import device_column, floorplan, inverter_cell, rows

PORTS = ["N1", "N2", "N3", "N4", "N5", "OUT", "VDD", "VSS"]

# gate inputs, the first at the gate's output
SET_INPUTS   = ("N1", "N2", "N4")
RESET_INPUTS = ("N5", "N3")

# the long columns fold over many rows
MAX_ROWS = 8


def _nand_pmos(prefix, inputs, output, size):
    """Parallel PMOS of a NAND, each long one a column of one with its dummies."""
    found = []
    for index, gate in enumerate(inputs, start=1):
        found += inverter_cell.sized(f"{prefix}{index}_", f"{prefix}{index}", "pfet_01v8", size, output, "VDD",
                                     gate, f"{prefix.lower()}{index}")
    return found


def _nand_nmos(prefix, inputs, output, size, inner):
    """Series NMOS of a NAND from its output to VSS, a column with its dummies where long."""
    if size.column:
        return device_column.stack(prefix, "nfet_01v8", size.w, size.l, inputs, output, "VSS", inner)
    return [device for index, gate in enumerate(inputs)
            for device in inverter_cell.sized("", f"{prefix}{index + 1}", "nfet_01v8", size,
                                              output if index == 0 else f"{inner}{index}",
                                              "VSS" if index == len(inputs) - 1 else f"{inner}{index + 1}",
                                              gate, inner)]


def regions(sense_up, sense_down, latch):
    """NMOS region and PMOS region.

    The set gate (set_b) and the reset gate (reset_b) drive a NAND latch whose
    reset side (out_b) wins while both are asserted, and the inverter of out_b
    drives OUT. Each region holds the set gate, the reset gate, then the latch
    and the inverter in an order that lets neighbours share a strap.
    """
    nmos = _nand_nmos("MSN", SET_INPUTS, "set_b", sense_down, "smid")
    nmos += _nand_nmos("MRN", RESET_INPUTS, "reset_b", sense_down, "rmid")
    nmos += _nand_nmos("MXN", ("reset_b", "hold"), "out_b", latch, "xmid")
    nmos += inverter_cell.sized("", "MON", "nfet_01v8", latch, "OUT", "VSS", "out_b", "")
    nmos += _nand_nmos("MYN", ("set_b", "out_b"), "hold", latch, "ymid")[::-1]

    pmos = _nand_pmos("MSP", SET_INPUTS, "set_b", sense_up)
    pmos += _nand_pmos("MRP", RESET_INPUTS, "reset_b", sense_up)
    pmos += inverter_cell.sized("", "MOP", "pfet_01v8", latch, "OUT", "VDD", "out_b", "")
    pmos += _nand_pmos("MXP", ("reset_b", "hold"), "out_b", latch)
    pmos += _nand_pmos("MYP", ("out_b", "set_b"), "hold", latch)

    return [rows.Region("n", nmos, MAX_ROWS), rows.Region("p", pmos, MAX_ROWS)]


def layout(name, sense_up, sense_down, latch, cache="build/footprints", plans=None):
    return floorplan.build(name, regions(sense_up, sense_down, latch), PORTS, cache, plans, dense=True)
