# ----------------------------------------------------------------------------
# primitives/rows.py  Rows of fingers on shared diffusion
# ----------------------------------------------------------------------------

import dataclasses

import klayout.db as db

from ..kits import Device, KitError, Port

DUMMY = "dummy"


@dataclasses.dataclass(frozen=True)
class Finger:
    device: str
    gate: str
    left: str
    right: str
    width: float


def plan(sequence, nets, widths):
    """Fingers of a row with a dummy at each end, each dummy tied whole to the net of the region it touches.

    sequence holds (device, flipped) pairs, a flipped finger having its drain on the left; nets maps
    each device to its (source, gate, drain) nets and widths to its finger width.
    """
    if not sequence:
        raise KitError("a row needs at least one finger")
    fingers = []
    for device, flipped in sequence:
        if device not in nets:
            raise KitError(f"row: device '{device}' has no nets")
        source, gate, drain = nets[device]
        left, right = (drain, source) if flipped else (source, drain)
        fingers.append(Finger(device, gate, left, right, widths[device]))
    first, last = fingers[0], fingers[-1]
    return ([Finger(DUMMY, first.left, first.left, first.left, first.width)] + fingers
            + [Finger(DUMMY, last.right, last.right, last.right, last.width)])


def islands(fingers):
    """Indices of the fingers that start a new piece of diffusion: where nets or widths change."""
    return [0] + [k for k in range(1, len(fingers))
                  if fingers[k - 1].right != fingers[k].left or fingers[k - 1].width != fingers[k].width]


def alternating(pattern):
    """Flips that face sources together and drains together: drain on the left for even places."""
    return [(device, k % 2 == 0) for k, device in enumerate(pattern)]


def chained(pattern, nets):
    """Alternating flips, but a finger is turned where that lets its left region share the right region before it."""
    sequence = []
    right = None
    for device, flipped in alternating(pattern):
        if device not in nets:
            raise KitError(f"row: device '{device}' has no nets")
        source, _, drain = nets[device]
        left = drain if flipped else source
        if right is not None and left != right and right in (source, drain):
            flipped = right == drain
        sequence.append((device, flipped))
        right = source if flipped else drain
    return sequence


def mirrored(sequence):
    """The mirror image of a row: the fingers in reverse order, each one turned."""
    return [(device, not flipped) for device, flipped in reversed(sequence)]


def finger_row(kit, layout, kind, w, l, sequence, nets, gate_sides, order=None, name="row"):
    """Draw the row and a track for each net over it; the tracks are the row's ports.

    w is the finger width of every device, or a map from device to finger width; fingers of
    unequal width stand on separate diffusion, aligned at the bottom. gate_sides maps each gate
    net to the side of its contact pads. order lists the nets from the lowest track up; by
    default nets with pads below come first and nets with pads above last.
    """
    kit.check_row(kit.models[kind] if kind in kit.models else kind, l)
    widths = dict(w) if isinstance(w, dict) else {device: w for device in nets}
    fingers = plan(sequence, nets, widths)
    w = max(finger.width for finger in fingers)
    r = kit.rules
    starts = set(islands(fingers))
    all_nets = []
    for finger in fingers:
        for net in (finger.left, finger.gate, finger.right):
            if net not in all_nets:
                all_nets.append(net)
    for finger in fingers:
        if finger.device != DUMMY and finger.gate not in gate_sides:
            raise KitError(f"row {name}: gate net '{finger.gate}' has no side")
    if order is None:
        below = [n for n in all_nets if gate_sides.get(n) == "bottom"]
        above = [n for n in all_nets if gate_sides.get(n) == "top"]
        order = below + [n for n in all_nets if n not in below + above] + above
    if sorted(order) != sorted(all_nets):
        raise KitError(f"row {name}: track order {order} does not list the nets {all_nets}")

    # tracks over the row, centred on the diffusion
    step = r["track_pitch"]
    track_y = {net: kit.snap(w / 2 + (k - (len(order) - 1) / 2) * step) for k, net in enumerate(order)}

    cell = layout.create_cell(name)
    local = kit.layer(layout, "local")
    track_layer = kit.layer(layout, "track")
    c = r["contact"]
    strips = {net: [] for net in order}
    x = 0.0
    regions = []
    gates = []
    previous = None
    for k, finger in enumerate(fingers):
        side = gate_sides.get(finger.gate)
        if side is None:
            side = "top" if track_y[finger.gate] >= w / 2 else "bottom"
        device = kit.mosfet(layout, kind, finger.width, l, 1, gate=side)
        if k > 0 and k not in starts:
            x = kit.snap(x + device.pitch)
        elif k > 0:
            x = kit.snap(x + previous.diffusion.right + r["diff_space"] - device.diffusion.left)
        previous = device
        pitch = device.pitch
        cell.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(db.DVector(x, 0))))
        for index, net in ((0, finger.left), (1, finger.right)):
            box = device.port(f"sd{index}").box.moved(db.DVector(x, 0))
            if not regions or abs(regions[-1][0] - box.center().x) > 1e-6:
                regions.append((box.center().x, net))
                strips[net].append(box)
        pad = device.port("g0").box.moved(db.DVector(x, 0))
        gates.append((pad.center().x, finger.gate, finger.device))
        strips[finger.gate].append(pad)

    # strips down or up to the tracks, a cut at each crossing
    for net, boxes in strips.items():
        y = track_y[net]
        for box in boxes:
            reach = db.DBox(box.left, min(box.bottom, y - c / 2), box.right, max(box.top, y + c / 2))
            cell.shapes(local).insert(_least_area(kit, reach, w))
            kit.local_cut(layout, cell, box.center().x, y)

    # one implant and well over the whole row, so that breaks in the diffusion leave no narrow gap
    diffusion = _diffusion(cell, kit, layout)
    kit.row_implants(layout, cell, kind, diffusion)

    ports = {}
    half = r["track_width"] / 2
    for net, boxes in strips.items():
        y = track_y[net]
        xs = [box.center().x for box in boxes]
        track = db.DBox(min(xs) - r["track_end"], y - half, max(xs) + r["track_end"], y + half)
        cell.shapes(track_layer).insert(track)
        ports[net] = Port("track", track)
    row = Device(cell, ports, kind, w, l, len(fingers), tuple(x for x, _ in regions),
                 tuple(x for x, _, _ in gates), pitch, diffusion)
    row.plan = fingers
    row.gate_nets = tuple((net, device) for _, net, device in gates)
    row.region_nets = tuple(net for _, net in regions)
    return row


