# ----------------------------------------------------------------------------
# cells/pen.py  Rectangles on kit layers for hand-drawn cells
# ----------------------------------------------------------------------------

from ..kits.base import adder, cut_array


class Pen:
    """Rectangles in um into a gdstk cell, drawn once or with their mirror about x = width / 2."""

    def __init__(self, kit, cell, width):
        self.kit = kit
        self.cell = cell
        self.width = width
        self.add = adder(cell, kit)

    def both(self, layer, x0, y0, x1, y1):
        self.add(layer, x0, y0, x1, y1)
        self.add(layer, self.width - x1, y0, self.width - x0, y1)

    def cuts(self, layer, box, space):
        """As many contacts of the kit's size as fit in box at the spacing, centred."""
        for cut in cut_array(box, self.kit.rules["contact"], space, self.kit.rules["grid"]):
            self.add(layer, cut.left, cut.bottom, cut.right, cut.top)

