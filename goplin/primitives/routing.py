# ----------------------------------------------------------------------------
# primitives/routing.py  Straps and via stacks between port shapes
# ----------------------------------------------------------------------------

import klayout.db as db

from ..kits import KitError, Port


def wire(kit, layout, cell, layer, box):
    width = kit.rules["metal_width"][kit.resolve(layer)]
    if min(box.width(), box.height()) < width - 1e-9:
        raise KitError(f"{layer} wire {box} is narrower than {width} um")
    cell.shapes(kit.layer(layout, layer)).insert(box)
    return Port(layer, box)


def via(kit, layout, cell, lower, upper, x, y):
    """A via stack centred on (x, y), each metal a square that holds one cut."""
    metals = kit.rules["metals"]
    lower, upper = kit.resolve(lower), kit.resolve(upper)
    chain = metals[metals.index(lower):metals.index(upper) + 1]
    size = max(kit.via_size(a, b) for a, b in zip(chain, chain[1:]))
    half = size / 2
    box = db.DBox(kit.snap(x - half), kit.snap(y - half), kit.snap(x - half) + size, kit.snap(y - half) + size)
    kit.via_stack(layout, lower, upper, box, cell=cell)
    return box


def strap(kit, layout, cell, port, x, layer=None):
    """Stretch a horizontal port shape to reach x, on its own layer."""
    box = port.box
    grown = db.DBox(min(box.left, x), box.bottom, max(box.right, x), box.top)
    cell.shapes(kit.layer(layout, layer or port.layer)).insert(grown)
    return Port(layer or port.layer, grown)


def label(kit, layout, cell, port, text):
    """A net label at the middle of a port shape, on its metal's label purpose."""
    centre = port.box.center()
    cell.shapes(kit.layer(layout, port.layer, "label")).insert(db.DText(text, db.DTrans(db.DVector(centre.x, centre.y))))
