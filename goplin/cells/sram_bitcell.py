# ----------------------------------------------------------------------------
# cells/sram_bitcell.py  6T weight-store bitcell under logic rules
# ----------------------------------------------------------------------------

import dataclasses
import math

import gdstk
import klayout.db as db

from .. import netlist
from ..bridge import copy_gdstk_cell
from ..kits import Device, KitError, Port
from ..primitives.routing import label
from .groups import kind_of
from .pen import Pen

CELL  = "sram_bitcell"
CORE  = "sram_bitcell_core"
PORTS = ["bl", "blb", "wl", "vdd", "vss"]
NODES = ["q", "qb"]
TIE   = 0.17    # tie strip across, centred on the cell's top or bottom edge

# device: (kind, source and drain nets, gate, bulk)
WIRING = {
    "pgl": ("nfet", {"bl", "q"},    "wl", "vss"),
    "pgr": ("nfet", {"blb", "qb"},  "wl", "vss"),
    "pdl": ("nfet", {"q", "vss"},   "qb", "vss"),
    "pdr": ("nfet", {"qb", "vss"},  "q",  "vss"),
    "pul": ("pfet", {"q", "vdd"},   "qb", "vdd"),
    "pur": ("pfet", {"qb", "vdd"},  "q",  "vdd"),
}
PAIRS = {"access": ("pgl", "pgr"), "pull_down": ("pdl", "pdr"), "pull_up": ("pul", "pur")}


@dataclasses.dataclass(frozen=True)
class Sizes:
    access: tuple       # (w, l) in um
    pull_down: tuple
    pull_up: tuple


def read_sizes(kit, schematic):
    """The sizes of the three device pairs, with the wiring of the schematic checked against the drawing."""
    devices, ports = netlist.read(schematic, CELL, kit.models.values(), kit.capacitors.values())
    if ports != PORTS:
        raise KitError(f"{schematic}: ports {ports} are not {PORTS}")
    missing = sorted(set(WIRING) - set(devices))
    extra = sorted(set(devices) - set(WIRING))
    if missing or extra:
        raise KitError(f"{schematic}: devices missing {missing}, not drawn {extra}")
    for name, (kind, ends, gate, bulk) in WIRING.items():
        device = devices[name]
        if not isinstance(device, netlist.Mos) or kind_of(kit, device) != kind:
            raise KitError(f"{schematic}: {name} must be the kit's {kind}")
        if {device.drain, device.source} != ends or device.gate != gate or device.bulk != bulk:
            raise KitError(f"{schematic}: {name} joins {device.drain} {device.gate} {device.source} {device.bulk}, "
                           f"not {' and '.join(sorted(ends))} with gate {gate} and bulk {bulk}")
        if device.m != 1:
            raise KitError(f"{schematic}: {name} has m = {device.m}; one finger is drawn")
        kit.check_size(kit.models[kind], device.w, device.l, 1)
        kit.check_grid(kit.models[kind], w=device.w, l=device.l)
    sizes = {}
    for pair, (left, right) in PAIRS.items():
        a, b = devices[left], devices[right]
        if (a.w, a.l) != (b.w, b.l):
            raise KitError(f"{schematic}: {left} ({a.w:g}/{a.l:g}) and {right} ({b.w:g}/{b.l:g}) differ in size; "
                           f"the cell is drawn symmetric")
        sizes[pair] = (a.w, a.l)
    return Sizes(**sizes)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Plan:
    """Places in um of the cell. x values are those of the left half; the right half mirrors them."""
    sizes: Sizes
    width: float
    height: float
    edge: float         # diffusion from the side of the cell
    bitline: float      # bit-line contacts
    access: float       # access gate
    storage: float      # storage-node contacts
    jog: float          # where the nfet diffusion changes width
    inverter: float     # poly line of the pull-down and pull-up gates
    pad: float          # poly contact on that line
    middle: float       # supply contacts
    word_line: float    # y of the word line and the access gates' contacts
    nmos: float         # bottom of the nfet diffusion
    nmos_top: float
    cross_low: float    # y of the q cross-couple
    cross_high: float   # y of the qb cross-couple
    pmos: float         # bottom of the pfet diffusion
    rail: float         # half height of the met1 rails and word line


