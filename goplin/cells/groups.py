# ----------------------------------------------------------------------------
# cells/groups.py  Matched device groups read from a schematic
# ----------------------------------------------------------------------------

import collections
import dataclasses

import klayout.db as db

from .. import netlist
from ..kits import KitError
from ..primitives.current_mirror import current_mirror
from ..primitives.diff_pair import diff_pair
from ..primitives.guard_ring import enclose
from ..primitives.routing import label, riser, strap, via, wire

GROUP_SPACE = 0.6
LINE_PITCH = 0.5
RISER_STEP = 0.05


def kind_of(kit, device):
    for kind, model in kit.models.items():
        if model == device.model:
            return kind
    raise KitError(f"{device.name}: model {device.model} is not a transistor of kit {kit.name}")


def same_size(devices, group):
    sizes = {(device.w, device.l, device.m) for device in devices}
    if len(sizes) != 1:
        raise KitError(f"{group}: devices {', '.join(d.name for d in devices)} differ in size {sorted(sizes)}")
    return sizes.pop()


def net_of(port_name):
    return port_name.split("@")[0]


def matched_group(kit, layout, name, primitive, devices):
    """A common-centroid pair or mirror of devices, in a ring of the tap that ties their body."""
    kind = kind_of(kit, devices[0])
    if any(kind_of(kit, device) != kind for device in devices):
        raise KitError(f"{name}: devices of both polarities")
    if primitive == "pair":
        w, l, fingers = same_size(devices, name)
    else:
        _, l, fingers = same_size([dataclasses.replace(device, w=0) for device in devices], name)
    ring, tie = ("ptap", devices[0].bulk) if kind == "nfet" else ("ntap", devices[0].bulk)
    if primitive == "pair":
        a, b = devices
        row = diff_pair(kit, layout, kind, w, l, fingers,
                        {"a": (a.source, a.gate, a.drain), "b": (b.source, b.gate, b.drain)}, name=f"{name}_row")
    else:
        reference, *outputs = devices
        if reference.gate != reference.drain or any(d.gate != reference.gate or d.source != reference.source for d in outputs):
            raise KitError(f"{name}: {reference.name} is not a diode that feeds the gates of {', '.join(d.name for d in outputs)}")
        rows = 2 if len(outputs) > 1 else 1
        widths = {"ref": reference.w} | {f"out{k}": device.w for k, device in enumerate(outputs)}
        row = current_mirror(kit, layout, kind, widths, l, fingers, reference.source, reference.drain,
                             [d.drain for d in outputs], name=f"{name}_row", rows=rows)
    return enclose(kit, layout, row, ring, tie, name)


def label_ports(kit, layout, cell, ports, shapes, lines=None):
    """Label each port on a metal line of its net, or else on its first shape; every port must have one."""
    lines = lines or {}
    for net in ports:
        if net in lines:
            label(kit, layout, cell, lines[net], net)
        elif shapes.get(net):
            label(kit, layout, cell, shapes[net][0], net)
        else:
            raise KitError(f"port {net} has no shape in the layout")


