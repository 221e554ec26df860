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
from ..primitives.routing import label, strap, via, wire

GROUP_SPACE = 0.6
LINE_PITCH = 0.5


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


def column(kit, layout, top, groups, ports):
    """Stack (name, group) pairs top down right of a channel of lines, one for each net with more than one shape."""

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

    label_ports(kit, layout, top, ports,
                {net: [port.moved(placed[name]) for name, port in found] for net, found in shapes.items()}, lines)
    return top


def grouped_cell(kit, schematic, cell, ports, groups, layout=None):
    """Draw cell from the sizes and nets of schematic, one matched group for each entry (name, primitive, devices)."""
    devices, found = netlist.read(schematic, cell, kit.models.values())
    if found != ports:
        raise KitError(f"{schematic}: ports {found} are not {ports}")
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
    return layout, column(kit, layout, top, drawn, ports)