def floorplan(kit, sizes):
    """The Plan of the cell for sizes, each place the least that the rules allow."""
    r = kit.rules
    c = r["contact"]
    half = c / 2
    grid = r["grid"]
    near, far = r["pad_enclosure"]
    access_w, access_l = sizes.access
    down_w, down_l = sizes.pull_down
    up_w, up_l = sizes.pull_up
    line = max(down_l, up_l)

    # across: bit line, access gate, storage node, inverter line, supply
    edge = kit.snap_up(r["diff_space"] / 2)
    bitline = edge + r["contact_diff"] + half
    access_left = max(bitline + half + r["contact_gate"], edge + r["overhang"])
    access = access_left + access_l / 2
    access_right = access_left + access_l
    storage = access_right + r["contact_gate"] + half

    # A step in the diffusion's width leaves the wider gate its full overhang and keeps clear of the
    # narrower gate's poly.
    node = 2 * r["contact_gate"] + c
    if access_w != down_w:
        node = max(node, r["overhang"] + r["poly_diff"])
    inverter = kit.snap_up(max(access_right + node + line / 2,
                               access + half + far + r["poly_space"] + down_l / 2))
    if down_w > access_w:
        jog = inverter - down_l / 2 - r["overhang"]
    elif access_w > down_w:
        jog = access_right + r["overhang"]
    else:
        jog = access_right

    # The inverter's poly contact sits inward, clear of the storage node's li1 on the other side.
    pad = max(inverter, storage + c + r["li_space"])
    gap = max(pad - inverter + half + far + r["poly_space"] + line / 2, line + 2 * r["contact_gate"] + c)
    gap = round(math.ceil(gap / (2 * grid) - 1e-9) * 2 * grid, 6)
    width = round(2 * inverter + gap, 6)
    middle = round(inverter + gap / 2, 6)

    # up: vss rail, word line, nfet strip, cross-couple, pfet strip, vdd rail
    tie = TIE / 2
    rail = half + r["mcon_enclosure"][0]
    word_line = kit.snap_up(max(2 * rail + r["metal_space"]["met1"], c + r["li_space"],
                                tie + r["pad_pdiff"] + half, tie + r["poly_tap"] + near + half))
    nmos = kit.snap_up(word_line + half + r["pad_diff"])
    nmos_top = nmos + max(access_w, down_w)
    supply_top = kit.diffusion_contacts(nmos, down_w)[-1] + c + r["li_end"]
    cross_low = kit.snap_up(max(nmos_top + r["pad_diff"] + half, supply_top + r["li_space"] + half + r["li_end"]))
    step = c + r["li_end"] + r["li_space"]
    pad_right = pad + half + far
    if width - 2 * pad_right < r["poly_space"]:
        step = max(step, 2 * (half + near) + r["poly_space"])
    cross_high = kit.snap_up(cross_low + step)
    first = kit.diffusion_contacts(0.0, up_w)[0]
    pmos = kit.snap_up(max(cross_high + half + r["pad_pdiff"],
                           cross_high + half + r["li_end"] + r["li_space"] + r["li_end"] - first,
                           nmos_top + r["nwell_space"] + r["nwell_enclosure"]))
    pmos_top = pmos + up_w
    li_top = kit.diffusion_contacts(pmos, up_w)[-1] + c + r["li_end"]
    height = kit.snap_up(max(pmos_top + r["diff_space"] + tie, li_top + r["li_space"] + half,
                             pmos_top + 2 * r["implant"] + tie, pmos_top + r["endcap"] + r["poly_tap"] + tie))
    return Plan(sizes, width, height, edge, bitline, access, storage, jog, inverter, pad, middle, word_line,
                nmos, nmos_top, cross_low, cross_high, pmos, rail)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def tie(pen, kit, plan, kind, y):
    """A tap strip across the cell centred on y, with its implant and contacts.

    The strip stops short of the cell's sides by half the tap spacing, and an n-tap by its well
    enclosure, so that implant and well stay within the sides and merge with the next column's.
    """
    r = kit.rules
    half, imp = TIE / 2, r["implant"]
    inset = plan.edge if kind == "ptap" else max(plan.edge, r["nwell_enclosure"])
    pen.add("tap", inset, y - half, plan.width - inset, y + half)
    pen.add("psdm" if kind == "ptap" else "nsdm", 0, y - half - imp, plan.width, y + half + imp)
    inset += r["tap_contact"]
    pen.cuts("licon", db.DBox(inset, y - half, plan.width - inset, y + half), r["contact"])


