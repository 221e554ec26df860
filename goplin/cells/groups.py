# ----------------------------------------------------------------------------
# cells/groups.py  Matched device groups read from a schematic
# ----------------------------------------------------------------------------

import collections
import dataclasses

import klayout.db as db

from .. import netlist
from ..kits import KitError
from ..primitives.cascode import cascode
from ..primitives.current_mirror import current_mirror
from ..primitives.diff_pair import diff_pair
from ..primitives.guard_ring import enclose
from ..primitives.routing import label, riser, strap, via, wire

GROUP_SPACE = 0.6
LINE_PITCH = 0.5
RISER_STEP = 0.05
PRIMITIVES = ("pair", "mirror", "cascode")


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


def stacked_reference(name, stack, outputs):
    """Check a reference diode drawn as top units over bottom units; return the top units, bottom units and middle net.

    Every unit has one size, and the units and outputs share one gate, which is the drain of each
    top unit. The top units' sources are one middle net, which is the drain of each bottom unit,
    the bottom units' sources are the outputs' source, and as many units stand under as over.
    """
    if len(stack) != 2 or not all(isinstance(part, tuple) and part for part in stack):
        raise KitError(f"{name}: a stacked reference is a pair (top units, bottom units), not {stack}")
    top, bottom = list(stack[0]), list(stack[1])
    units = top + bottom

    def names(devices):
        return ", ".join(device.name for device in devices)

    if len(top) != len(bottom):
        raise KitError(f"{name}: {len(top)} units over the middle net ({names(top)}) and {len(bottom)} under it "
                       f"({names(bottom)}); the counts must be equal")
    same_size(units, name)
    gates = sorted({device.gate for device in units + outputs})
    if len(gates) != 1:
        raise KitError(f"{name}: devices {names(units + outputs)} do not share one gate ({', '.join(gates)})")
    gate = gates[0]
    for unit in top:
        if unit.drain != gate:
            raise KitError(f"{name}: top unit {unit.name} is not diode-connected; its drain is {unit.drain} "
                           f"and its gate {gate}")
    middles = sorted({unit.source for unit in top})
    if len(middles) != 1:
        raise KitError(f"{name}: top units {names(top)} have sources {', '.join(middles)}; they must share one "
                       f"middle net")
    middle = middles[0]
    for unit in bottom:
        if unit.drain != middle:
            raise KitError(f"{name}: bottom unit {unit.name} drains into {unit.drain}, not into the middle net "
                           f"{middle} of {names(top)}")
    sources = sorted({device.source for device in bottom + outputs})
    if len(sources) != 1:
        raise KitError(f"{name}: bottom units {names(bottom)} and outputs {names(outputs)} do not share one "
                       f"source ({', '.join(sources)})")
    if middle in (gate, sources[0]) or middle in (device.drain for device in outputs):
        raise KitError(f"{name}: the middle net {middle} of {names(units)} is also the gate, the source or an "
                       f"output of the mirror")
    return top, bottom, middle


