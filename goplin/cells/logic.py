# ----------------------------------------------------------------------------
# cells/logic.py  Logic rows placed and routed from a schematic
# ----------------------------------------------------------------------------

import collections
import dataclasses
import pathlib
import re

import klayout.db as db

from ..kits import KitError, Port

TRACK       = 0.40      # track and column pitch
TRACK_HALF  = 0.13      # half height of a met1 track
FIRST_TRACK = 0.52      # first track from its rail
RAIL_HALF   = 0.24
TAP_HALF    = 0.205
DEVICE_GAP  = 0.60      # rail centre to the diffusion edge
REACH       = 0.16      # track beyond a cut's centre
COLUMN_HALF = 0.13      # half width of a met2 column


@dataclasses.dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    unit: str           # top-level instance that holds it


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def read_subcircuits(paths):
    """{name: (ports, [element lines])} of every .subckt in the SPICE files."""
    found = {}
    for path in paths:
        path = pathlib.Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise KitError(f"{path}: cannot be read ({error.strerror})") from None
        lines = []
        for raw in text.splitlines():
            raw = raw.split(";", 1)[0].split(" $", 1)[0].rstrip()
            if not raw.strip() or raw.lstrip().startswith("*"):
                continue
            if raw.lstrip().startswith("+"):
                if not lines:
                    raise KitError(f"{path}: a continuation line opens the file")
                lines[-1] += " " + raw.lstrip()[1:]
            else:
                lines.append(raw.strip())
        current = None
        for line in lines:
            words = line.lower().split()
            if words[0] == ".subckt":
                if current is not None:
                    raise KitError(f"{path}: .subckt {words[1]} inside .subckt {current}")
                current = words[1]
                found[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                if current is None:
                    raise KitError(f"{path}: .ends without .subckt")
                current = None
            elif current is not None:
                found[current][1].append(line)
            elif not words[0].startswith("."):
                raise KitError(f"{path}: element '{words[0]}' outside a subcircuit")
        if current is not None:
            raise KitError(f"{path}: .subckt {current} has no .ends")
    return found


def _microns(text, what):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text)
    if not match:
        raise KitError(f"{what} '{text}' is not a number")
    value = float(match.group(1))
    return round(value if match.group(2) or value > 1e-3 else value * 1e6, 6)


def flatten(subcircuits, cell, kit, macros=()):
    """(ports, [Transistor], [(instance, macro, nets)]) of cell, expanded down to kit devices.

    Inner nets are named by instance path (xst4/m1), and a device of m fingers becomes m
    transistors. Calls of a cell named in macros are kept whole."""
    if cell not in subcircuits:
        raise KitError(f"no subcircuit {cell}")
    kinds = {model.lower(): kind for kind, model in kit.models.items()}
    transistors, calls = [], []

    def expand(name, nets, prefix, unit, depth):
        if depth > 8:
            raise KitError(f"subcircuit {name} calls itself")
        for line in subcircuits[name][1]:
            words = line.lower().split()
            instance = words[0]
            if not instance.startswith("x"):
                raise KitError(f"{name}: element {instance} is not a subcircuit call; only calls are drawn")
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            model, pins = plain[-1], plain[:-1]
            mapped = [nets.get(pin, f"{prefix}{pin}") for pin in pins]
            path = f"{prefix}{instance}"
            if model in kinds:
                if len(mapped) != 4:
                    raise KitError(f"{name}: {instance} has {len(mapped)} terminals, not 4")
                count = int(float(params.get("m", "1")))
                w = _microns(params.get("w", ""), f"{path} w")
                l = _microns(params.get("l", ""), f"{path} l")
                for k in range(count):
                    finger = f"{path}.{k}" if count > 1 else path
                    transistors.append(Transistor(finger, kinds[model], *mapped, w, l, unit or path))
            elif model in macros:
                calls.append((path, model, mapped))
            elif model in subcircuits:
                ports = subcircuits[model][0]
                if len(ports) != len(mapped):
                    raise KitError(f"{name}: {instance} joins {len(mapped)} nets to the {len(ports)} ports of {model}")
                expand(model, dict(zip(ports, mapped)), f"{path}/", unit or path, depth + 1)
            else:
                raise KitError(f"{name}: {instance} calls {model}, which is neither defined nor a kit device")

    ports = subcircuits[cell][0]
    expand(cell, {port: port for port in ports}, "", None, 0)
    return ports, transistors, calls


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Finger:
    transistor: Transistor
    left: str
    right: str
    x: float = 0.0      # origin of the device cell
    device: object = None