def rail(pen, kit, plan, y):
    """li1 and met1 across the cell on y, joined by mcons."""
    r = kit.rules
    c = r["contact"]
    pen.add("li1", 0, y - c / 2, plan.width, y + c / 2)
    pen.add("met1", 0, y - plan.rail, plan.width, y + plan.rail)
    inset = r["tap_contact"]
    pen.cuts("mcon", db.DBox(inset, y - c / 2, plan.width - inset, y + c / 2), r["cuts"][("li1", "met1")][2])


def poly_contact(pen, kit, x, y, left, right):
    """A contact on (x, y) in a poly pad that reaches from left to right at least."""
    r = kit.rules
    c = r["contact"]
    near, far = r["pad_enclosure"]
    pen.add("poly", min(left, x - c / 2 - far), y - c / 2 - near, max(right, x + c / 2 + far), y + c / 2 + near)
    pen.add("licon", x - c / 2, y - c / 2, x + c / 2, y + c / 2)


def draw_core(kit, layout, sizes, name=CORE):
    """The bitcell without labels, as a Device with its port shapes and a boundary shape that gives its pitch."""
    if layout.has_cell(name):
        raise KitError(f"a cell named {name} is in the layout already")
    plan = floorplan(kit, sizes)
    r = kit.rules
    c = r["contact"]
    half = c / 2
    end = r["li_end"]
    imp = r["implant"]
    width, height = plan.width, plan.height
    access_w, access_l = sizes.access
    down_w, down_l = sizes.pull_down
    up_w, up_l = sizes.pull_up
    cell = gdstk.Cell(name)
    pen = Pen(kit, cell, width)

    # nfet strip: bl | access | q | pull-down | vss | pull-down | qb | access | blb
    pen.both("diff", plan.edge, plan.nmos, plan.jog, plan.nmos + access_w)
    pen.both("diff", plan.jog, plan.nmos, plan.middle, plan.nmos + down_w)
    pen.add("nsdm", 0, plan.nmos - imp, width, plan.nmos_top + imp)
    bitline_cuts = kit.diffusion_contacts(plan.nmos, access_w)
    storage_cuts = kit.diffusion_contacts(plan.nmos, min(access_w, down_w))
    supply_cuts = kit.diffusion_contacts(plan.nmos, down_w)
    for y in bitline_cuts:
        pen.both("licon", plan.bitline - half, y, plan.bitline + half, y + c)
    for y in storage_cuts:
        pen.both("licon", plan.storage - half, y, plan.storage + half, y + c)
    for y in supply_cuts:
        pen.add("licon", plan.middle - half, y, plan.middle + half, y + c)

    # pfet strip: q | pull-up | vdd | pull-up | qb
    pmos_top = plan.pmos + up_w
    pen.add("diff", plan.storage - half - r["contact_diff"], plan.pmos,
            width - plan.storage + half + r["contact_diff"], pmos_top)
    pen.add("psdm", 0, plan.pmos - imp, width, height - TIE / 2 - imp)
    well = r["nwell_enclosure"]
    pen.add("nwell", 0, plan.pmos - well, width, height + TIE / 2 + well)
    up_cuts = kit.diffusion_contacts(plan.pmos, up_w)
    for y in up_cuts:
        pen.both("licon", plan.storage - half, y, plan.storage + half, y + c)
        pen.add("licon", plan.middle - half, y, plan.middle + half, y + c)

    # access gates, contacted below the strip for the word line
    near = r["pad_enclosure"][0]
    npc = half + r["npc_enclosure"]
    for x in (plan.access, width - plan.access):
        pen.add("poly", x - access_l / 2, plan.word_line - half - near, x + access_l / 2,
                plan.nmos + access_w + r["endcap"])
        poly_contact(pen, kit, x, plan.word_line, x, x)
        pen.add("npc", x - npc, plan.word_line - npc, x + npc, plan.word_line + npc)
        pen.add("li1", x - half - end, plan.word_line - half, x + half + end, plan.word_line + half)
        pen.add("mcon", x - half, plan.word_line - half, x + half, plan.word_line + half)
    pen.add("met1", 0, plan.word_line - plan.rail, width, plan.word_line + plan.rail)

    # inverter lines, the left one (gate qb) contacted high and the right one (gate q) low
    bottom, top = plan.nmos - r["endcap"], pmos_top + r["endcap"]
    for x, pad, y in ((plan.inverter, plan.pad, plan.cross_high),
                      (width - plan.inverter, width - plan.pad, plan.cross_low)):
        pen.add("poly", x - down_l / 2, bottom, x + down_l / 2, y)
        pen.add("poly", x - up_l / 2, y, x + up_l / 2, top)
        poly_contact(pen, kit, pad, y, x - max(down_l, up_l) / 2, x + max(down_l, up_l) / 2)
    pen.add("npc", plan.pad - npc, plan.cross_low - npc, width - plan.pad + npc, plan.cross_high + npc)

    # storage nodes and their cross-couple in li1
    low, high = storage_cuts[0] - end, up_cuts[-1] + c + end
    pen.both("li1", plan.storage - half, low, plan.storage + half, high)
    pen.add("li1", plan.storage - half, plan.cross_low - half, width - plan.pad + half, plan.cross_low + half)
    pen.add("li1", width - plan.pad - half, plan.cross_low - half - end, width - plan.pad + half,
            plan.cross_low + half + end)
    pen.add("li1", plan.pad - half, plan.cross_high - half, width - plan.storage + half, plan.cross_high + half)
    pen.add("li1", plan.pad - half, plan.cross_high - half - end, plan.pad + half, plan.cross_high + half + end)

    # supplies down to the vss rail and up to the vdd rail
    pen.add("li1", plan.middle - half, 0, plan.middle + half, supply_cuts[-1] + c + end)
    pen.add("li1", plan.middle - half, up_cuts[0] - end, plan.middle + half, height)
    rail(pen, kit, plan, 0.0)
    rail(pen, kit, plan, height)

    # substrate tie under the vss rail, n-well tie under the vdd rail
    tie(pen, kit, plan, "ptap", 0.0)
    tie(pen, kit, plan, "ntap", height)

    # bit lines on met2 down the cell
    small, large = r["via_enclosure"]
    via = r["cuts"][("met1", "met2")][1] / 2
    line = via + small
    pen.both("li1", plan.bitline - half, bitline_cuts[0] - end, plan.bitline + half, bitline_cuts[-1] + c + end)
    y = bitline_cuts[0] + half
    pen.both("mcon", plan.bitline - half, y - half, plan.bitline + half, y + half)
    pen.both("met1", plan.bitline - line, y - via - large, plan.bitline + line, y + via + large)
    pen.both("via", plan.bitline - via, y - via, plan.bitline + via, y + via)
    pen.both("met2", plan.bitline - line, 0, plan.bitline + line, height)

    pen.add("boundary", 0, 0, width, height)
    copy_gdstk_cell(cell, layout, kit)

    ports = {
        "bl":  Port("met2", db.DBox(plan.bitline - line, 0, plan.bitline + line, height)),
        "blb": Port("met2", db.DBox(width - plan.bitline - line, 0, width - plan.bitline + line, height)),
        "wl":  Port("met1", db.DBox(0, plan.word_line - plan.rail, width, plan.word_line + plan.rail)),
        "vdd": Port("met1", db.DBox(0, height - plan.rail, width, height + plan.rail)),
        "vss": Port("met1", db.DBox(0, -plan.rail, width, plan.rail)),
        "q":   Port("li1", db.DBox(plan.storage - half, low, plan.storage + half, high)),
        "qb":  Port("li1", db.DBox(width - plan.storage - half, low, width - plan.storage + half, high)),
    }
    core = Device(layout.cell(name), ports, "bitcell")
    core.plan = plan
    return core


def build(kit, schematic, layout=None):
    """The bitcell from the sizes of schematic, its core placed once and labelled; returns (layout, top cell)."""
    sizes = read_sizes(kit, schematic)
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    core = draw_core(kit, layout, sizes)
    top = layout.create_cell(CELL)
    top.insert(db.DCellInstArray(core.cell.cell_index(), db.DTrans()))
    for name in PORTS + NODES:
        label(kit, layout, top, core.port(name), name)
    return layout, top
