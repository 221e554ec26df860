# ----------------------------------------------------------------------------
# cells/primitive_cells.py  Each primitive alone, for its own sign-off
# ----------------------------------------------------------------------------

import klayout.db as db

from .. import netlist
from ..kits import KitError
from ..primitives.guard_ring import enclose
from ..primitives.rows import alternating, finger_row
from .groups import column, grouped_cell, kind_of

PAIR_PORTS = ["inp", "inn", "outa", "outb", "tail", "vss"]
MIRROR_PORTS = ["bias", "out0", "out1", "out2", "vss"]
RING_PORTS = ["d", "g", "s", "vss"]


def diff_pair_cell(kit, schematic, layout=None):
    return grouped_cell(kit, schematic, "diff_pair", PAIR_PORTS, [("pair", "pair", ("ma", "mb"))], layout)


def current_mirror_cell(kit, schematic, layout=None):
    return grouped_cell(kit, schematic, "current_mirror", MIRROR_PORTS,
                        [("mirror", "mirror", ("mr", "mo0", "mo1", "mo2"))], layout)


def guard_ring_cell(kit, schematic, layout=None):
    """One two-finger device in a ring of the tap that ties its body."""
    devices, ports = netlist.read(schematic, "guard_ring", kit.models.values(), kit.capacitors.values())
    if ports != RING_PORTS or sorted(devices) != ["m"]:
        raise KitError(f"{schematic}: guard_ring must have the ports {RING_PORTS} and the one device m")
    device = devices["m"]
    kind = kind_of(kit, device)
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    top = layout.create_cell("guard_ring")
    row = finger_row(kit, layout, kind, device.w, device.l, alternating(["m"] * device.m),
                     {"m": (device.source, device.gate, device.drain)}, {device.gate: "top"}, name="ring_row")
    group = enclose(kit, layout, row, "ptap" if kind == "nfet" else "ntap", device.bulk, "ring")
    return layout, column(kit, layout, top, [("ring", group)], RING_PORTS)
