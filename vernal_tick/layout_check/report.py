# ==============================================================================
# report.py  library paths and the lines of the layout check
# ==============================================================================

import collections
import re
import tomllib

from vernal_tick.layout_check import columns

RING = {"nfet": "p-tap", "pfet": "n-tap"}


def library(root, config):
    """The cells of the sign-off library and the GDS path of each."""
    data = tomllib.loads((root / config).read_text())
    cells, pattern = data["library"]["cells"], data["library"]["layout"]
    variables = data.get("vars", {})
    pattern = re.sub(r"\$(\w+)", lambda match: variables[match.group(1)], pattern)
    return {cell: root / pattern.replace("{cell}", cell) for cell in cells}


def findings(cell):
    """Lines for one extracted cell: ring problems, one per group of like gates, then column ends."""
    lines, groups = [], collections.OrderedDict()
    for index, device in enumerate(cell.devices):
        problems = cell.rings[index]
        if problems:
            key = (device.kind, device.w, device.l, device.g, frozenset((device.s, device.d)), tuple(problems))
            groups.setdefault(key, []).append(device)
    for (kind, *_, problems), group in groups.items():
        first = min(group, key=lambda device: device.centre)
        count = f" (first of {len(group)} gates on the same nets)" if len(group) > 1 else ""
        lines.append(f"{cell.name}: {RING[kind]} ring open around {first.describe()}{count} "
                     f"({', '.join(problems)})")
    for index in columns.unserved_ends(cell.devices):
        lines.append(f"{cell.name}: no dummy at the column end of {cell.devices[index].describe()}")
    return lines
