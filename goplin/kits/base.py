# ----------------------------------------------------------------------------
# kits/base.py  Kit interface, ports and drawn devices
# ----------------------------------------------------------------------------

import dataclasses
import math

import gdstk
import klayout.db as db


class KitError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Port:
    layer: str
    box: db.DBox

    def moved(self, trans):
        return Port(self.layer, trans * self.box)


@dataclasses.dataclass
class Device:
    """A drawn cell with named port shapes, in um of the cell."""
    cell: db.Cell
    ports: dict
    kind: str = ""
    w: float = 0.0
    l: float = 0.0
    fingers: int = 0
    regions: tuple = ()     # x centres of the source and drain regions
    gates: tuple = ()       # x centres of the gates
    pitch: float = 0.0      # gate to gate
    diffusion: db.DBox = None
    keepout: dict = None    # layer: box that wiring of other nets must stay out of

    def port(self, name):
        if name not in self.ports:
            raise KeyError(f"{self.cell.name} has no port '{name}'")
        return self.ports[name]


class Kit:
    """A process: layers, the rule values that primitives need, and device drawers.

    The primitives name layers by role, which each kit maps to one of its own layers: diff and
    poly, local (the first wiring layer over the contacts), local_cut, track (the layer of the
    tracks over a row), track_cut and channel (the routing layer above the tracks).
    """
    name = ""
    signoff_kit = ""
    vdd = 0.0
    layers = {}
    roles = {}
    rules = {}
    models = {}
    capacitors = {}
    extent_layers = ()      # what a row of devices reaches, for spacing rows apart

    # ------------------------------------------------------------------------
    # Grid and sizes
    # ------------------------------------------------------------------------

    def snap(self, value):
        grid = self.rules["grid"]
        return round(round(value / grid) * grid, 6)

    def snap_up(self, value):
        grid = self.rules["grid"]
        return round(math.ceil(value / grid - 1e-9) * grid, 6)

    def check_size(self, device, w, l, fingers):
        """Refuse a size under the kit's minimum, naming the device and the rule."""
        if not isinstance(fingers, int) or fingers < 1:
            raise KitError(f"{device}: finger count {fingers!r} is under the minimum of 1")
        if w < self.rules["min_w"] - 1e-9:
            raise KitError(f"{device}: finger width {w} um is under the minimum width {self.rules['min_w']} um")
        if l < self.rules["min_l"] - 1e-9:
            raise KitError(f"{device}: length {l} um is under the minimum length {self.rules['min_l']} um")

    def check_row(self, device, l):
        """Refuse a length that a finger row cannot draw; a kit without such a limit takes every length."""

    # ------------------------------------------------------------------------
    # Layers
    # ------------------------------------------------------------------------

    def resolve(self, name):
        """The kit's own layer name for a role, or the name itself."""
        return self.roles.get(name, name)

    def layer(self, layout, name, purpose="drawing"):
        name = self.resolve(name)
        if name not in self.layers:
            raise KitError(f"kit {self.name} has no layer '{name}'")
        entry = self.layers[name]
        pair = entry.get(purpose) if isinstance(entry, dict) else entry
        if pair is None:
            raise KitError(f"kit {self.name} has no {purpose} purpose on layer '{name}'")
        return layout.layer(*pair)

    def flat(self, layout, cell, name):
        """The shapes of a layer in cell and below it, as one region."""
        return db.Region(cell.begin_shapes_rec(self.layer(layout, name)))

    def metal_stack(self):
        return self.rules["metals"]

    def mosfet(self, layout, kind, w, l, fingers=1, gate="top"):
        raise NotImplementedError

    def capacitor(self, layout, kind, w, l):
        """A capacitor cell with its plate ports, top and bottom, on metal; w and l in um."""
        raise NotImplementedError

    def capacitor_model(self, kind):
        if kind not in self.capacitors:
            raise KitError(f"kit {self.name} has no capacitor kind '{kind}'; it has {', '.join(self.capacitors)}")
        return self.capacitors[kind]

    def check_capacitor(self, kind, w, l, under):
        """The model of a capacitor kind, with w and l refused off the grid or under the kit's least side.

        under gives the rest of the message after the side, naming the rule that sets the least side.
        """
        device = self.capacitor_model(kind)
        self.check_grid(device, width=w, length=l)
        for name, value in (("width", w), ("length", l)):
            if value < self.rules["mim_side"] - 1e-9:
                raise KitError(f"{device}: {name} {value:g} um is under {under}")
        return device

    def check_grid(self, device, **sizes):
        """Refuse a size that is not a whole number of grid steps, naming the device."""
        grid = self.rules["grid"]
        for name, value in sizes.items():
            steps = value / grid
            if abs(steps - round(steps)) > 1e-6:
                raise KitError(f"{device}: {name} {value:g} um is off the {grid * 1000:g} nm grid")

    def local_cut(self, layout, cell, x, y, along="y"):
        """The cut from local to track centred on (x, y), with the landing that the rules need.

        along names the direction in which the local wire under the cut runs.
        """
        raise NotImplementedError

    def row_implants(self, layout, cell, kind, diffusion):
        """Implant and well over the whole diffusion of a row."""
        raise NotImplementedError

    def mos_regions(self, layout, cell):
        """Regions of cell, flattened, for the guard-ring rule: gates, nfet, pfet, ptap and ntap.

        A gate is poly over diffusion. nfet and pfet hold the gates of each polarity, and a gate
        in neither is unclassified. ptap and ntap hold the substrate and well ties.
        """
        raise NotImplementedError

    def tap(self, layout, kind, box, name=None):
        raise NotImplementedError

    def _tap_bar(self, layout, kind, box, name, least):
        """The snapped bar, its cell name, and the cell already drawn under that name, if any.

        An unknown kind, a bar narrower than least, or a name that holds another bar is refused.
        """
        if kind not in ("ptap", "ntap"):
            raise KitError(f"kit {self.name} has no tap kind '{kind}'; it has ptap, ntap")
        x0, y0, x1, y1 = (self.snap(v) for v in (box.left, box.bottom, box.right, box.top))
        across = min(x1 - x0, y1 - y0)
        if across < least - 1e-9:
            raise KitError(f"{kind}: bar {across:g} um across is under the contacted tap width {least:g} um")
        name = name or f"{kind}_{x0:g}_{y0:g}_{x1:g}_{y1:g}".replace(".", "p").replace("-", "m")
        bar = db.DBox(x0, y0, x1, y1)
        if not layout.has_cell(name):
            return bar, name, None
        cell = layout.cell(name)
        drawn = db.Region(cell.begin_shapes_rec(self.layer(layout, "tap"))).bbox().to_dtype(layout.dbu)
        if drawn != bar:
            raise KitError(f"{kind}: a cell named {name} holds another bar, {drawn}")
        well = not db.Region(cell.begin_shapes_rec(self.layer(layout, "nwell"))).is_empty()
        if well != (kind == "ntap"):
            raise KitError(f"{kind}: a cell named {name} holds a bar of the other kind")
        return bar, name, cell

    def via_stack(self, layout, bottom, top, box, cell=None):
        """Cuts and metal from bottom to top over box (um), drawn into cell, or a new cell returned."""
        metals = self.rules["metals"]
        bottom, top = self.resolve(bottom), self.resolve(top)
        if bottom not in metals or top not in metals or metals.index(bottom) >= metals.index(top):
            raise KitError(f"kit {self.name}: no via stack from {bottom} to {top}")
        chain = metals[metals.index(bottom):metals.index(top) + 1]
        cuts = []
        for lower, upper in zip(chain, chain[1:]):
            cut, size, space, below, above = self.rules["cuts"][(lower, upper)]
            inner = box.enlarged(-max(below, above), -max(below, above))
            boxes = cut_array(inner, size, space, self.rules["grid"])
            if not boxes:
                raise KitError(f"kit {self.name}: {box} is too small for a {cut} from {lower} to {upper}")
            cuts.append((cut, boxes))
        target = cell if cell is not None else layout.create_cell(f"via_{bottom}_{top}")
        for metal in chain:
            target.shapes(self.layer(layout, metal)).insert(box)
        for cut, boxes in cuts:
            for cut_box in boxes:
                target.shapes(self.layer(layout, cut)).insert(cut_box)
        return target

    def via_size(self, lower, upper):
        """Least square metal that holds one cut between two adjacent metals."""
        lower, upper = self.resolve(lower), self.resolve(upper)
        _, size, _, below, above = self.rules["cuts"][(lower, upper)]
        return self.snap_up(size + 2 * max(below, above))


def cut_array(box, size, space, grid):
    """Cut boxes centred in box (um), as many as fit at the spacing."""
    def fit(length):
        return max(0, int((length + space + 1e-9) // (size + space)))
    nx, ny = fit(box.width()), fit(box.height())
    if nx == 0 or ny == 0:
        return []

    def start(low, length, n):
        used = n * size + (n - 1) * space
        return round(round((low + (length - used) / 2) / grid) * grid, 6)
    x0, y0 = start(box.left, box.width(), nx), start(box.bottom, box.height(), ny)
    return [db.DBox(x0 + i * (size + space), y0 + j * (size + space),
                    x0 + i * (size + space) + size, y0 + j * (size + space) + size)
            for i in range(nx) for j in range(ny)]


def adder(cell, kit):
    """A function that adds a rectangle in um on a kit layer to a gdstk cell, snapped to the grid."""
    def add(layer, x0, y0, x1, y1):
        pair = kit.layers[layer]["drawing"]
        cell.add(gdstk.rectangle((kit.snap(x0), kit.snap(y0)), (kit.snap(x1), kit.snap(y1)),
                                 layer=pair[0], datatype=pair[1]))
    return add
