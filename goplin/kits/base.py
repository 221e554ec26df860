# ----------------------------------------------------------------------------
# kits/base.py  Kit interface, ports and drawn devices
# ----------------------------------------------------------------------------

import dataclasses
import math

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

    def port(self, name):
        if name not in self.ports:
            raise KeyError(f"{self.cell.name} has no port '{name}'")
        return self.ports[name]


class Kit:
    """A process: layers, the rule values that primitives need, and device drawers."""
    name = ""
    signoff_kit = ""
    vdd = 0.0
    layers = {}
    rules = {}
    models = {}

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

    # ------------------------------------------------------------------------
    # Layers
    # ------------------------------------------------------------------------

    def layer(self, layout, name, purpose="drawing"):
        if name not in self.layers:
            raise KitError(f"kit {self.name} has no layer '{name}'")
        entry = self.layers[name]
        pair = entry.get(purpose) if isinstance(entry, dict) else entry
        if pair is None:
            raise KitError(f"kit {self.name} has no {purpose} purpose on layer '{name}'")
        return layout.layer(*pair)

    def metal_stack(self):
        return self.rules["metals"]

    def mosfet(self, layout, kind, w, l, fingers=1, gate="top"):
        raise NotImplementedError

    def tap(self, layout, kind, box):
        raise NotImplementedError

    def via_stack(self, layout, bottom, top, box):
        raise NotImplementedError
