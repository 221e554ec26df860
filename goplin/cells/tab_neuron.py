# ----------------------------------------------------------------------------
# cells/tab_neuron.py  TAB hidden neuron layout generator
# ----------------------------------------------------------------------------

from .groups import grouped_cell

CELL = "tab_neuron"
PORTS = ["vdd", "vss", "vx", "vy", "vsysoff", "ibias", "ihid", "ihidb", "avg"]
PLATES = ("avg", "vss")     # nets of a capacitor's top and bottom plates

# groups from the top of the cell down: (name, primitive, devices)
GROUPS = [
    ("load",    "mirror", ("mp1", "mp2")),
    ("pair_x",  "pair",   ("m1x", "m2x")),
    ("pair_y",  "pair",   ("m1y", "m2y")),
    ("sigmoid", "pair",   ("m3a", "m3b")),
    ("tail",    "mirror", ("mb", "mtx", "mty", "mts")),
]


def build(kit, schematic, layout=None):
    """Draw the neuron from the sizes and nets of schematic; returns (layout, top cell)."""
    return grouped_cell(kit, schematic, CELL, PORTS, GROUPS, layout, PLATES)
