# ==============================================================================
# placement.py  built cells placed in a block, with their nets
# ==============================================================================

from vernal_tick.primitives.geometry import Instance, units

# Magic writes implants and wells up to this far outside the drawn extent
HALO = units(0.20)


def place(block, cell, name, x, y):
    """Place a cell's layout with its origin at (x, y)."""
    instance = Instance(cell.name, name, x, y, cell.extent())
    block.use(instance)
    return instance


def ports(cell, instance):
    """Port name to its labelled metal, in block coordinates."""
    return {label.text: label.rect.moved(instance.x, instance.y) for label in cell.ports()}


def shapes(cell, instance, nets):
    """Metal3, metal4 and via3 of a placed cell as (layer, rect, net).

    Labelled shapes carry the block net of their port, and every other
    shape a net of its own, so that the block's wiring keeps clear of it.
    A cell's vias lie inside its metal, so the metal stands for them, but
    via3 is kept to check the block's own via3 against.
    A block keeps the nets of its wiring, renamed here to the level above.
    """
    if getattr(cell, "netted", None) is not None:
        rename = lambda net: nets.get(net, f"{instance.name}:{net}")
        return [(layer, rect.moved(instance.x, instance.y), rename(net)) for layer, rect, net in cell.netted
                if layer in ("metal3", "metal4", "via3")]

    labelled = {(label.layer, label.rect): nets[label.text] for label in cell.ports()}
    found = []
    for index, (layer, rect) in enumerate(cell.shapes):
        if layer not in ("metal3", "metal4"):
            continue
        net = labelled.get((layer, rect), f"{instance.name}:{index}")
        found.append((layer, rect.moved(instance.x, instance.y), net))
    return found


def tile_shapes(tile, instance, top, bottom):
    """Plates of a placed MIM tile as (layer, rect, net), and its cap layer with the bottom plate's net."""
    footprint = tile.footprint
    move = lambda rect: rect.moved(instance.x, instance.y)
    found = [("metal3", move(footprint.plate), bottom),
             ("metal4", move(footprint.top), top),
             ("metal4", move(footprint.bottom), bottom)]
    return found, (move(footprint.capm), bottom)
