# ----------------------------------------------------------------------------
# cells/loader.py  Shift stage, weight loader and serially loaded store
# ----------------------------------------------------------------------------

import dataclasses

import klayout.db as db

from ..kits import KitError
from ..primitives.tiled_array import tiled_array
from . import logic, sram_array, sram_bitcell

STAGE_PORTS  = ["d", "clk", "q", "qb", "vdd", "vss"]
LOADER_PORTS = (["din", "dout", "clk", "we", "re"] + [f"bl{j}" for j in range(8)] + [f"blb{j}" for j in range(8)]
                + [f"wl{i}" for i in range(8)] + ["vdd", "vss"])
STORE_PORTS  = ["din", "dout", "clk", "we", "re", "vdd", "vss"]
RAILS        = {"nfet": "vss", "pfet": "vdd"}
ROW_WIDTH    = 26.0     # units are placed in order until a row reaches this width
TAIL         = 4.00     # um of units that may pass ROW_WIDTH at the end
ARRAY_GAP    = 1.50     # array's bottom edge to the loader's top rail
WORD_COLUMN  = 0.75     # array's vdd strap to the first word-line column
LEFT_MARGIN  = 1.00     # loader's left edge to the array's left edge

# units in the order of placement: columns under the array, strobes, decoder, then the chain with
# the clock buffer at its dout end
ORDER = ([f"xcol{j}" for j in range(8)] + ["xwe1", "xwe2", "xre1", "xre2", "xen1", "xen2"]
         + [f"xwl{i}" for i in range(8)]
         + [unit for k in range(11) for unit in (f"xmx{k}", f"xst{k}")] + ["xck1", "xck2", "xout", "xoutb"])


def _layout(layout):
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    return layout


# ----------------------------------------------------------------------------
# Shift stage
# ----------------------------------------------------------------------------

def stage_build(kit, schematic, layout=None):
    """The shift stage alone, one row of its devices; returns (layout, top cell)."""
    subcircuits = logic.read_subcircuits([schematic])
    ports, transistors, _ = logic.flatten(subcircuits, "shift_stage", kit)
    if ports != STAGE_PORTS:
        raise KitError(f"{schematic}: ports {ports} are not {STAGE_PORTS}")
    transistors = [dataclasses.replace(t, unit="stage") for t in transistors]
    layout = _layout(layout)
    cell = layout.create_cell("shift_stage")
    rows, columns, right = logic.layout_rows(kit, layout, cell, transistors, [["stage"]], RAILS, [], 0.0, 0.0, None)
    logic.draw_rows(kit, layout, cell, rows, columns, 0.0, right)
    for net in ("d", "clk", "q", "qb"):
        layer, x, y = logic.net_point(rows, net)
        logic.label(kit, layout, cell, layer, x, y, net)
    row = rows[0]
    logic.label(kit, layout, cell, "met1", 0.3, row.base, "vss")
    logic.label(kit, layout, cell, "met1", 0.3, row.base + row.height, "vdd")
    return layout, cell


# ----------------------------------------------------------------------------
# Loader
# ----------------------------------------------------------------------------

def array_core(kit, layout, folder):
    """The 8x8 array without labels, from the bitcell's sizes in its schematic."""
    sram_array.check_schematic(folder / f"{sram_array.CELL}.spice")
    sizes = sram_bitcell.read_sizes(kit, folder / f"{sram_bitcell.CELL}.spice")
    core = sram_bitcell.draw_core(kit, layout, sizes)
    return tiled_array(kit, layout, core, sram_array.ROWS, sram_array.COLUMNS, mirror_rows=True,
                       name="store_array", row_ports=("wl",), column_ports=("bl", "blb"), straps=sram_array.STRAPS)


def plan_rows(kit, layout, transistors):
    """Units in ORDER, a new row whenever the next unit would pass ROW_WIDTH."""
    by_unit = {}
    for t in transistors:
        by_unit.setdefault(t.unit, []).append(t)
    unknown = sorted(set(by_unit) - set(ORDER))
    if unknown:
        raise KitError(f"loader: units {', '.join(unknown)} have no place")
    sizes = {}
    for unit in ORDER:
        if unit not in by_unit:
            raise KitError(f"loader: unit {unit} is not in the schematic")
        sizes[unit] = logic.place_row(kit, layout, [unit], by_unit, 0.0, RAILS).width

    # A short tail joins the last row rather than opening a row of its own.
    rows, width = [[]], 0.0
    for k, unit in enumerate(ORDER):
        size = sizes[unit]
        tail = sum(sizes[other] for other in ORDER[k:])
        if rows[-1] and width + size > ROW_WIDTH and tail > TAIL:
            rows.append([])
            width = 0.0
        rows[-1].append(unit)
        width += size
    return rows


@dataclasses.dataclass
class Drawn:
    cell: db.Cell
    rows: list
    columns: list
    array: object
    origin: db.DVector      # of the array in the loader's frame
    top: float              # y where the loader's columns end


