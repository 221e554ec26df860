# ----------------------------------------------------------------------------
# primitives/routing.py  Straps and via stacks between port shapes
# ----------------------------------------------------------------------------

import klayout.db as db

from ..kits import KitError, Port
from ..kits.base import cut_array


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


def riser(kit, lower, upper, x, y, floor=None):
    """Landings and cuts from lower up to upper centred on (x, y), as [(layer, box)], drawn nowhere.

    Each metal is a square that holds the cuts on both its sides, the top one at least a wire
    wide. A metal between the ends is lengthened along y to the layer's least area. No landing
    reaches left of floor.
    """
    metals = kit.rules["metals"]
    lower, upper = kit.resolve(lower), kit.resolve(upper)
    if lower not in metals or upper not in metals or metals.index(lower) >= metals.index(upper):
        raise KitError(f"kit {kit.name}: no riser from {lower} to {upper}")
    chain = metals[metals.index(lower):metals.index(upper) + 1]
    pairs = list(zip(chain, chain[1:]))

    # landings
    landings = []
    for k, metal in enumerate(chain):
        side = max(kit.via_size(a, b) for a, b in pairs[max(0, k - 1):k + 1])
        height = side
        if metal == upper:
            side = height = max(side, kit.rules["metal_width"][metal])
        elif metal != lower:
            height = max(side, kit.snap_up(kit.rules["metal_area"].get(metal, 0.0) / side))
        left = kit.snap(x - side / 2)
        if floor is not None:
            left = max(left, floor)
        bottom = kit.snap(y - height / 2)
        landings.append((metal, db.DBox(left, bottom, left + side, bottom + height)))

    # cuts in the overlap of the landings on both sides
    shapes = list(landings)
    for pair, (_, below), (_, above) in zip(pairs, landings, landings[1:]):
        cut, size, space, under, over = kit.rules["cuts"][pair]
        margin = max(under, over)
        boxes = cut_array((below & above).enlarged(-margin, -margin), size, space, kit.rules["grid"])
        if not boxes:
            raise KitError(f"kit {kit.name}: no room for a {cut} at ({x:g}, {y:g})")
        shapes += [(cut, box) for box in boxes]
    return shapes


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
