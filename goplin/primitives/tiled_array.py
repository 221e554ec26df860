# ----------------------------------------------------------------------------
# primitives/tiled_array.py  Cell repeated in rows and columns
# ----------------------------------------------------------------------------

import klayout.db as db

from ..kits import Device, KitError, Port
from .routing import via


def boundary(kit, layout, cell):
    """The bounding box of the cell's boundary shapes, in um, or None when it has none or the kit no such layer."""
    if kit.resolve("boundary") not in kit.layers:
        return None
    found = kit.flat(layout, cell, "boundary")
    if found.is_empty():
        return None
    return found.bbox().to_dtype(layout.dbu)


def placement(frame, pitch, row, column, mirrored):
    """The transformation that puts frame (the tile's boundary) at its place in the array.

    A mirrored tile is flipped about the x axis, so its top edge becomes the bottom edge of its row.
    """
    x = column * pitch[0] - frame.left
    if mirrored:
        return db.DTrans(db.DTrans.M0, db.DVector(x, row * pitch[1] + frame.top))
    return db.DTrans(db.DVector(x, row * pitch[1] - frame.bottom))


def tiled_array(kit, layout, tile, rows, columns, mirror_rows=True, pitch=None, name="array",
                row_ports=(), column_ports=(), straps=None):
    """rows by columns instances of tile (a Device or a cell), the lower left tile's boundary at the origin.

    With mirror_rows every odd row is flipped about the x axis, so that neighbouring rows share the
    shapes on their common edge. The pitch is the size of the tile's boundary unless given as (x, y).

    Each tile port named in row_ports becomes one port a row, name and row index (wl3), spanning
    every column; each in column_ports one port a column (bl5) spanning every row. straps maps a
    tile port, a rail along x, to the side (left or right) where a strap on the next metal up
    joins every row's copy of it; the strap is the port of that name.
    """
    if isinstance(rows, bool) or not isinstance(rows, int) or isinstance(columns, bool) or not isinstance(columns, int):
        raise KitError(f"tiled array {name}: rows {rows!r} and columns {columns!r} must be whole numbers")
    if rows < 1 or columns < 1:
        raise KitError(f"tiled array {name}: {rows} rows by {columns} columns; at least one of each is needed")
    device = tile if isinstance(tile, Device) else Device(tile, {})
    frame = boundary(kit, layout, device.cell)
    if pitch is None:
        if frame is None:
            raise KitError(f"tiled array {name}: cell {device.cell.name} has no boundary shape and no pitch is given")
        pitch = (frame.width(), frame.height())
    pitch = tuple(kit.snap(value) for value in pitch)
    if len(pitch) != 2 or min(pitch) <= 0:
        raise KitError(f"tiled array {name}: pitch {pitch} is not two positive lengths")
    if frame is None:
        frame = db.DBox(0, 0, *pitch)
    for port_name in (*row_ports, *column_ports, *(straps or {})):
        device.port(port_name)

    # instances, row by row from the bottom
    cell = layout.create_cell(name)
    places = {}
    for row in range(rows):
        mirrored = mirror_rows and row % 2 == 1
        for column in range(columns):
            trans = placement(frame, pitch, row, column, mirrored)
            cell.insert(db.DCellInstArray(device.cell.cell_index(), trans))
            places[(row, column)] = trans

    # ports of each row and column
    ports = {}

    def add(port_name, port):
        if port_name in ports:
            raise KitError(f"tiled array {name}: two ports are named {port_name}")
        ports[port_name] = port

    for port_name in row_ports:
        port = device.port(port_name)
        for row in range(rows):
            box = port.moved(places[(row, 0)]).box + port.moved(places[(row, columns - 1)]).box
            add(f"{port_name}{row}", Port(port.layer, box))
    for port_name in column_ports:
        port = device.port(port_name)
        for column in range(columns):
            box = port.moved(places[(0, column)]).box + port.moved(places[(rows - 1, column)]).box
            add(f"{port_name}{column}", Port(port.layer, box))
    for port_name, side in (straps or {}).items():
        add(port_name, edge_strap(kit, layout, cell, device.port(port_name), places, rows, columns, pitch, side))

    array = Device(cell, ports, device.kind, device.w, device.l)
    array.pitch = pitch
    array.rows = rows
    array.columns = columns
    array.places = places
    array.tile = device
    return array


def edge_strap(kit, layout, cell, port, places, rows, columns, pitch, side):
    """A strap beside the array on the metal above the rail port, with a via to each row's rail.

    Rails that mirrored rows share are drawn and joined once.
    """
    if side not in ("left", "right"):
        raise KitError(f"tiled array {cell.name}: strap side '{side}' is neither left nor right")
    metals = kit.metal_stack()
    lower = kit.resolve(port.layer)
    if lower not in metals or lower == metals[-1]:
        raise KitError(f"tiled array {cell.name}: a rail on {port.layer} has no metal above it for a strap")
    upper = metals[metals.index(lower) + 1]
    size = kit.via_size(lower, upper)
    gap = max(kit.rules["metal_space"][lower], kit.rules["metal_space"][upper])
    if side == "left":
        x = kit.snap(-gap - size / 2)
    else:
        x = kit.snap(columns * pitch[0] + gap + size / 2)
    rails = sorted({round(port.moved(places[(row, 0)]).box.center().y, 6) for row in range(rows)})

    half = port.box.height() / 2
    lows, highs = [], []
    for y in rails:
        if side == "left":
            reach = db.DBox(x, y - half, 0.0, y + half)
        else:
            reach = db.DBox(columns * pitch[0], y - half, x, y + half)
        cell.shapes(kit.layer(layout, lower)).insert(reach)
        pad = via(kit, layout, cell, lower, upper, x, y)
        lows.append(pad.bottom)
        highs.append(pad.top)
    strap = db.DBox(x - size / 2, min(lows), x + size / 2, max(highs))
    cell.shapes(kit.layer(layout, upper)).insert(strap)
    return Port(upper, strap)