def draw_loader(kit, layout, folder, name="loader_core"):
    """The loader drawn below the place of the 8x8 array, its bit-line, word-line and supply columns
    ending at the loader's top edge."""
    subcircuits = logic.read_subcircuits([folder / "shift_stage.spice", folder / "loader.spice"])
    ports, transistors, _ = logic.flatten(subcircuits, "loader", kit)
    if ports != LOADER_PORTS:
        raise KitError(f"{folder / 'loader.spice'}: ports {ports} are not {LOADER_PORTS}")
    array = array_core(kit, layout, folder)
    origin = db.DVector(LEFT_MARGIN, 0.0)
    top = -ARRAY_GAP
    edge = top + 0.5

    # columns fixed by the array: bit lines, word lines, supplies
    fixed = []
    for j in range(8):
        for net in (f"bl{j}", f"blb{j}"):
            box = array.port(net).box
            column = logic.Column(net, kit.snap(origin.x + box.center().x), -1, -1, [])
            column.ends = [edge]
            fixed.append(column)
    for i in range(8):
        strap = array.port("vdd").box.right
        column = logic.Column(f"wl{i}", kit.snap(origin.x + strap + WORD_COLUMN + i * logic.TRACK), -1, -1, [])
        column.ends = [edge]
        fixed.append(column)
    supplies = {}
    for net in ("vss", "vdd"):
        column = logic.Column(net, kit.snap(origin.x + array.port(net).box.center().x), -1, 10 ** 6, [])
        column.ends = [edge]
        fixed.append(column)
        supplies[net] = column

    cell = layout.create_cell(name)
    plan = plan_rows(kit, layout, transistors)
    right = kit.snap_up(max(column.x for column in fixed) + 0.6)
    rows, columns, right = logic.layout_rows(kit, layout, cell, transistors, plan, RAILS, fixed, top, 0.0, right)
    for net in supplies:
        supplies[net].vias = []
    for row in rows:
        for half, y in ((row.lower, row.base), (row.upper, row.base + row.height)):
            supplies[half.rail].ends.append(y)
            if y not in supplies[half.rail].vias:
                supplies[half.rail].vias.append(y)
    logic.draw_rows(kit, layout, cell, rows, columns, 0.0, right)
    return Drawn(cell, rows, columns, array, origin, edge)


def _column(drawn, net):
    for column in drawn.columns:
        if column.net == net:
            return column
    raise KitError(f"loader: no column for {net}")


def loader_build(kit, schematic, layout=None):
    """The loader alone, its array-side ports labelled at the ends of their columns."""
    layout = _layout(layout)
    drawn = draw_loader(kit, layout, schematic.parent)
    top = layout.create_cell("loader")
    top.insert(db.DCellInstArray(drawn.cell.cell_index(), db.DTrans()))
    for net in ["din", "dout", "clk", "we", "re"]:
        layer, x, y = logic.net_point(drawn.rows, net)
        logic.label(kit, layout, top, layer, x, y, net)
    for net in LOADER_PORTS[5:]:
        column = _column(drawn, net)
        logic.label(kit, layout, top, "met2", column.x, drawn.top, net)
    return layout, top


def store_build(kit, schematic, layout=None):
    """The loader and the 8x8 array as one cell, joined by their columns."""
    layout = _layout(layout)
    drawn = draw_loader(kit, layout, schematic.parent)
    top = layout.create_cell("weight_store")
    top.insert(db.DCellInstArray(drawn.cell.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(drawn.array.cell.cell_index(), db.DTrans(drawn.origin)))
    canvas = logic.Canvas(kit, layout, top)
    array = drawn.array
    shift = drawn.origin

    # bit lines up into the array's lines
    for j in range(8):
        for net in (f"bl{j}", f"blb{j}"):
            column = _column(drawn, net)
            box = array.port(net).box.moved(shift)
            canvas.box("met2", column.x - logic.COLUMN_HALF, drawn.top - 0.2, column.x + logic.COLUMN_HALF,
                       box.bottom + 0.3)

    # word lines out to the right of the array, clear of the vss strap's vias, down their columns
    for i in range(8):
        column = _column(drawn, f"wl{i}")
        box = array.port(f"wl{i}").box.moved(shift)
        y = box.center().y
        canvas.box("met2", column.x - logic.COLUMN_HALF, drawn.top - 0.2, column.x + logic.COLUMN_HALF, y + 0.16)
        canvas.via(column.x, y)
        canvas.box("met1", box.right - 0.2, box.bottom, column.x + 0.16, box.top)

    # supplies into the array's straps
    for net in ("vss", "vdd"):
        column = _column(drawn, net)
        box = array.port(net).box.moved(shift)
        canvas.box("met2", box.left, drawn.top - 0.2, box.right, box.bottom + 0.3)

    for net in ["din", "dout", "clk", "we", "re"]:
        layer, x, y = logic.net_point(drawn.rows, net)
        logic.label(kit, layout, top, layer, x, y, net)
    for net in ("vdd", "vss"):
        box = array.port(net).box.moved(shift)
        logic.label(kit, layout, top, "met2", box.center().x, box.center().y, net)
    return layout, top
