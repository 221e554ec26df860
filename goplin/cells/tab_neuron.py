# ----------------------------------------------------------------------------
# cells/tab_neuron.py  TAB hidden neuron layout generator
# ----------------------------------------------------------------------------

from .. import netlist
from .groups import grouped_cell

CELL = "tab_neuron"
PORTS = ["vdd", "vss", "vx", "vy", "vsysoff", "ibias", "ihid", "ihidb", "avg"]
PLATES = ("avg", "vss")     # nets of a capacitor's top and bottom plates
CASCODES = "mc"             # name prefix of the tail's cascode devices

# groups from the top of the cell down: (name, primitive, devices), or a list of them left to right
GROUPS = [
    ("load",    "mirror", ("mp1", "mp2")),
    ("pair_x",  "pair",   ("m1x", "m2x")),
    ("pair_y",  "pair",   ("m1y", "m2y")),
    ("sigmoid", "pair",   ("m3a", "m3b")),
    ("tail",    "mirror", ("mb", "mtx", "mty", "mts")),
]

# The cascode group takes the channel's lines of its outputs, so it stands left of the bottom
# mirror, whose nets it all holds. The pairs share a level to keep the cell in its area.
CASCODED = [
    ("load",    "mirror", ("mp1", "mp2")),
    [("pair_x",  "pair",    ("m1x", "m2x")),
     ("pair_y",  "pair",    ("m1y", "m2y"))],
    ("sigmoid", "pair",   ("m3a", "m3b")),
    [("cascode", "cascode", ("mcb", "mcx", "mcy", "mcs")),
     ("tail",    "mirror",  ("mb", "mtx", "mty", "mts"))],
]


def groups_of(kit, schematic):
    """The group list for schematic: the cascoded tail where it holds cascode devices."""
    devices, _ = netlist.read(schematic, CELL, kit.models.values(), kit.capacitors.values())
    return CASCODED if any(name.startswith(CASCODES) for name in devices) else GROUPS


def build(kit, schematic, layout=None):
    """Draw the neuron from the sizes and nets of schematic; returns (layout, top cell)."""
    return grouped_cell(kit, schematic, CELL, PORTS, groups_of(kit, schematic), layout, PLATES)
