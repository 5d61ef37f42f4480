# ==============================================================================
# inverter_cell.py  inverter with a configurable stack
# ==============================================================================

import dataclasses

from vernal_tick.primitives import device_column, floorplan, rows
from vernal_tick.primitives.mos import Mos
from vernal_tick.primitives.starved_stack import always_on, starved


@dataclasses.dataclass(frozen=True)
class Size:
    """Width of one finger, length of one device, fingers, and devices in series."""
    w: float
    l: float
    nf: int = 1
    series: int = 1
    column: bool = False


def sized(column_prefix, single_name, model, size, top, bottom, gate, inner):
    """A device of a Size from top to bottom: a column with its dummies, or one device.

    A column's devices are named from column_prefix on, and one device is
    named single_name.
    """
    if size.column:
        if size.nf != 1:
            raise ValueError(f"{single_name}: a column is drawn with one finger per device")
        return device_column.column(column_prefix, model, size.w, size.l, size.series, top, bottom, gate, inner)
    if size.series != 1:
        raise ValueError(f"{single_name}: series devices are drawn as a column")
    body = "VSS" if model.startswith("nfet") else "VDD"
    return [Mos(single_name, model, size.w, size.l, size.nf, d=top, g=gate, s=bottom, b=body)]


def _switch(prefix, model, size, top, bottom, inner):
    return sized(prefix, prefix + "SW", model, size, top, bottom, "IN", inner)


def regions(pull_up, pull_down, header=None, starve=None, starved_at="output"):
    """NMOS region and PMOS region, from VDD through OUT to VSS.

    Osc A puts the starved NMOS at the output and Osc B puts it at VSS.
    """
    if starved_at not in ("output", "vss"):
        raise ValueError(f"starved device at {starved_at!r}: choose output or vss")

    pmos = []
    if header:
        pmos.append(always_on("MHEAD", header.w, header.l, header.nf, drain="headp", source="VDD"))
    pmos += _switch("MP", "pfet_01v8", pull_up, "OUT", "headp" if header else "VDD", "pmid")

    if starve is None:
        nmos = _switch("MN", "nfet_01v8", pull_down, "OUT", "VSS", "mid")
    elif starved_at == "output":
        nmos = [starved("MSTARVE", "nfet_01v8", starve.w, starve.l, starve.nf, drain="OUT", source="foot")]
        nmos += _switch("MN", "nfet_01v8", pull_down, "foot", "VSS", "mid")
    else:
        nmos = _switch("MN", "nfet_01v8", pull_down, "OUT", "foot", "mid")
        nmos += [starved("MSTARVE", "nfet_01v8", starve.w, starve.l, starve.nf, drain="foot", source="VSS")]

    return [rows.Region("n", nmos), rows.Region("p", pmos)]


def layout(name, pull_up, pull_down, header=None, starve=None, starved_at="output", cache="build/footprints",
           plans=None):
    cell_regions = regions(pull_up, pull_down, header, starve, starved_at)
    return floorplan.build(name, cell_regions, ["IN", "OUT", "VDD", "VSS"], cache, plans)
