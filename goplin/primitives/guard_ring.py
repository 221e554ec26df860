# ----------------------------------------------------------------------------
# primitives/guard_ring.py  Closed tap ring around a box
# ----------------------------------------------------------------------------

import klayout.db as db

from ..kits import Device, KitError, Port

SIDES = ("bottom", "top", "left", "right")


def guard_ring(kit, layout, kind, box, name=None):
    """A closed ring of taps just outside box (um), contacted all round. An n-tap ring fills its inside with n-well."""
    r = kit.rules
    t = r["tap_width"]
    c = r["contact"]
    x0, y0, x1, y1 = (kit.snap(v) for v in (box.left, box.bottom, box.right, box.top))
    if x1 - x0 < c or y1 - y0 < c:
        raise KitError(f"guard ring: the box {box} is too small to enclose")
    name = name or f"ring_{kind}_{round(x0 * 1000)}_{round(y0 * 1000)}_{round(x1 * 1000)}_{round(y1 * 1000)}".replace("-", "m")
    if layout.has_cell(name):
        raise KitError(f"guard ring: a cell named {name} is in the layout already")
    cell = layout.create_cell(name)
    bars = {
        "bottom": db.DBox(x0 - t, y0 - t, x1 + t, y0),
        "top":    db.DBox(x0 - t, y1, x1 + t, y1 + t),
        "left":   db.DBox(x0 - t, y0, x0, y1),
        "right":  db.DBox(x1, y0, x1 + t, y1),
    }
    ties = {}
    for side, bar in bars.items():
        tap = kit.tap(layout, kind, bar, name=f"{name}_{side}")
        cell.insert(db.DCellInstArray(tap.cell.cell_index(), db.DTrans()))
        ties[side] = tap.port("tie").box

    # corners of the contact ring, each side bar's wire joined to both end bars
    local = kit.layer(layout, "local")
    overlap = r["local_end"]
    for side in ("left", "right"):
        tie = ties[side]
        cell.shapes(local).insert(db.DBox(tie.left, ties["bottom"].bottom, tie.right, tie.bottom + overlap))
        cell.shapes(local).insert(db.DBox(tie.left, tie.top - overlap, tie.right, ties["top"].top))

        # An end bar's contacts are centred on it, so for some lengths its wire stops short of
        # the side bar's wire and leaves a notch; it is then lengthened onto the side bar's.
        for end in ("bottom", "top"):
            bar = ties[end]
            if side == "left" and bar.left > tie.right + 1e-9:
                cell.shapes(local).insert(db.DBox(tie.left, bar.bottom, bar.left + overlap, bar.top))
            if side == "right" and bar.right < tie.left - 1e-9:
                cell.shapes(local).insert(db.DBox(bar.right - overlap, bar.bottom, tie.right, bar.top))

    if kind == "ntap":
        n = r["nwell_enclosure"]
        cell.shapes(kit.layer(layout, "nwell")).insert(db.DBox(x0 - t - n, y0 - t - n, x1 + t + n, y1 + t + n))
    return _record(kit, cell, kind, x0, y0, x1, y1)


def _record(kit, cell, kind, x0, y0, x1, y1):
    """Ports along the middle of each bar, on the local layer."""
    t = kit.rules["tap_width"]
    c = kit.rules["contact"]
    ports = {
        "bottom": Port("local", db.DBox(x0 - t / 2, y0 - t / 2 - c / 2, x1 + t / 2, y0 - t / 2 + c / 2)),
        "top":    Port("local", db.DBox(x0 - t / 2, y1 + t / 2 - c / 2, x1 + t / 2, y1 + t / 2 + c / 2)),
        "left":   Port("local", db.DBox(x0 - t / 2 - c / 2, y0 - t / 2, x0 - t / 2 + c / 2, y1 + t / 2)),
        "right":  Port("local", db.DBox(x1 + t / 2 - c / 2, y0 - t / 2, x1 + t / 2 + c / 2, y1 + t / 2)),
    }
    return Device(cell, ports, kind, diffusion=db.DBox(x0 - t, y0 - t, x1 + t, y1 + t))


def enclose(kit, layout, row, kind, net, name, margin=0.3):
    """Ring a row of devices, tie the ring to net at its lower corners, and carry every track out over the ring."""
    local = kit.layer(layout, "local")
    inner = db.Region()
    for layer in ("diff", "poly", "local"):
        inner += db.Region(row.cell.begin_shapes_rec(kit.layer(layout, layer)))
    box = inner.bbox().to_dtype(layout.dbu).enlarged(margin, margin)
    ring = guard_ring(kit, layout, kind, box, name=f"{name}_ring")
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans()))
    cell.insert(db.DCellInstArray(ring.cell.cell_index(), db.DTrans()))

    t = kit.rules["tap_width"]
    c = kit.rules["contact"]
    half = kit.rules["track_width"] / 2
    left, right = box.left - t, box.right + t
    track_layer = kit.layer(layout, "track")
    ports = {}
    for track_net, port in row.ports.items():
        track = db.DBox(left, port.box.bottom, right, port.box.top)
        cell.shapes(track_layer).insert(track)
        ports[track_net] = Port("track", track)
        if track_net == net:
            for xc in (box.left - t / 2, box.right + t / 2):
                yc = track.center().y
                kit.local_cut(layout, cell, xc, yc, along="y")
                cell.shapes(local).insert(db.DBox(xc - c / 2, yc - c / 2, xc + c / 2, yc + c / 2))
    yc = box.bottom - t / 2
    tie = db.DBox(left, yc - half, right, yc + half)
    for xc in (box.left - t / 2, box.right + t / 2):
        kit.local_cut(layout, cell, xc, yc, along="x")
    cell.shapes(track_layer).insert(tie)
    ports[f"{net}@ring"] = Port("track", tie)
    group = Device(cell, ports, row.kind, row.w, row.l, row.fingers, row.regions, row.gates, row.pitch, row.diffusion)
    group.ring = ring
    group.row = row
    return group
