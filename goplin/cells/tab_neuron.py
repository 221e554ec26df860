# ----------------------------------------------------------------------------
# cells/tab_neuron.py  TAB hidden neuron layout generator
# ----------------------------------------------------------------------------

from .. import netlist
from .groups import grouped_cell

CELL = "tab_neuron"
PORTS = ["vdd", "vss", "vx", "vy", "vsysoff", "ibias", "ihid", "ihidb", "avg"]
PLATES = ("avg", "vss")     # nets of a capacitor's top and bottom plates
CASCODES = "mc"             # name prefix of the tail's cascode devices

# reference diode of the tail, two units over the middle net nbm and two under it
DIODE = (("mb1", "mb2"), ("mb3", "mb4"))

# groups from the top of the cell down: (name, primitive, devices), or a list of them left to right
GROUPS = [
    ("load",    "mirror", ("mp1", "mp2")),
    ("pair_x",  "pair",   ("m1x", "m2x")),
    ("pair_y",  "pair",   ("m1y", "m2y")),
    ("sigmoid", "pair",   ("m3a", "m3b")),
    ("tail",    "mirror", (DIODE, "mtx", "mty", "mts")),
]

# The cascode group takes the channel's lines of its outputs, so it stands left of the bottom
# mirror, whose nets it all holds. That level is the widest, so the sigmoid stands beside the load
# and the pairs share a level, which keeps the cell in its area. The load stays first on its level
# because a load drawn without its ring (the fault guard_ring_deleted) has room over its tracks
# for one joined net only. The groups then stand 0.32 um less high than the MIM, which sets the
# cell's height.
CASCODED = [
    [("load",    "mirror",  ("mp1", "mp2")),
     ("sigmoid", "pair",    ("m3a", "m3b"))],
    [("pair_x",  "pair",    ("m1x", "m2x")),
     ("pair_y",  "pair",    ("m1y", "m2y"))],
    [("cascode", "cascode", ("mcb", "mcx", "mcy", "mcs")),
     ("tail",    "mirror",  (DIODE, "mtx", "mty", "mts"))],
]


def groups_of(kit, schematic):
    """The group list for schematic: the cascoded tail where it holds cascode devices."""
    devices, _ = netlist.read(schematic, CELL, kit.models.values(), kit.capacitors.values())
    return CASCODED if any(name.startswith(CASCODES) for name in devices) else GROUPS


def build(kit, schematic, layout=None):
    """Draw the neuron from the sizes and nets of schematic; returns (layout, top cell)."""
    return grouped_cell(kit, schematic, CELL, PORTS, groups_of(kit, schematic), layout, PLATES)