def matched_group(kit, layout, name, primitive, devices):
    """A common-centroid pair, mirror or cascode of devices, in a ring of the tap that ties their body.

    A mirror's reference may be a stacked diode, a pair (top units, bottom units) in the place of
    its one device (see stacked_reference).
    """
    if primitive not in PRIMITIVES:
        raise KitError(f"{name}: primitive {primitive} is none of {', '.join(PRIMITIVES)}")
    stacked = primitive == "mirror" and isinstance(devices[0], tuple)
    if stacked:
        reference, *outputs = devices
        top, bottom, middle = stacked_reference(name, reference, outputs)
        devices = [*top, *bottom, *outputs]
    if any(isinstance(device, tuple) for device in devices):
        raise KitError(f"{name}: only a mirror's reference may be a stack of devices")
    kind = kind_of(kit, devices[0])
    if any(kind_of(kit, device) != kind for device in devices):
        raise KitError(f"{name}: devices of both polarities")
    if primitive in ("pair", "cascode"):
        w, l, fingers = same_size(devices, name)
    else:
        _, l, fingers = same_size([dataclasses.replace(device, w=0) for device in devices], name)
    ring, tie = ("ptap", devices[0].bulk) if kind == "nfet" else ("ntap", devices[0].bulk)
    if primitive == "pair":
        a, b = devices
        row = diff_pair(kit, layout, kind, w, l, fingers,
                        {"a": (a.source, a.gate, a.drain), "b": (b.source, b.gate, b.drain)}, name=f"{name}_row")
    elif primitive == "cascode":
        reference, *outputs = devices
        if any(device.gate != reference.gate for device in outputs):
            raise KitError(f"{name}: devices {', '.join(d.name for d in devices)} do not share one gate "
                           f"({', '.join(d.gate for d in devices)})")
        if reference.gate != reference.drain:
            raise KitError(f"{name}: reference {reference.name} is not diode-connected; its drain is "
                           f"{reference.drain} and its gate {reference.gate}")
        nets = {"ref": (reference.source, reference.gate, reference.drain)}
        nets |= {f"out{k}": (device.source, device.gate, device.drain) for k, device in enumerate(outputs)}
        row = cascode(kit, layout, kind, w, l, fingers, nets, name=f"{name}_row", rows=2 if len(outputs) > 1 else 1)
    else:
        if stacked:
            reference, stack = top[0], (len(top), middle)
            source = bottom[0].source
        else:
            reference, *outputs = devices
            if reference.gate != reference.drain or any(d.gate != reference.gate or d.source != reference.source
                                                        for d in outputs):
                raise KitError(f"{name}: {reference.name} is not a diode that feeds the gates of "
                               f"{', '.join(d.name for d in outputs)}")
            stack, source = None, reference.source
        rows = 2 if len(outputs) > 1 else 1
        widths = {"ref": reference.w} | {f"out{k}": device.w for k, device in enumerate(outputs)}
        row = current_mirror(kit, layout, kind, widths, l, fingers, source, reference.drain,
                             [d.drain for d in outputs], name=f"{name}_row", rows=rows, stack=stack)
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


def column(kit, layout, top, levels, ports, capacitor=None):
    """Stack levels of groups top down right of a channel of lines, one for each net with more than one shape.

    A level is a (name, group) pair or a list of them, placed left to right. On a level of several
    groups, a net that more than one of them holds is joined over the groups (see join_level), and
    a net held only there needs no channel line. A capacitor (a drawn Device and the nets of its top
    and bottom plates) is placed over the groups.
    """
    levels = [level if isinstance(level, list) else [level] for level in levels]

    # shapes of each net; a ring tie counts once where a track of its net crosses the ring
    shapes = collections.defaultdict(list)
    level_of = {}
    for index, level in enumerate(levels):
        for name, group in level:
            level_of[name] = index
            for port_name, port in group.ports.items():
                net = net_of(port_name)
                if port_name.endswith("@ring") and net in group.ports:
                    continue
                shapes[net].append((name, port))

    def local(net):
        found = {level_of[name] for name, _ in shapes[net]}
        return len(found) == 1 and len(levels[found.pop()]) > 1

    routed = sorted((net for net, found in shapes.items() if len(found) > 1 and not local(net)),
                    key=lambda net: (net not in ports, net))

    # groups right of the channel
    left = len(routed) * LINE_PITCH + GROUP_SPACE
    y = 0.0
    placed = {}
    for level in levels:
        x = left
        height = 0.0
        for name, group in level:
            box = group.cell.dbbox()
            shift = db.DTrans(db.DVector(kit.snap(x - box.left), kit.snap(y - box.top)))
            top.insert(db.DCellInstArray(group.cell.cell_index(), shift))
            placed[name] = shift
            x = kit.snap(x + box.width() + GROUP_SPACE)
            height = max(height, box.height())
        y = kit.snap(y - height - GROUP_SPACE)

    # joins over the groups of wide levels
    channel_x = {net: kit.snap(LINE_PITCH / 2 + k * LINE_PITCH) for k, net in enumerate(routed)}
    bridges = collections.defaultdict(list)
    for level in levels:
        if len(level) > 1:
            for net, y in join_level(kit, layout, top, level, placed, shapes, channel_x):
                bridges[net].append(y)

    # one channel line a routed net, tracks of the first group of each level strapped to it
    first = {level[0][0] for level in levels}
    lines = {}
    for net in routed:
        x = channel_x[net]
        ys = []
        for name, port in shapes[net]:
            if name not in first:
                continue
            moved = port.moved(placed[name])
            strap(kit, layout, top, moved, x)
            pad = via(kit, layout, top, "track", "channel", x, moved.box.center().y)
            ys += [pad.bottom, pad.top]
        for y in bridges[net]:
            pad = via(kit, layout, top, "channel", upper_of(kit), x, y)
            ys += [pad.bottom, pad.top]
        half = kit.via_size("track", "channel") / 2
        lines[net] = wire(kit, layout, top, "channel", db.DBox(x - half, min(ys), x + half, max(ys)))

    if capacitor is not None:
        over_groups(kit, layout, top, *capacitor, lines)
    label_ports(kit, layout, top, ports,
                {net: [port.moved(placed[name]) for name, port in found] for net, found in shapes.items()}, lines)
    return top


