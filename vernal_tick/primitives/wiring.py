# ==============================================================================
# wiring.py  metal3 and metal4 wiring between placed cells
# ==============================================================================

from vernal_tick.primitives.geometry import Rect, centred, units
from vernal_tick.primitives.rows import RoutingConflict, check_spacing, metal

WIRE      = units(0.40)
VIA3      = units(0.32)

# Magic cuts one via3 area into its own vias, so two areas that overlap
# without being the same area give a cut longer than via3.1 allows.
VIA3_SPACE = units(0.20)

# capm.11: metal3 of another net keeps this far from a MIM's cap layer
CAPM_TO_METAL3 = units(1.34)


class Wiring:
    """Wires and vias of a block, each tagged with its net, checked before they are painted."""

    def __init__(self):
        self.shapes = []

    def wire(self, layer, rect, net):
        self.shapes.append((layer, rect, net))
        return rect

    def vertical(self, layer, x, y0, y1, net):
        return self.wire(layer, Rect(x - WIRE // 2, min(y0, y1) - WIRE // 2, x + WIRE // 2, max(y0, y1) + WIRE // 2), net)

    def horizontal(self, layer, y, x0, x1, net):
        return self.wire(layer, Rect(min(x0, x1) - WIRE // 2, y - WIRE // 2, max(x0, x1) + WIRE // 2, y + WIRE // 2), net)

    def via3(self, x, y, net):
        """A metal3 to metal4 via with a pad of wire width on both metals."""
        pad = centred(x, y, WIRE, WIRE)
        self.wire("metal3", pad, net)
        self.wire("metal4", pad, net)
        self.wire("via3", centred(x, y, VIA3, VIA3), net)

    def check(self, fixed=(), caps=()):
        """Spacing on metal3 and metal4 against the cells' own shapes, of via3, and capm.11 around each MIM."""
        shapes = list(fixed) + self.shapes
        for layer in ("metal3", "metal4"):
            check_spacing(metal(shapes, layer), layer)
        vias = [(rect, net) for layer, rect, net in shapes if layer == "via3"]
        for index, (rect, net) in enumerate(vias):
            for other, _ in vias[index + 1:]:
                if other != rect and rect.grown(VIA3_SPACE - 1).touches(other):
                    raise RoutingConflict(f"via3 of {net} at {rect} is too close to the via3 at {other}")
        for capm, net in caps:
            for rect, other in metal(shapes, "metal3"):
                if other != net and rect.touches(capm.grown(CAPM_TO_METAL3 - 1)):
                    raise RoutingConflict(f"metal3 of {other} at {rect} is within capm.11 of the MIM at {capm}")

    def paint(self, layout, fixed=()):
        """Paint the wires, and keep every net-tagged shape for the level above."""
        for layer, rect, _ in self.shapes:
            layout.paint(layer, rect)
        layout.netted = list(fixed) + self.shapes