def column(kit, layout, top, groups, ports, capacitor=None):
    """Stack (name, group) pairs top down right of a channel of lines, one for each net with more than one shape.

    A capacitor (a drawn Device and the nets of its top and bottom plates) is placed over the groups.
    """

    # shapes of each net; a ring tie counts once where a track of its net crosses the ring
    shapes = collections.defaultdict(list)
    for name, group in groups:
        for port_name, port in group.ports.items():
            net = net_of(port_name)
            if port_name.endswith("@ring") and net in group.ports:
                continue
            shapes[net].append((name, port))
    routed = sorted((net for net, found in shapes.items() if len(found) > 1), key=lambda net: (net not in ports, net))

    # groups right of the channel
    left = len(routed) * LINE_PITCH + GROUP_SPACE
    y = 0.0
    placed = {}
    for name, group in groups:
        box = group.cell.dbbox()
        shift = db.DTrans(db.DVector(kit.snap(left - box.left), kit.snap(y - box.top)))
        top.insert(db.DCellInstArray(group.cell.cell_index(), shift))
        placed[name] = shift
        y = kit.snap(y - box.height() - GROUP_SPACE)

    # one channel line a routed net, tracks strapped to it
    lines = {}
    for k, net in enumerate(routed):
        x = kit.snap(LINE_PITCH / 2 + k * LINE_PITCH)
        ys = []
        for name, port in shapes[net]:
            moved = port.moved(placed[name])
            strap(kit, layout, top, moved, x)
            pad = via(kit, layout, top, "track", "channel", x, moved.box.center().y)
            ys += [pad.bottom, pad.top]
        half = kit.via_size("track", "channel") / 2
        lines[net] = wire(kit, layout, top, "channel", db.DBox(x - half, min(ys), x + half, max(ys)))

    if capacitor is not None:
        over_groups(kit, layout, top, *capacitor, lines)
    label_ports(kit, layout, top, ports,
                {net: [port.moved(placed[name]) for name, port in found] for net, found in shapes.items()}, lines)
    return top


# ----------------------------------------------------------------------------
# Capacitor over the groups
# ----------------------------------------------------------------------------

def over_groups(kit, layout, top, device, nets, lines):
    """Centre device over the groups right of the channel, and wire its plates to the lines of nets.

    A device wider than the groups grows the cell to the right, so the channel stays clear for the
    risers; a taller one grows it both ways.
    """
    groups = db.DBox()
    for instance in top.each_inst():
        groups += instance.dbbox()
    floor = top.dbbox().left
    extent = device.cell.dbbox()
    x = max(groups.left, groups.center().x - extent.width() / 2)
    y = groups.center().y - extent.height() / 2
    shift = db.DTrans(db.DVector(kit.snap(x - extent.left), kit.snap(y - extent.bottom)))
    top.insert(db.DCellInstArray(device.cell.cell_index(), shift))
    keepout = {layer: shift * box for layer, box in device.keepout.items()}
    for plate, net in zip(("top", "bottom"), nets):
        if net not in lines:
            raise KitError(f"{top.name}: the {plate} plate's net {net} has no channel line")
        plate_riser(kit, layout, top, lines[net], device.port(plate).moved(shift), keepout, plate == "top", floor)