def upper_of(kit):
    """The metal above the channel, which carries joins across the groups."""
    metals = kit.rules["metals"]
    return metals[metals.index(kit.resolve("channel")) + 1]


def join_level(kit, layout, top, level, placed, shapes, channel_x):
    """Join the tracks of each net across the groups of a level, and return the bridges [(net, y)].

    Each group that holds a net which must be joined gets a vertical line of that net on the
    channel layer over its own tracks, at the right edge of the first group and at the left edge
    of the others, and a Via2 on each of its tracks. Lines of one net are joined by a wire on the
    metal above the channel, laid on one of the tracks of the net. A net held first by a group
    right of the first one is bridged on that metal to its channel line instead of strapped.
    """
    upper = upper_of(kit)
    pad = kit.via_size("track", "channel")
    width = kit.rules["metal_width"][upper]
    space = kit.rules["metal_space"][upper]
    landing = kit.via_size("channel", upper)
    least = kit.snap_up(kit.rules["metal_area"].get(kit.resolve("channel"), 0.0) / pad)
    names = [name for name, _ in level]
    groups = dict(level)

    # tracks of each net, by group, in top cell coordinates
    held = collections.defaultdict(dict)
    for net, found in shapes.items():
        for name, port in found:
            if name in groups:
                held[net].setdefault(name, []).append(port.moved(placed[name]))

    # groups that take a vertical line of each net
    verticals = collections.defaultdict(list)
    joins = {}
    for net in sorted(held):
        holders = [name for name in names if name in held[net]]
        anchor = holders[0]
        routed = net in channel_x
        bridged = routed and anchor != names[0]
        alone = not routed and sum(len(held[net][name]) for name in holders) > 1
        if len(holders) > 1 or bridged or alone:
            joins[net] = (holders, bridged)
            for name in holders:
                verticals[name].append(net)

    # vertical lines in each group's own x span of tracks
    line_x = {}
    for index, name in enumerate(names):
        tracks = [port.box for net in verticals[name] for port in held[net][name]]
        if not tracks:
            continue
        low, high = max(box.left for box in tracks), min(box.right for box in tracks)
        for k, net in enumerate(verticals[name]):
            offset = pad / 2 + k * LINE_PITCH
            x = kit.snap(high - offset) if index == 0 else kit.snap(low + offset)
            if not low + pad / 2 - 1e-9 <= x <= high - pad / 2 + 1e-9:
                raise KitError(f"{name}: no room over the group for a line of each of {', '.join(verticals[name])}")
            line_x[(net, name)] = x

    # wires on the upper metal, each on the first track that keeps its spacing from the others
    drawn = []
    stops = collections.defaultdict(list)
    bridges = []

    def wire_at(net, x0, x1, y):
        a, b = min(x0, x1), max(x0, x1)
        boxes = [db.DBox(a, y - width / 2, b, y + width / 2)]
        boxes += [db.DBox(x - landing / 2, y - landing / 2, x + landing / 2, y + landing / 2) for x in (x0, x1)]
        for other, box in drawn:
            if other != net and any(mine.enlarged(space - 1e-6, space - 1e-6).overlaps(box) for mine in boxes):
                return None
        return boxes

    def lay(net, x0, x1, candidates):
        for y in candidates:
            boxes = wire_at(net, x0, x1, y)
            if boxes is not None:
                drawn.extend((net, box) for box in boxes)
                top.shapes(kit.layer(layout, upper)).insert(boxes[0])
                return y
        raise KitError(f"{'_'.join(names)}: no room on {upper} to join net {net} across the groups")

    for net, (holders, bridged) in joins.items():
        anchor = holders[0]
        ys = [port.box.center().y for port in held[net][anchor]]
        for name in holders[1:]:
            candidates = [port.box.center().y for port in held[net][name]] + ys
            y = lay(net, line_x[(net, name)], line_x[(net, anchor)], candidates)
            stops[(net, name)].append(y)
            stops[(net, anchor)].append(y)
        if bridged:
            y = lay(net, channel_x[net], line_x[(net, anchor)], ys)
            stops[(net, anchor)].append(y)
            bridges.append((net, y))

    # vertical lines, a Via2 on each track and a cut up at each wire end
    for (net, name), x in line_x.items():
        ends = []
        for port in held[net][name]:
            box = via(kit, layout, top, "track", "channel", x, port.box.center().y)
            ends += [box.bottom, box.top]
        for y in stops[(net, name)]:
            box = via(kit, layout, top, "channel", upper, x, y)
            ends += [box.bottom, box.top]
        bottom, high = min(ends), max(ends)
        if high - bottom < least:
            middle = (bottom + high) / 2
            bottom, high = kit.snap(middle - least / 2), kit.snap(middle - least / 2) + least
        wire(kit, layout, top, "channel", db.DBox(x - pad / 2, bottom, x + pad / 2, high))
    return bridges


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
    bounds = top.dbbox()
    for plate, net in zip(("top", "bottom"), nets):
        if net not in lines:
            raise KitError(f"{top.name}: the {plate} plate's net {net} has no channel line")
        plate_riser(kit, layout, top, lines[net], device.port(plate).moved(shift), keepout, plate == "top", floor,
                    bounds)