def chain(transistors):
    """Fingers in an order that lets neighbours share diffusion, each island a list."""
    remaining = list(transistors)
    islands = []
    right = None
    while remaining:
        pick = None
        if right is not None:
            for candidate in remaining:
                if right in (candidate.source, candidate.drain) and candidate.w == islands[-1][-1].transistor.w:
                    pick = candidate
                    break
        if pick is None:
            counts = collections.Counter(net for t in remaining for net in (t.source, t.drain))
            pick = next((t for t in remaining if counts[t.source] % 2 or counts[t.drain] % 2), remaining[0])
            left = pick.source if counts[pick.source] % 2 else pick.drain
            islands.append([])
        else:
            left = right
        remaining.remove(pick)
        right = pick.drain if left == pick.source else pick.source
        islands[-1].append(Finger(pick, left, right))
    return islands


@dataclasses.dataclass
class Half:
    kind: str           # nfet or pfet
    rail: str           # net of the rail beside it
    islands: list = dataclasses.field(default_factory=list)
    terminals: list = dataclasses.field(default_factory=list)     # (x, net, port box in device cell, finger)
    tracks: dict = dataclasses.field(default_factory=dict)        # net: track index
    spans: dict = dataclasses.field(default_factory=dict)         # net: (left, right)
    count: int = 0
    index: int = 0      # global order from the top
    y: dict = dataclasses.field(default_factory=dict)             # net: y of its track


@dataclasses.dataclass
class Row:
    units: list
    n: Half
    p: Half
    width: float = 0.0
    height: float = 0.0
    base: float = 0.0   # y of the lower rail
    flipped: bool = False   # p half below, n half above

    @property
    def lower(self):
        return self.p if self.flipped else self.n

    @property
    def upper(self):
        return self.n if self.flipped else self.p


def place_row(kit, layout, units, by_unit, start, rails, flipped=False):
    """Fingers of the units from x = start, n and p halves aligned at each unit's start.

    The gate pads of each half face the middle of the row."""
    r = kit.rules
    row = Row(units, Half("nfet", rails["nfet"]), Half("pfet", rails["pfet"]), flipped=flipped)
    cursor = start
    for unit in units:
        ends = []
        for half in (row.n, row.p):
            side = "top" if half is row.lower else "bottom"
            members = [t for t in by_unit[unit] if t.kind == half.kind]
            x = cursor
            for island in chain(members):
                for k, finger in enumerate(island):
                    t = finger.transistor
                    device = kit.mosfet(layout, t.kind, t.w, t.l, 1, gate=side)
                    if k == 0:
                        x = kit.snap(x - device.diffusion.left)
                    finger.x, finger.device = x, device
                    flipped = finger.left == t.drain
                    nets = (t.drain, t.source) if flipped else (t.source, t.drain)
                    for port, net in (("sd0", nets[0]), ("g0", t.gate), ("sd1", nets[1])):
                        box = device.port(port).box
                        centre = kit.snap(x + box.center().x)
                        if half.terminals and abs(half.terminals[-1][0] - centre) < 1e-6:
                            if half.terminals[-1][1] != net:
                                raise KitError(f"{t.name}: shared diffusion joins {net} and {half.terminals[-1][1]}")
                            continue
                        half.terminals.append((centre, net, box, finger))
                    if k + 1 < len(island):
                        x = kit.snap(x + device.pitch)
                half.islands.append(island)
                x = kit.snap(x + island[-1].device.diffusion.right + r["diff_space"])
            ends.append(x)
        cursor = max(ends)
    row.width = cursor
    return row


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Column:
    net: str
    x: float
    first: int          # topmost half index, -1 for the edge above the rows
    last: int           # bottommost half index
    halves: list        # halves whose track it joins
    row: int = -1       # the row of a rail net's local column


def free(columns, x, first, last):
    for column in columns:
        if abs(column.x - x) < TRACK - 1e-6 and not (last < column.first or first > column.last):
            return False
    return True


