# ----------------------------------------------------------------------------
# cells/pen.py  Rectangles on kit layers for hand-drawn cells
# ----------------------------------------------------------------------------

import gdstk

from ..kits.base import cut_array


class Pen:
    """Rectangles in um into a gdstk cell, drawn once or with their mirror about x = width / 2."""

    def __init__(self, kit, cell, width):
        self.kit = kit
        self.cell = cell
        self.width = width

    def add(self, layer, x0, y0, x1, y1):
        pair = self.kit.layers[layer]["drawing"]
        snap = self.kit.snap
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=pair[0], datatype=pair[1]))

    def both(self, layer, x0, y0, x1, y1):
        self.add(layer, x0, y0, x1, y1)
        self.add(layer, self.width - x1, y0, self.width - x0, y1)

    def cuts(self, layer, box, space):
        """As many contacts of the kit's size as fit in box at the spacing, centred."""
        for cut in cut_array(box, self.kit.rules["contact"], space, self.kit.rules["grid"]):
            self.add(layer, cut.left, cut.bottom, cut.right, cut.top)


def contact_column(kit, bottom, band):
    """Lower edges of the contacts of a column in a band of diffusion, as many as fit, centred."""
    r = kit.rules
    c = r["contact"]
    count = max(1, int((band - 2 * r["diff_contact"] - c) // (2 * c) + 1 + 1e-9))
    first = kit.snap(bottom + (band - (2 * count - 1) * c) / 2)
    return [round(first + 2 * k * c, 6) for k in range(count)]
