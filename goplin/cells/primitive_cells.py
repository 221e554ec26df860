# ----------------------------------------------------------------------------
# cells/primitive_cells.py  Each primitive alone, for its own sign-off
# ----------------------------------------------------------------------------

import gdstk
import klayout.db as db

from .. import netlist
from ..bridge import copy_gdstk_cell
from ..kits import Device, KitError, Port
from ..primitives.guard_ring import enclose
from ..primitives.routing import label
from ..primitives.rows import alternating, finger_row
from ..primitives.tiled_array import tiled_array
from .groups import column, grouped_cell, kind_of, same_size
from .pen import Pen

PAIR_PORTS = ["inp", "inn", "outa", "outb", "tail", "vss"]
MIRROR_PORTS = ["bias", "out0", "out1", "out2", "vss"]
RING_PORTS = ["d", "g", "s", "vss"]
TILE_ROWS = 3
TILE_COLUMNS = 2
TILE_PORTS = [f"c{j}" for j in range(TILE_COLUMNS)] + [f"r{i}" for i in range(TILE_ROWS)] + ["vss"]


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


# ----------------------------------------------------------------------------
# Tiled array
# ----------------------------------------------------------------------------

def tapped_unit(kit, layout, w, l, name="tapped_unit"):
    """One nfet between a p-tap on its bottom edge and its gate line, its drain on a column line.

    The source is tied to the tap. Ports: r (the gate line on met1), c (the drain line on met2 down
    the tile) and vss (the tap's rail on met1). The top edge holds no tap, and every shape keeps
    half its spacing from it, so a row mirrored onto it is clean.
    """
    kit.check_size(kit.models["nfet"], w, l, 1)
    r = kit.rules
    c = r["contact"]
    half = c / 2
    near, far = r["pad_enclosure"]
    tie = half
    rail = half + r["mcon_enclosure"][0]
    small, large = r["via_enclosure"]
    via = r["cuts"][("met1", "met2")][1] / 2

    # across: source contact, gate, drain contact
    edge = kit.snap_up(r["diff_space"] / 2)
    source = edge + r["contact_diff"] + half
    gate_left = max(source + half + r["contact_gate"], edge + r["overhang"])
    gate = gate_left + l / 2
    drain = gate_left + l + r["contact_gate"] + half
    right = max(drain + half + r["contact_diff"], gate_left + l + r["overhang"])
    width = kit.snap_up(right + edge)

    # up: tap, diffusion, gate contact and its line
    nmos = kit.snap_up(tie + r["diff_space"])
    cuts = kit.diffusion_contacts(nmos, w)
    landing = cuts[0] + half
    pad_y = kit.snap_up(max(nmos + w + r["pad_diff"] + half,
                            cuts[-1] + c + r["li_end"] + r["li_space"] + half,
                            landing + via + large + r["metal_space"]["met1"] + rail))
    height = kit.snap_up(max(pad_y + half + near + r["poly_space"] / 2,
                             pad_y + rail + r["metal_space"]["met1"] / 2,
                             pad_y + half + r["li_space"] / 2))

    cell = gdstk.Cell(name)
    pen = Pen(kit, cell, width)
    imp = r["implant"]
    pen.add("tap", edge, -tie, width - edge, tie)
    pen.add("psdm", 0, -tie - imp, width, tie + imp)
    pen.cuts("licon", db.DBox(edge + r["tap_contact"], -half, width - edge - r["tap_contact"], half), c)
    pen.add("li1", 0, -half, width, half)
    pen.add("met1", 0, -rail, width, rail)
    pen.cuts("mcon", db.DBox(r["tap_contact"], -half, width - r["tap_contact"], half), r["cuts"][("li1", "met1")][2])

    pen.add("diff", edge, nmos, right, nmos + w)
    pen.add("nsdm", 0, nmos - imp, width, nmos + w + imp)
    for y in cuts:
        pen.add("licon", source - half, y, source + half, y + c)
        pen.add("licon", drain - half, y, drain + half, y + c)
    pen.add("li1", source - half, 0, source + half, cuts[-1] + c + r["li_end"])
    pen.add("li1", drain - half, cuts[0] - r["li_end"], drain + half, cuts[-1] + c + r["li_end"])

    # gate, its pad and the row line
    pen.add("poly", gate - l / 2, nmos - r["endcap"], gate + l / 2, pad_y)
    pen.add("poly", gate - half - far, pad_y - half - near, gate + half + far, pad_y + half + near)
    pen.add("licon", gate - half, pad_y - half, gate + half, pad_y + half)
    npc = half + r["npc_enclosure"]
    pen.add("npc", gate - npc, pad_y - npc, gate + npc, height)
    pen.add("li1", gate - half - r["li_end"], pad_y - half, gate + half + r["li_end"], pad_y + half)
    pen.add("mcon", gate - half, pad_y - half, gate + half, pad_y + half)
    pen.add("met1", 0, pad_y - rail, width, pad_y + rail)

    # drain up to the column line
    line = via + small
    pen.add("mcon", drain - half, landing - half, drain + half, landing + half)
    pen.add("met1", drain - line, landing - via - large, drain + line, landing + via + large)
    pen.add("via", drain - via, landing - via, drain + via, landing + via)
    pen.add("met2", drain - line, 0, drain + line, height)

    pen.add("boundary", 0, 0, width, height)
    copy_gdstk_cell(cell, layout, kit)
    ports = {
        "r":   Port("met1", db.DBox(0, pad_y - rail, width, pad_y + rail)),
        "c":   Port("met2", db.DBox(drain - line, 0, drain + line, height)),
        "vss": Port("met1", db.DBox(0, -rail, width, rail)),
    }
    return Device(layout.cell(name), ports, "nfet", w, l, 1)


