# ==============================================================================
# guard_rings.py  p-tap and n-well guard rings
# ==============================================================================

from vernal_tick.primitives.geometry import Rect, units

TAP = {"n": ("psubdiff", "psubdiffcont"), "p": ("nsubdiff", "nsubdiffcont")}

STRIP           = units(0.17)
METAL           = units(0.23)
NWELL_ENCLOSURE = units(0.40)

# Contact rows stop this far from each corner, so that the end cuts of two
# sides keep the 0.19 um mcon spacing across the diagonal.
CONTACT_END     = units(0.35)


def ring_sides(box, width):
    """Four strips of the given width centred on the outline of box."""
    half = width // 2
    return {"w": Rect(box.x0 - half, box.y0 - half, box.x0 - half + width, box.y1 + half),
            "e": Rect(box.x1 - half, box.y0 - half, box.x1 - half + width, box.y1 + half),
            "s": Rect(box.x0 - half, box.y0 - half, box.x1 + half, box.y0 - half + width),
            "n": Rect(box.x0 - half, box.y1 - half, box.x1 + half, box.y1 - half + width)}


def shortened(rect, side, length):
    if side in "we":
        return Rect(rect.x0, rect.y0 + length, rect.x1, rect.y1 - length)
    return Rect(rect.x0 + length, rect.y0, rect.x1 - length, rect.y1)


def draw(layout, kind, box):
    """Guard ring on the outline of box: p-tap around NMOS (kind n), n-tap in n-well around PMOS (kind p)."""
    if kind not in TAP:
        raise ValueError(f"guard ring kind {kind!r} is neither n nor p")
    if box.width < 4 * CONTACT_END or box.height < 4 * CONTACT_END:
        raise ValueError(f"guard ring {box} is too small for its contacts")
    diffusion, contact = TAP[kind]

    for side, strip in ring_sides(box, STRIP).items():
        layout.paint(diffusion, strip)
        layout.paint("locali", strip)
        layout.paint(contact, shortened(strip, side, CONTACT_END))
        layout.paint("viali", shortened(strip, side, CONTACT_END))
    for strip in ring_sides(box, METAL).values():
        layout.paint("metal1", strip)

    if kind == "p":
        layout.paint("nwell", box.grown(STRIP // 2 + NWELL_ENCLOSURE))
