# ----------------------------------------------------------------------------
# kits/sg13g2.py  IHP SG13G2 layers, rules and PCell devices
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import sys
import tempfile

import klayout.db as db

from .base import Device, Kit, KitError, Port

LIBRARY = "SG13_dev"
PCELLS  = {"nfet": "nmos", "pfet": "pmos", "mim": "cmim"}


def load_pcells():
    """Register the kit's PCell library with KLayout, once."""
    if db.Library.library_by_name(LIBRARY) is not None:
        return
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not (root / "sg13g2_pycell_lib").is_dir():
        raise KitError(f"kit sg13g2: no PCell library under {root}")
    for path in (root, root / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    import pya

    # The library warns through KLayout's logger about a package it only uses to name
    # its host process, so the logger is quietened while it loads. It also writes copies
    # of its modules into the temporary folder under fixed names and deletes them again,
    # so two builds at once delete each other's copies; each load gets a folder of its own.
    verbosity = pya.Logger.verbosity
    pya.Logger.set_verbosity(-1)
    shared = tempfile.tempdir
    try:
        with tempfile.TemporaryDirectory(prefix="goplin-pcells-") as private:
            tempfile.tempdir = private
            import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = shared
        pya.Logger.set_verbosity(verbosity)
    if db.Library.library_by_name(LIBRARY) is None:
        raise KitError(f"kit sg13g2: the PCell library {LIBRARY} did not register")


class Sg13g2(Kit):
    name = "sg13g2"
    signoff_kit = "ihp-sg13g2"
    vdd = 1.2

    layers = {
        "Activ":     {"drawing": (1, 0)},
        "GatPoly":   {"drawing": (5, 0)},
        "Cont":      {"drawing": (6, 0)},
        "pSD":       {"drawing": (14, 0)},
        "NWell":     {"drawing": (31, 0)},
        "nBuLay":    {"drawing": (32, 0)},
        "Substrate": {"drawing": (40, 0)},
        "Metal1":    {"drawing": (8, 0),  "pin": (8, 2),  "label": (8, 25)},
        "Via1":      {"drawing": (19, 0)},
        "Metal2":    {"drawing": (10, 0), "pin": (10, 2), "label": (10, 25)},
        "Via2":      {"drawing": (29, 0)},
        "Metal3":    {"drawing": (30, 0), "pin": (30, 2), "label": (30, 25)},
        "Via3":      {"drawing": (49, 0)},
        "Metal4":    {"drawing": (50, 0), "pin": (50, 2), "label": (50, 25)},
        "Via4":      {"drawing": (66, 0)},
        "Metal5":    {"drawing": (67, 0), "pin": (67, 2), "label": (67, 25)},
        "MIM":       {"drawing": (36, 0)},
        "Vmim":      {"drawing": (129, 0)},
        "TopVia1":   {"drawing": (125, 0)},
        "TopMetal1": {"drawing": (126, 0), "pin": (126, 2), "label": (126, 25)},
        "prBoundary": {"drawing": (189, 4)},
    }

    roles = {
        "diff":      "Activ",
        "tap":       "Activ",
        "poly":      "GatPoly",
        "nwell":     "NWell",
        "local":     "Metal1",
        "local_cut": "Via1",
        "track":     "Metal2",
        "track_cut": "Via2",
        "channel":   "Metal3",
        "boundary":  "prBoundary",
    }

    extent_layers = ("Activ", "GatPoly", "Metal1")

    models = {"nfet": "sg13_lv_nmos", "pfet": "sg13_lv_pmos"}
    capacitors = {"mim": "cap_cmim"}

    rules = {
        "grid":            0.005,
        "min_w":           0.15,
        "min_l":           0.13,
        "contact_w":       0.30,    # narrower fingers get contacts only on the 10 nm step
        "contact_step":    0.01,
        "min_row_l":       0.45,    # Via1 on a gate strap to one on the next source or drain strap
        "contact":         0.16,
        "gate_contact":    0.14,    # contact on poly to diffusion
        "poly_contact":    0.07,    # poly around a contact
        "poly_pad":        0.30,
        "poly_space":      0.18,
        "diff_space":      0.21,
        "poly_diff":       0.07,    # field poly to diffusion, Gat.d
        "psd_space":       0.18,    # pSD to n+ diffusion outside the well, pSD.d
        "psd_tie":         0.03,    # pSD to an n-tap in the well, pSD.d1
        "nwell_space":     0.31,    # well to n+ diffusion outside it, NW.d
        "psd_enclosure":   0.18,    # of p+ diffusion in the well
        "psd_gate":        0.30,    # of a PFET gate
        "psd_nfet_gate":   0.30,    # pSD to an NFET gate, pSD.j
        "nwell_enclosure": 0.31,    # of p+ diffusion, and of the ring ties
        "tap_nwell":       0.24,    # well around a lone well tie
        "tap_psd":         0.03,    # pSD around a substrate tie
        "tap_width":       0.36,
        "tap_contact":     0.10,    # tap around a contact, as the ptap1 PCell draws it
        "tap_end":         0.21,    # first contact from the end of a bar
        "contact_pitch":   0.34,
        "tie_width":       0.26,    # Metal1 across a tie bar
        "local_end":       0.05,
        "via_side":        0.01,    # Metal1 beside a Via1 across its wire
        "via_top_side":    0.005,   # Metal2 beside a Via1 across its wire
        "track_end":       0.145,
        "track_width":     0.22,
        "track_pitch":     0.48,    # a Via2 landing beside the next track keeps M2.b
        "mim_side":        2.40,    # two Vmim columns; the PCell's TopMetal1 over one is under TM1.a
        "mim_area":        5625.0,  # MIM.g
        "mim_via4":        0.81,    # MIM to Via4, Magic's MIM.i
        "mim_top_space":   0.60,    # MIM to TopMetal1 of another net, MIM.e
        "metals":          ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"],
        "metal_width":     {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20,
                            "TopMetal1": 1.64},
        "metal_space":     {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
                            "TopMetal1": 1.64},
        "metal_area":      {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144},
        # cut: (name, size, spacing, enclosure below, enclosure above), the larger enclosure on every side;
        # the spacing is the one for arrays above 3 by 3, so any array drawn is legal
        "cuts": {
            ("Metal1", "Metal2"): ("Via1", 0.19, 0.29, 0.05, 0.05),
            ("Metal2", "Metal3"): ("Via2", 0.19, 0.29, 0.05, 0.05),
            ("Metal3", "Metal4"): ("Via3", 0.19, 0.29, 0.05, 0.05),
            ("Metal4", "Metal5"): ("Via4", 0.19, 0.29, 0.05, 0.05),
            ("Metal5", "TopMetal1"): ("TopVia1", 0.42, 0.42, 0.10, 0.42),
        },
    }

    def __init__(self):
        load_pcells()

    # ------------------------------------------------------------------------
    # Sizes
    # ------------------------------------------------------------------------

    def check_size(self, device, w, l, fingers):
        super().check_size(device, w, l, fingers)
        r = self.rules
        steps = w / r["contact_step"]
        if w < r["contact_w"] - 1e-9 and abs(steps - round(steps)) > 1e-6:
            raise KitError(f"{device}: finger width {w:g} um is under {r['contact_w']:g} um and off the "
                           f"{r['contact_step'] * 1000:g} nm step, where the PCell draws no contacts")

    def check_row(self, device, l):
        """Refuse a length under which a finger row's straps cannot be drawn, naming the device and the rule."""
        r = self.rules
        if l < r["min_row_l"] - 1e-9:
            raise KitError(f"{device}: length {l:g} um is under {r['min_row_l']:g} um, which puts the Via1 of "
                           f"a gate strap within the Via1 space of the next source or drain strap in a row")

    # ------------------------------------------------------------------------
    # Transistors
    # ------------------------------------------------------------------------

    def pcell(self, layout, name, **parameters):
        """A variant of one of the kit's PCells, parameters in um."""
        values = {key: (f"{value:g}u" if isinstance(value, float) else value) for key, value in parameters.items()}
        cell = layout.create_cell(name, LIBRARY, values)
        if cell is None:
            raise KitError(f"kit {self.name}: the PCell library {LIBRARY} has no cell {name}")
        return cell

    def mosfet(self, layout, kind, w, l, fingers=1, gate="top", clear=False):
        """The PCell with a contacted pad on each gate, beyond the diffusion on the gate side.

        The pad sits at the least poly contact distance, which on a gate under about 0.26 um puts its
        Metal1 within M1.b of the straps' corners. Such a device is refused unless clear is given, which
        moves each pad out until it keeps the space. A length that centres a pad off the grid is refused.
        """
        if kind not in self.models:
            raise KitError(f"kit {self.name} has no transistor kind '{kind}'; it has {', '.join(self.models)}")
        if gate not in ("top", "bottom"):
            raise KitError(f"{self.models[kind]}: gate side '{gate}' is neither top nor bottom")
        device = self.models[kind]
        self.check_size(device, w, l, fingers)
        w, l = self.snap(w), self.snap(l)
        name = f"{kind}_w{w:g}_l{l:g}_f{fingers}_{gate[0]}{'c' if clear else ''}".replace(".", "p")
        if layout.has_cell(name):
            return self._device_record(layout, layout.cell(name), kind, w, l, fingers)

        # The PCell takes the total width and divides it by the gate count. It is measured in a layout of
        # its own first, so that a refused device leaves nothing behind.
        parameters = {"w": round(w * fingers, 6), "l": l, "ng": fingers}
        scratch = db.Layout()
        scratch.dbu = layout.dbu
        variant = self.pcell(scratch, PCELLS[kind], **parameters)

        # contact pad on each gate, beyond the diffusion on the chosen side
        r = self.rules
        half = r["contact"] / 2
        pad = max(l, r["poly_pad"])

        # A finger under the contacted width widens its diffusion at the contacts, so the pads
        # keep their distance from the whole diffusion, not from the channel.
        activ = db.Region(variant.begin_shapes_rec(self.layer(scratch, "Activ"))).bbox().to_dtype(layout.dbu)
        straps = [polygon.bbox().to_dtype(layout.dbu)
                  for polygon in db.Region(variant.begin_shapes_rec(self.layer(scratch, "Metal1"))).merged().each()]
        places = []
        for xc in self._gates(scratch, variant):
            if self.snap(xc - pad / 2) != round(xc - pad / 2, 6) or self.snap(xc - l / 2) != round(xc - l / 2, 6):
                raise KitError(f"{device}: length {l:g} um centres the gate pad off the "
                               f"{r['grid'] * 1000:g} nm grid")
            reach = r["gate_contact"] + half
            if clear and straps:
                reach = max(reach, self._pad_clearance(straps, xc, activ) + r["local_end"] + half)
            cy = activ.top + reach if gate == "top" else activ.bottom - reach
            metal = self._gate_metal(xc, cy)
            nearest = min((_distance(metal, strap) for strap in straps), default=math.inf)
            space = r["metal_space"]["Metal1"]
            if nearest < space - 1e-9:
                raise KitError(f"{device}: length {l:g} um puts the gate pad's Metal1 {nearest:.3f} um from a "
                               f"source or drain strap, under the Metal1 space of {space:g} um (M1.b); "
                               f"ask for clear pads")
            places.append((xc, cy))

        variant = self.pcell(layout, PCELLS[kind], **parameters)
        cell = layout.create_cell(name)
        cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans()))
        poly = self.layer(layout, "GatPoly")
        reach = r["poly_contact"] + half
        for xc, cy in places:
            cell.shapes(poly).insert(db.DBox(xc - pad / 2, cy - reach, xc + pad / 2, cy + reach))
            if gate == "top":
                cell.shapes(poly).insert(db.DBox(xc - l / 2, activ.top, xc + l / 2, cy))
            else:
                cell.shapes(poly).insert(db.DBox(xc - l / 2, cy, xc + l / 2, activ.bottom))
            cell.shapes(self.layer(layout, "Cont")).insert(db.DBox(xc - half, cy - half, xc + half, cy + half))
            cell.shapes(self.layer(layout, "Metal1")).insert(self._gate_metal(xc, cy))
        return self._device_record(layout, cell, kind, w, l, fingers)

    def corner_clearance(self, across):
        """Distance in y that keeps the Metal1 space between two corners that are across apart in x."""
        space = self.rules["metal_space"]["Metal1"]
        if across >= space - 1e-9:
            return 0.0
        return self.snap_up((space ** 2 - across ** 2) ** 0.5)

    def _pad_clearance(self, straps, xc, activ):
        """Least distance in y from the diffusion to a gate pad's Metal1 that keeps M1.b from the straps' corners."""
        half = self.rules["contact"] / 2
        least = 0.0
        for strap in straps:
            across = max(strap.left - (xc + half), (xc - half) - strap.right, 0.0)
            beyond = max(strap.top - activ.top, activ.bottom - strap.bottom, 0.0)
            clearance = self.corner_clearance(across)
            if clearance > 0:
                least = max(least, beyond + clearance)
        return self.snap_up(least)

    def _gate_metal(self, xc, cy):
        half = self.rules["contact"] / 2
        end = self.rules["local_end"]
        return db.DBox(xc - half, cy - half - end, xc + half, cy + half + end)

    def _gates(self, layout, cell):
        gates = db.Region(cell.begin_shapes_rec(self.layer(layout, "GatPoly"))) & \
            db.Region(cell.begin_shapes_rec(self.layer(layout, "Activ")))
        return sorted(round(polygon.bbox().center().x * layout.dbu, 6) for polygon in gates.merged().each())

    def _device_record(self, layout, cell, kind, w, l, fingers):
        dbu = layout.dbu
        variant = next(cell.each_inst()).cell
        gates = tuple(self._gates(layout, variant))
        if len(gates) != fingers:
            raise KitError(f"{self.models[kind]}: the PCell drew {len(gates)} gates for {fingers} fingers")

        # source and drain straps: the Metal1 that lies on diffusion contacts
        contacts = db.Region(variant.begin_shapes_rec(self.layer(layout, "Cont")))
        metal = db.Region(variant.begin_shapes_rec(self.layer(layout, "Metal1"))).merged()
        straps = sorted((polygon.bbox() for polygon in metal.interacting(contacts).each()), key=lambda box: box.left)
        if len(straps) != fingers + 1:
            raise KitError(f"{self.models[kind]}: finger width {w:g} um gave {len(straps)} contacted "
                           f"source and drain regions, not {fingers + 1}")
        ports = {f"sd{i}": Port("Metal1", box.to_dtype(dbu)) for i, box in enumerate(straps)}
        pads = sorted(polygon.bbox().center() for polygon in db.Region(cell.shapes(self.layer(layout, "Cont"))).each())
        gate_y = [round(centre.y * dbu, 6) for centre in pads]
        if len(gate_y) != fingers:
            raise KitError(f"{cell.name}: {len(gate_y)} gate contacts for {fingers} fingers")
        for j, xc in enumerate(gates):
            ports[f"g{j}"] = Port("Metal1", self._gate_metal(xc, gate_y[j]))
        regions = tuple(round(port.box.center().x, 6) for key, port in ports.items() if key.startswith("sd"))
        diffusion = db.Region(variant.begin_shapes_rec(self.layer(layout, "Activ"))).bbox().to_dtype(dbu)
        pitch = round(regions[1] - regions[0], 6)
        return Device(cell, ports, kind, w, l, fingers, regions, gates, pitch, diffusion)

    # ------------------------------------------------------------------------
    # Capacitors
    # ------------------------------------------------------------------------

    def capacitor(self, layout, kind, w, l):
        """The cmim PCell of w by l um of MIM, its origin at the lower left corner of the MIM."""
        r = self.rules
        device = self.check_capacitor(kind, w, l, f"{r['mim_side']:g} um, where the PCell draws one column of "
                                                  f"Vmim under TopMetal1 narrower than TM1.a")
        if w * l > r["mim_area"] + 1e-6:
            raise KitError(f"{device}: area {w * l:g} um2 is over the largest MIM of {r['mim_area']:g} um2 (MIM.g)")
        w, l = self.snap(w), self.snap(l)
        name = f"{kind}_w{w:g}_l{l:g}".replace(".", "p")
        if layout.has_cell(name):
            cell = layout.cell(name)
        else:
            variant = self.pcell(layout, PCELLS[kind], w=w, l=l)
            cell = layout.create_cell(name)
            cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans()))

        def drawn(layer):
            return self.flat(layout, cell, layer).bbox().to_dtype(layout.dbu)
        dielectric = drawn("MIM")
        if dielectric != db.DBox(0, 0, w, l):
            raise KitError(f"{device}: the PCell drew {dielectric} of MIM for {w:g} by {l:g} um")
        ports = {"top": Port("TopMetal1", drawn("TopMetal1")), "bottom": Port("Metal5", drawn("Metal5"))}
        capacitor = Device(cell, ports, kind, w, l)
        capacitor.keepout = {"Via4":      dielectric.enlarged(r["mim_via4"], r["mim_via4"]),
                             "TopMetal1": dielectric.enlarged(r["mim_top_space"], r["mim_top_space"])}
        return capacitor

    # ------------------------------------------------------------------------
    # Rows
    # ------------------------------------------------------------------------

    def local_cut(self, layout, cell, x, y, along="y"):
        """A Via1 with a Metal1 landing that ends 0.05 um past the cut along its wire, and a Metal2 landing along x."""
        r = self.rules
        _, size, _, _, end = r["cuts"][("Metal1", "Metal2")]
        side = size / 2 + r["via_side"]
        long = size / 2 + end
        half = size / 2
        cell.shapes(self.layer(layout, "Via1")).insert(db.DBox(x - half, y - half, x + half, y + half))
        if along == "y":
            landing = db.DBox(x - side, y - long, x + side, y + long)
        else:
            landing = db.DBox(x - long, y - side, x + long, y + side)
        cell.shapes(self.layer(layout, "Metal1")).insert(landing)
        upper = half + r["via_top_side"]
        cell.shapes(self.layer(layout, "Metal2")).insert(db.DBox(x - long, y - upper, x + long, y + upper))

    def row_implants(self, layout, cell, kind, diffusion):
        if kind != "pfet":
            return
        r = self.rules
        cell.shapes(self.layer(layout, "pSD")).insert(diffusion.enlarged(r["psd_enclosure"], r["psd_gate"]))
        e = r["nwell_enclosure"]
        cell.shapes(self.layer(layout, "NWell")).insert(diffusion.enlarged(e, e))

    def mos_regions(self, layout, cell):
        activ, poly, nwell, psd = (self.flat(layout, cell, name) for name in ("Activ", "GatPoly", "NWell", "pSD"))
        gates = (poly & activ).merged()
        return {
            "gates": gates,
            "nfet":  gates.not_overlapping(nwell).not_overlapping(psd),
            "pfet":  gates.inside(nwell).overlapping(psd),
            "ptap":  (activ & psd) - nwell,
            "ntap":  (activ & nwell) - psd,
        }

    # ------------------------------------------------------------------------
    # Taps
    # ------------------------------------------------------------------------

    def tap(self, layout, kind, box, name=None):
        """A tap bar filling box (um), drawn as the ptap1 PCell draws its tie.

        The PCells are not used here: ptap1 leaves an uneven margin at the ends of a bar, which
        puts its last contact within Cnt.b of the contacts of the crossing bar in a ring corner,
        and ntap1 draws nBuLay over every tie, which breaks NBL.a on a bar under 1 um.
        """
        r = self.rules
        bar, name, drawn = self._tap_bar(layout, kind, box, name, r["contact"] + 2 * r["tap_contact"])
        x0, y0, x1, y1 = bar.left, bar.bottom, bar.right, bar.top
        if drawn is not None:
            return Device(drawn, {"tie": Port("Metal1", self._tie(layout, drawn))}, kind)

        cell = layout.create_cell(name)
        self._tie_bar(layout, cell, x0, y0, x1, y1)
        if kind == "ptap":
            e = r["tap_psd"]
            cell.shapes(self.layer(layout, "pSD")).insert(bar.enlarged(e, e))
            cell.shapes(self.layer(layout, "Substrate")).insert(bar)
        else:
            n = r["tap_nwell"]
            cell.shapes(self.layer(layout, "NWell")).insert(bar.enlarged(n, n))
        return Device(cell, {"tie": Port("Metal1", self._tie(layout, cell))}, kind)

    def _tie(self, layout, cell):
        metal = db.Region(cell.begin_shapes_rec(self.layer(layout, "Metal1"))).merged()
        if metal.count() != 1:
            raise KitError(f"{cell.name}: the tie has {metal.count()} pieces of Metal1, not one")
        return metal.bbox().to_dtype(layout.dbu)

    def _tie_bar(self, layout, cell, x0, y0, x1, y1):
        """Diffusion, a centred row of contacts along it and the Metal1 over them."""
        r = self.rules
        c, half = r["contact"], r["contact"] / 2
        horizontal = (x1 - x0) >= (y1 - y0)
        start, stop = (x0, x1) if horizontal else (y0, y1)
        middle = (y0 + y1) / 2 if horizontal else (x0 + x1) / 2
        count = max(1, int((stop - start - 2 * r["tap_end"] + r["contact_pitch"] - c) // r["contact_pitch"] + 1e-9))
        used = (count - 1) * r["contact_pitch"] + c
        first = self.snap((start + stop - used) / 2)
        for k in range(count):
            a = first + k * r["contact_pitch"]
            if horizontal:
                cut = db.DBox(a, middle - half, a + c, middle + half)
            else:
                cut = db.DBox(middle - half, a, middle + half, a + c)
            cell.shapes(self.layer(layout, "Cont")).insert(cut)
        across = r["tie_width"] / 2
        end = r["local_end"]
        if horizontal:
            metal = db.DBox(first - end, middle - across, first + used + end, middle + across)
        else:
            metal = db.DBox(middle - across, first - end, middle + across, first + used + end)
        cell.shapes(self.layer(layout, "Metal1")).insert(metal)
        cell.shapes(self.layer(layout, "Activ")).insert(db.DBox(x0, y0, x1, y1))


def _distance(first, second):
    """Euclidean distance between two boxes, 0 where they touch or overlap."""
    dx = max(0.0, second.left - first.right, first.left - second.right)
    dy = max(0.0, second.bottom - first.top, first.bottom - second.top)
    return math.hypot(dx, dy)