def tapped_unit_sg13g2(kit, layout, w, l, name="tapped_unit"):
    """The SG13G2 tapped unit: the kit's nfet PCell over a p-tap on the bottom edge, its drain on a column line.

    The ports are those of the SKY130 unit, with the gate line and the rail on Metal1 and the
    column line on Metal2. The tap bar, the rail and the gate line run from edge to edge, so that
    abutted columns join them, and every other shape keeps half its spacing inside the edges.
    """
    r = kit.rules
    space = r["metal_space"]["Metal1"]
    nfet = kit.mosfet(layout, "nfet", w, l, 1, gate="top")
    source, drain, pad = (nfet.port(key).box for key in ("sd0", "sd1", "g0"))
    poly = kit.flat(layout, nfet.cell, "poly").bbox().to_dtype(layout.dbu)
    diffusion = nfet.diffusion

    # landing, column line and gate line, in the device's place
    # The Via1 landing grows away from the gate pad only, so it keeps the drain strap's clearance.
    _, size, _, _, end = r["cuts"][("Metal1", "Metal2")]
    across = size + 2 * r["via_side"]
    reach = max(size + 2 * end, kit.snap_up(r["metal_area"]["Metal1"] / across))
    landing = db.DBox(drain.left, drain.top - reach, drain.left + across, drain.top)
    centre = landing.center()
    column = max(r["metal_width"]["Metal2"], size + 2 * r["via_top_side"]) / 2
    line_bottom = max(source.top, drain.top) + space
    line_top = max(line_bottom + r["metal_width"]["Metal1"], pad.top)

    # across: the diffusion half the active space inside both side edges
    edge = kit.snap_up(r["diff_space"] / 2)
    x = edge - diffusion.left
    width = kit.snap_up(max(diffusion.right + x + edge,
                            landing.right + x + space / 2,
                            centre.x + column + x + r["metal_space"]["Metal2"] / 2))

    # up: tap, diffusion clear of its implant and rail, gate line
    tie = r["tap_width"] / 2
    rail = r["tie_width"] / 2
    y = kit.snap_up(max(tie + r["tap_psd"] + r["psd_nfet_gate"] - diffusion.bottom,
                        rail + space - landing.bottom))
    height = kit.snap_up(max(line_top + y + space / 2, poly.top + y + r["poly_space"] / 2))

    cell = layout.create_cell(name)
    shift = db.DTrans(db.DVector(x, y))
    cell.insert(db.DCellInstArray(nfet.cell.cell_index(), shift))
    tap = kit.tap(layout, "ptap", db.DBox(0, -tie, width, tie))
    cell.insert(db.DCellInstArray(tap.cell.cell_index(), db.DTrans()))

    def add(layer, box):
        cell.shapes(kit.layer(layout, layer)).insert(box)

    # source down to the rail
    rail_box = db.DBox(0, -rail, width, rail)
    add("Metal1", rail_box)
    add("Metal1", db.DBox(source.left + x, 0, source.right + x, source.top + y))

    # drain up to the column line
    via_x, via_y = centre.x + x, centre.y + y
    add("Metal1", shift * landing)
    add("Via1", db.DBox(via_x - size / 2, via_y - size / 2, via_x + size / 2, via_y + size / 2))
    column_box = db.DBox(via_x - column, 0, via_x + column, height)
    add("Metal2", column_box)

    # gate line across the tile
    line = db.DBox(0, line_bottom + y, width, line_top + y)
    add("Metal1", line)

    add("boundary", db.DBox(0, 0, width, height))
    ports = {
        "r":   Port("Metal1", line),
        "c":   Port("Metal2", column_box),
        "vss": Port("Metal1", rail_box),
    }
    return Device(cell, ports, "nfet", w, l, 1)


UNIT_DRAWINGS = {"sky130": tapped_unit, "sg13g2": tapped_unit_sg13g2}


def tiled_array_cell(kit, schematic, layout=None):
    """The tapped unit in rows mirrored onto each other, a gate line a row and a drain line a column."""
    devices, ports = netlist.read(schematic, "tiled_array", kit.models.values(), kit.capacitors.values())
    if ports != TILE_PORTS:
        raise KitError(f"{schematic}: tiled_array must have the ports {TILE_PORTS}")
    wanted = sorted((f"c{j}", f"r{i}", "vss", "vss") for i in range(TILE_ROWS) for j in range(TILE_COLUMNS))
    found = sorted((d.drain, d.gate, d.source, d.bulk) for d in devices.values() if isinstance(d, netlist.Mos))
    if len(devices) != len(wanted) or found != wanted:
        raise KitError(f"{schematic}: tiled_array must hold one nfet for each row and column, drain on c<column>, "
                       f"gate on r<row>, source and bulk on vss")
    if any(kind_of(kit, device) != "nfet" for device in devices.values()):
        raise KitError(f"{schematic}: tiled_array holds a device that is not an nfet")
    w, l, m = same_size(list(devices.values()), "tiled_array")
    if m != 1:
        raise KitError(f"{schematic}: tiled_array devices have m = {m}; one finger a tile is drawn")
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    if kit.name not in UNIT_DRAWINGS:
        raise KitError(f"kit {kit.name} has no tapped unit for tiled_array")
    unit = UNIT_DRAWINGS[kit.name](kit, layout, w, l)
    array = tiled_array(kit, layout, unit, TILE_ROWS, TILE_COLUMNS, name="tiled_array",
                        row_ports=("r",), column_ports=("c",), straps={"vss": "left"})
    for name in TILE_PORTS:
        label(kit, layout, array.cell, array.port(name), name)
    return layout, array.cell
