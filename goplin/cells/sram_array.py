# ----------------------------------------------------------------------------
# cells/sram_array.py  8x8 weight-store array of bitcells
# ----------------------------------------------------------------------------

import klayout.db as db

from .. import netlist
from ..kits import KitError
from ..primitives.routing import label
from ..primitives.tiled_array import tiled_array
from . import sram_bitcell

CELL    = "sram_array_8x8"
ROWS    = 8
COLUMNS = 8
PORTS   = ([f"bl{j}" for j in range(COLUMNS)] + [f"blb{j}" for j in range(COLUMNS)]
           + [f"wl{i}" for i in range(ROWS)] + ["vdd", "vss"])
STRAPS  = {"vss": "left", "vdd": "right"}


def check_schematic(schematic):
    """Refuse an array schematic whose ports or bitcells differ from the drawing.

    The bitcell of row i and column j must be on wl<i>, bl<j> and blb<j>.
    """
    ports, calls = netlist.flat_calls(schematic, CELL)
    if ports != PORTS:
        raise KitError(f"{schematic}: ports {ports} are not {PORTS}")
    others = sorted({call.model for call in calls} - {sram_bitcell.CELL})
    if others:
        raise KitError(f"{schematic}: calls {', '.join(others)}; the array holds only {sram_bitcell.CELL}")
    wanted = sorted((f"bl{j}", f"blb{j}", f"wl{i}", "vdd", "vss") for i in range(ROWS) for j in range(COLUMNS))
    found = sorted(call.nets for call in calls)
    if found != wanted:
        raise KitError(f"{schematic}: {len(found)} bitcells, not wired as {ROWS} word lines by {COLUMNS} bit-line pairs")


def build(kit, schematic, layout=None):
    """The array from the bitcell's sizes in the schematic beside it; returns (layout, top cell).

    The tiles are the unlabelled core, and every label is in the top cell, because the sign-off
    flattens the layout and labels inside the tiles would name nets of other tiles.
    """
    check_schematic(schematic)
    sizes = sram_bitcell.read_sizes(kit, schematic.parent / f"{sram_bitcell.CELL}.spice")
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    core = sram_bitcell.draw_core(kit, layout, sizes)
    array = tiled_array(kit, layout, core, ROWS, COLUMNS, mirror_rows=True, name=CELL,
                        row_ports=("wl",), column_ports=("bl", "blb"), straps=STRAPS)
    for name in PORTS:
        label(kit, layout, array.cell, array.port(name), name)
    return layout, array.cell