def plate_riser(kit, layout, top, line, plate, keepout, high, floor):
    """A riser from a channel line up to a plate's layer and a strap along x onto the plate.

    It takes the first place along the plate, from the top when high, that keeps the spacing of
    every layer to the shapes of other nets and stays out of keepout; a place within the line
    comes before one that lengthens it.
    """
    channel = kit.resolve("channel")
    dbu = layout.dbu
    x = line.box.center().x
    sample = riser(kit, channel, plate.layer, x, 0.0, floor)
    landing = dict(sample)[plate.layer]
    lowest = kit.snap_up(plate.box.bottom - landing.bottom)
    highest = kit.snap(plate.box.top - landing.top)
    if highest < lowest:
        raise KitError(f"{top.name}: a {plate.layer} plate of {plate.box.height():g} um is too short to strap")

    # shapes of other nets on each layer of the riser
    # Layers are taken in riser order, which keeps the written GDS the same from run to run.
    layers = list(dict.fromkeys(layer for layer, _ in sample))
    foreign = {}
    for layer in layers:
        region = kit.flat(layout, top, layer)
        if layer == channel:
            region -= db.Region(line.box.to_itype(dbu))
        if layer == plate.layer:
            region -= db.Region(plate.box.to_itype(dbu))
        foreign[layer] = region

    def moved(layer, y):
        box = dict(sample)[layer]
        return db.DBox(box.left, box.bottom + y, box.right, box.top + y)

    def lengthening(y):
        foot = moved(channel, y)
        return max(0.0, line.box.bottom - foot.bottom, foot.top - line.box.top)

    def shapes_at(y):
        shapes = [(layer, db.DBox(box.left, box.bottom + y, box.right, box.top + y)) for layer, box in sample]
        end = moved(plate.layer, y)
        reach = max(end.right, plate.box.left + end.height())
        shapes.append((plate.layer, db.DBox(end.left, end.bottom, reach, end.top)))
        if lengthening(y) > 0:
            foot = moved(channel, y)
            shapes.append((channel, db.DBox(line.box.left, min(line.box.bottom, foot.bottom),
                                            line.box.right, max(line.box.top, foot.top))))
        return shapes

    def clear(shapes):
        for layer in layers:
            drawn = db.Region([box.to_itype(dbu) for shape_layer, box in shapes if shape_layer == layer])
            space = kit.rules["metal_space"].get(layer)
            if space is not None and not (drawn.sized(round(space / dbu)) & foreign[layer]).is_empty():
                return False
            if layer in keepout and layer != plate.layer:
                if not (drawn & db.Region(keepout[layer].to_itype(dbu))).is_empty():
                    return False
        return True

    steps = int(round((highest - lowest) / RISER_STEP))
    places = sorted({kit.snap(lowest + k * (highest - lowest) / max(steps, 1)) for k in range(steps + 1)},
                    key=lambda y: (lengthening(y), -y if high else y))
    for y in places:
        shapes = shapes_at(y)
        if clear(shapes):
            for layer, box in shapes:
                top.shapes(kit.layer(layout, layer)).insert(box)
            return shapes
    raise KitError(f"{top.name}: no room to wire the {plate.layer} plate to its channel line at x = {x:g} um")


def capacitor_of(kit, schematic, devices, nets):
    """The one capacitor among devices, checked against the kit and the plate nets, or None."""
    capacitors = [device for device in devices.values() if isinstance(device, netlist.Capacitor)]
    if not capacitors:
        return None
    if nets is None or len(capacitors) > 1:
        raise KitError(f"{schematic}: capacitors {', '.join(c.name for c in capacitors)} where the cell takes "
                       f"{'none' if nets is None else 'one'}")
    found = capacitors[0]
    if (found.top, found.bottom) != tuple(nets):
        raise KitError(f"{schematic}: {found.name} joins {found.top} and {found.bottom}; its top plate must be on "
                       f"{nets[0]} and its bottom plate on {nets[1]}")
    if found.m != 1:
        raise KitError(f"{schematic}: {found.name} has m = {found.m}; one plate of w by l is drawn")
    kind = next(kind for kind, model in kit.capacitors.items() if model == found.model)
    return kind, found


def grouped_cell(kit, schematic, cell, ports, groups, layout=None, plates=None):
    """Draw cell from the sizes and nets of schematic, one matched group for each entry (name, primitive, devices).

    plates names the nets of the top and bottom plates of a capacitor that the cell may hold.
    """
    devices, found = netlist.read(schematic, cell, kit.models.values(), kit.capacitors.values())
    if found != ports:
        raise KitError(f"{schematic}: ports {found} are not {ports}")
    capacitor = capacitor_of(kit, schematic, devices, plates)
    devices = {name: device for name, device in devices.items() if isinstance(device, netlist.Mos)}
    wanted = [name for _, _, names in groups for name in names]
    missing = [name for name in wanted if name not in devices]
    extra = [name for name in devices if name not in wanted]
    if missing or extra:
        raise KitError(f"{schematic}: devices missing {missing}, not placed {extra}")

    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    top = layout.create_cell(cell)
    drawn = [(name, matched_group(kit, layout, name, primitive, [devices[d] for d in names]))
             for name, primitive, names in groups]
    if capacitor is not None:
        kind, found = capacitor
        capacitor = (kit.capacitor(layout, kind, found.w, found.l), plates)
    return layout, column(kit, layout, top, drawn, ports, capacitor)