def plate_riser(kit, layout, top, line, plate, keepout, high, floor, bounds=None):
    """A riser from a channel line up to a plate's layer and a strap along x onto the plate.

    It takes the first place along the plate, from the top when high, that keeps the spacing of
    every layer to the shapes of other nets and stays out of keepout; a place within the line
    comes before one that lengthens it, and a place within bounds (along y) before both.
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

    def outside(y):
        if bounds is None:
            return False
        return any(box.bottom < bounds.bottom - 1e-9 or box.top > bounds.top + 1e-9 for _, box in shapes_at(y))

    steps = int(round((highest - lowest) / RISER_STEP))
    places = sorted({kit.snap(lowest + k * (highest - lowest) / max(steps, 1)) for k in range(steps + 1)},
                    key=lambda y: (outside(y), lengthening(y), -y if high else y))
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


def names_in(names):
    """Every device name of a group's entry, the units of a stacked reference included."""
    return [found for name in names for found in ([name] if isinstance(name, str) else names_in(name))]


def devices_of(names, devices):
    """The devices of a group's entry, in its nesting."""
    return [devices[name] if isinstance(name, str) else tuple(devices_of(name, devices)) for name in names]


def grouped_cell(kit, schematic, cell, ports, groups, layout=None, plates=None):
    """Draw cell from the sizes and nets of schematic, one matched group for each entry (name, primitive, devices).

    An entry may also be a list of them, which are placed side by side on one level. plates names
    the nets of the top and bottom plates of a capacitor that the cell may hold. A mirror's
    reference may be a stacked diode, given as a pair (top units, bottom units) of device names.
    """
    devices, found = netlist.read(schematic, cell, kit.models.values(), kit.capacitors.values())
    if found != ports:
        raise KitError(f"{schematic}: ports {found} are not {ports}")
    capacitor = capacitor_of(kit, schematic, devices, plates)
    devices = {name: device for name, device in devices.items() if isinstance(device, netlist.Mos)}
    levels = [level if isinstance(level, list) else [level] for level in groups]
    wanted = [name for level in levels for _, _, names in level for name in names_in(names)]
    missing = [name for name in wanted if name not in devices]
    extra = [name for name in devices if name not in wanted]
    if missing or extra:
        raise KitError(f"{schematic}: devices missing {missing}, not placed {extra}")

    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    top = layout.create_cell(cell)
    drawn = [[(name, matched_group(kit, layout, name, primitive, devices_of(names, devices)))
              for name, primitive, names in level] for level in levels]
    if capacitor is not None:
        kind, found = capacitor
        capacitor = (kit.capacitor(layout, kind, found.w, found.l), plates)
    return layout, column(kit, layout, top, drawn, ports, capacitor)