def assign_columns(kit, rows, fixed, left, right):
    """Columns for every net that reaches more than one half; fixed holds the columns already placed."""
    halves = [half for row in rows for half in (row.p, row.n)]
    rails = {row.n.rail for row in rows} | {row.p.rail for row in rows}
    where = collections.defaultdict(list)
    for half in halves:
        for net in {net for _, net, _, _ in half.terminals}:
            where[net].append(half)
    columns = list(fixed)
    wanted = []
    for net, found in where.items():
        if net in rails:
            for k, row in enumerate(rows):
                for half, other in ((row.n, row.p), (row.p, row.n)):
                    if half in found and other.rail == net:
                        wanted.append((net, sorted([half, other], key=lambda h: h.index), k))
            continue
        pinned = [column for column in fixed if column.net == net]
        if pinned:
            for column in pinned:
                column.halves = sorted(found, key=lambda h: h.index)
                column.last = max(column.last, max(h.index for h in found))
            continue
        if len(found) > 1:
            wanted.append((net, sorted(found, key=lambda h: h.index), -1))

    grid = [kit.snap(left + k * TRACK) for k in range(int((right - left) / TRACK) + 1)]
    wanted.sort(key=lambda item: (-(item[1][-1].index - item[1][0].index), item[0]))
    for net, found, row in wanted:
        first, last = found[0].index, found[-1].index
        spans = [[x for x, n, _, _ in half.terminals if n == net] for half in found]
        spans = [(min(xs), max(xs)) for xs in spans if xs]
        middle = sorted(x for span in spans for x in span)[len(spans)]
        best = None
        for x in grid:
            if not free(columns, x, first, last):
                continue
            cost = sum(max(0.0, low - x) + max(0.0, x - high) for low, high in spans) + 0.01 * abs(x - middle)
            if best is None or cost < best[0]:
                best = (cost, x)
        if best is None:
            raise KitError(f"no free column for net {net}")
        columns.append(Column(net, best[1], first, last, found, row))
    return columns


def pack_tracks(half, columns):
    """Left-edge packing of the half's nets onto tracks counted from its rail."""
    xs = collections.defaultdict(list)
    for x, net, _, _ in half.terminals:
        if net != half.rail:
            xs[net].append(x)
    for column in columns:
        if half in column.halves and column.net != half.rail:
            xs[column.net].append(column.x)
    spans = sorted((min(v) - REACH, max(v) + REACH, net) for net, v in xs.items())
    ends = []
    for low, high, net in spans:
        for k, end in enumerate(ends):
            if end + 0.14 <= low + 1e-9:
                ends[k] = high
                half.tracks[net] = k
                break
        else:
            ends.append(high)
            half.tracks[net] = len(ends) - 1
        half.spans[net] = (low, high)
    half.count = len(ends)


def row_height(kit, row):
    """Height from the vss rail to the vdd rail that keeps the two halves and the well apart."""
    r = kit.rules
    pad = r["pad_offset"] + r["contact"] / 2 + r["li_end"]

    def depth(half):
        w = max((i[0].transistor.w for i in half.islands), default=0.42)
        return w, max(FIRST_TRACK + (half.count - 1) * TRACK + TRACK_HALF, DEVICE_GAP + w + pad)

    (wn, n_depth), (wp, p_depth) = depth(row.n), depth(row.p)
    height = max(n_depth + 0.40 + p_depth,
                 DEVICE_GAP + wn + r["nwell_space"] + r["nwell_enclosure"] + wp + DEVICE_GAP)
    return kit.snap_up(height)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Canvas:
    def __init__(self, kit, layout, cell):
        self.kit, self.layout, self.cell = kit, layout, cell

    def box(self, layer, x0, y0, x1, y1):
        snap = self.kit.snap
        self.cell.shapes(self.kit.layer(self.layout, layer)).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def via(self, x, y):
        """via1 with its met1 and met2 landings, the long enclosure along y on met2 and along x on met1."""
        self.square("via", x, y, 0.075)
        self.box("met1", x - 0.16, y - TRACK_HALF, x + 0.16, y + TRACK_HALF)
        self.box("met2", x - COLUMN_HALF, y - 0.16, x + COLUMN_HALF, y + 0.16)


def track_y(row, half, index):
    if half is row.lower:
        return row.base + FIRST_TRACK + index * TRACK
    return row.base + row.height - FIRST_TRACK - index * TRACK


