# ==============================================================================
# device_column.py  long-channel device as a series column
# ==============================================================================

import dataclasses

from vernal_tick import devices
from vernal_tick.primitives.mos import Mos

RAIL = {"n": "VSS", "p": "VDD"}


def stack(prefix, model, w, l, gates, top, bottom, inner="mid"):
    """A column as below with a gate of its own for each device, the first at top, as in a NAND's NMOS."""
    first, *active, last = column(prefix, model, w, l, len(gates), top, bottom, "", inner)
    return [first] + [dataclasses.replace(device, g=gate) for device, gate in zip(active, gates)] + [last]


def column(prefix, model, w, l, series, top, bottom, gate, inner="mid"):
    """A series column of equal devices from top to bottom, with a dummy at each end.

    Each dummy has every terminal on its rail, so it draws no current and only
    gives the end devices the same neighbours as the inner ones.
    """
    if not isinstance(series, int) or series < 1:
        raise devices.SizeError(f"{prefix}: a column needs a whole number of devices, not {series!r}")
    kind = "n" if model.startswith("nfet") else "p"
    rail = RAIL.get(kind)
    devices.check_size(model, w, l)

    nodes = [top] + ([inner] if series == 2 else [f"{inner}{k}" for k in range(1, series)]) + [bottom]
    dummy = lambda index: Mos(f"{prefix}D{index}", model, w, l, 1, d=rail, g=rail, s=rail, b=rail, role="dummy")
    active = [Mos(f"{prefix}{k + 1}", model, w, l, 1, d=nodes[k], g=gate, s=nodes[k + 1], b=rail)
              for k in range(series)]
    return [dummy(1)] + active + [dummy(2)]