def _least_area(kit, strip, w):
    """The strip, lengthened away from the diffusion's middle until it meets the local layer's least area."""
    length = kit.rules["metal_area"][kit.resolve("local")] / strip.width()
    if strip.height() >= length - 1e-9:
        return strip
    grow = kit.snap_up(length - strip.height())
    if strip.center().y >= w / 2:
        return db.DBox(strip.left, strip.bottom, strip.right, strip.top + grow)
    return db.DBox(strip.left, strip.bottom - grow, strip.right, strip.top)


def _diffusion(cell, kit, layout):
    region = db.Region(cell.begin_shapes_rec(kit.layer(layout, "diff")))
    return region.bbox().to_dtype(layout.dbu) if not region.is_empty() else db.DBox()


def folded(kit, layout, kind, w, l, sequence, nets, gate_sides, order, name, rows, chain=False):
    """The sequence as one row, or with rows = 2 folded in half, the second half drawn below the first.

    With chain, the first half takes the flips of chained and the second half, which must be the
    first reversed, is drawn as its mirror image. Every device then has its centroid at the middle
    of the drawing whatever the order of the first half, and as many fingers turned each way.
    """
    if rows not in (1, 2):
        raise KitError(f"{name}: {rows} rows; one or two are drawn")
    half = len(sequence) // 2
    if not chain:
        if rows == 1:
            return finger_row(kit, layout, kind, w, l, alternating(sequence), nets, gate_sides, order, name)
        first, second = alternating(sequence[:half]), alternating(sequence[half:])
    else:
        if list(sequence[half:]) != list(sequence[:half])[::-1]:
            raise KitError(f"{name}: the second half of {list(sequence)} is not the first reversed")
        first = chained(sequence[:half], nets)
        second = mirrored(first)
        if rows == 1:
            return finger_row(kit, layout, kind, w, l, first + second, nets, gate_sides, order, name)
    upper = finger_row(kit, layout, kind, w, l, first, nets, gate_sides, order, f"{name}_a")
    lower = finger_row(kit, layout, kind, w, l, second, nets, gate_sides, order, f"{name}_b")
    return stack(kit, layout, [upper, lower], name)


def stack(kit, layout, rows, name, space=0.4):
    """Rows one below the other in a new cell; the ports of row k > 0 get the suffix @rowk."""
    cell = layout.create_cell(name)
    ports = {}
    y = 0.0
    for k, row in enumerate(rows):
        extent = _extent(row.cell, kit, layout)
        shift = kit.snap(y - extent.top) if k else 0.0
        cell.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(db.DVector(0, shift))))
        for net, port in row.ports.items():
            ports[net if k == 0 else f"{net}@row{k}"] = port.moved(db.DTrans(db.DVector(0, shift)))
        y = extent.bottom + shift - space
    first = rows[0]
    result = Device(cell, ports, first.kind, first.w, first.l, sum(row.fingers for row in rows),
                    first.regions, first.gates, first.pitch, first.diffusion)
    result.rows = rows
    return result


def _extent(cell, kit, layout):
    region = db.Region()
    for layer in kit.extent_layers:
        region += db.Region(cell.begin_shapes_rec(kit.layer(layout, layer)))
    return region.bbox().to_dtype(layout.dbu)