def draw_rows(kit, layout, cell, rows, columns, left, right):
    """Devices, straps, tracks, rails, taps, wells and columns of placed rows."""
    r = kit.rules
    canvas = Canvas(kit, layout, cell)
    c = r["contact"]
    rails = {}
    for row in rows:
        for half in (row.n, row.p):
            for net, index in half.tracks.items():
                half.y[net] = track_y(row, half, index)
            half.y[half.rail] = row.base if half is row.lower else row.base + row.height

    for row in rows:
        top = row.base + row.height
        for half in (row.n, row.p):
            w = half.islands[0][0].transistor.w if half.islands else 0.42
            bottom = row.base + DEVICE_GAP if half is row.lower else top - DEVICE_GAP - w

            # devices
            for island in half.islands:
                for finger in island:
                    if finger.transistor.w != w:
                        raise KitError(f"{finger.transistor.name}: width {finger.transistor.w} in a row of {w}")
                    cell.insert(db.DCellInstArray(finger.device.cell.cell_index(),
                                                  db.DTrans(db.DVector(finger.x, bottom))))

            # straps from each terminal to its track, a contact at the crossing
            for x, net, box, finger in half.terminals:
                y = half.y[net]
                low = min(bottom + box.bottom, y - c / 2)
                high = max(bottom + box.top, y + c / 2)
                if high - low < 0.33:
                    if y > bottom + box.center().y:
                        high = low + 0.33
                    else:
                        low = high - 0.33
                canvas.box("li1", x - c / 2, low, x + c / 2, high)
                if net != half.rail:
                    canvas.square("mcon", x, y, c / 2)

            # tracks
            for net, (low, high) in half.spans.items():
                y = half.y[net]
                canvas.box("met1", low, y - TRACK_HALF, high, y + TRACK_HALF)

            # implant over the diffusion
            if half.islands:
                xs = [f.x + f.device.diffusion.left for i in half.islands for f in i]
                xe = [f.x + f.device.diffusion.right for i in half.islands for f in i]
                implant = r["implant"]
                canvas.box("nsdm" if half is row.n else "psdm", min(xs) - implant, bottom - implant,
                           max(xe) + implant, bottom + w + implant)

        # A rail that two rows share is drawn once. Straps to a rail end on its tap's li1, which the
        # rail's own contacts join to met1.
        for y, half in ((row.base, row.lower), (top, row.upper)):
            rails[round(y, 6)] = "ptap" if half is row.n else "ntap"
        wp = row.p.islands[0][0].transistor.w if row.p.islands else 0.42
        well = r["nwell_enclosure"]
        if row.flipped:
            canvas.box("nwell", left, row.base - TAP_HALF - well, right, row.base + DEVICE_GAP + wp + well)
        else:
            canvas.box("nwell", left, top - DEVICE_GAP - wp - well, right, top + TAP_HALF + well)

    for y, kind in sorted(rails.items()):
        canvas.box("met1", left, y - RAIL_HALF, right, y + RAIL_HALF)
        bar = kit.tap(layout, kind, db.DBox(left + 0.2, -TAP_HALF, right - 0.2, TAP_HALF),
                      name=f"{cell.name}_{kind}_{right - left:g}".replace(".", "p"))
        cell.insert(db.DCellInstArray(bar.cell.cell_index(), db.DTrans(db.DVector(0, y))))
        x = left + 0.5
        while x < right - 0.5:
            canvas.square("mcon", x, y, c / 2)
            x = kit.snap(x + 0.72)

    # columns
    for column in columns:
        ys = [h.y[column.net] for h in column.halves if column.net in h.y]
        if column.row >= 0:
            ys = [h.y[column.net] for h in column.halves]
        if getattr(column, "ends", None):
            ys += list(column.ends)
        if not ys:
            continue
        for h in column.halves:
            if column.net in h.y:
                canvas.via(column.x, h.y[column.net])
        for y in getattr(column, "vias", ()):
            canvas.via(column.x, y)
        canvas.box("met2", column.x - COLUMN_HALF, min(ys) - 0.16, column.x + COLUMN_HALF, max(ys) + 0.16)
    return canvas


def layout_rows(kit, layout, cell, transistors, plan, rails, fixed, top, left, right):
    """Place the units of plan (a list of rows, each a list of units) below y = top and route them.

    Returns the rows and columns. fixed holds Columns already placed; their halves are filled in."""
    by_unit = collections.defaultdict(list)
    for t in transistors:
        by_unit[t.unit].append(t)
    planned = [unit for units in plan for unit in units]
    missing = sorted(set(by_unit) - set(planned))
    if missing:
        raise KitError(f"units not placed: {', '.join(missing)}")
    for t in transistors:
        expected = rails["nfet"] if t.kind == "nfet" else rails["pfet"]
        if t.bulk != expected:
            raise KitError(f"{t.name}: body on {t.bulk}, not {expected}")
    rows = [place_row(kit, layout, units, by_unit, left + 0.6, rails, k % 2 == 1) for k, units in enumerate(plan)]
    right = max(right or 0.0, kit.snap_up(max(row.width for row in rows) + 0.6))
    for k, row in enumerate(rows):
        row.upper.index, row.lower.index = 2 * k, 2 * k + 1
    columns = assign_columns(kit, rows, fixed, left + 0.3, right - 0.3)
    for row in rows:
        pack_tracks(row.n, columns)
        pack_tracks(row.p, columns)
        row.height = row_height(kit, row)
    y = top
    for row in rows:
        row.base = kit.snap(y - row.height)
        y = row.base
    return rows, columns, right


def label(kit, layout, cell, layer, x, y, text):
    cell.shapes(kit.layer(layout, layer, "label")).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def net_point(rows, net):
    """A point on the track of net in the first half that holds it."""
    for row in rows:
        for half in (row.p, row.n):
            if net in half.y and net in half.spans:
                low, high = half.spans[net]
                return "met1", (low + high) / 2, half.y[net]
    raise KitError(f"net {net} has no track")
