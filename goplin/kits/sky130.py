# ----------------------------------------------------------------------------
# kits/sky130.py  SKY130 layers, rules and gdstk device drawers
# ----------------------------------------------------------------------------

import gdstk
import klayout.db as db

from ..bridge import copy_gdstk_cell
from .base import Device, Kit, KitError, Port, adder, cut_array


class Sky130(Kit):
    name = "sky130"
    signoff_kit = "sky130"
    vdd = 1.8

    layers = {
        "nwell":    {"drawing": (64, 20)},
        "diff":     {"drawing": (65, 20)},
        "tap":      {"drawing": (65, 44)},
        "poly":     {"drawing": (66, 20)},
        "licon":    {"drawing": (66, 44)},
        "npc":      {"drawing": (95, 20)},
        "nsdm":     {"drawing": (93, 44)},
        "psdm":     {"drawing": (94, 20)},
        "li1":      {"drawing": (67, 20), "label": (67, 5), "pin": (67, 16)},
        "mcon":     {"drawing": (67, 44)},
        "met1":     {"drawing": (68, 20), "label": (68, 5), "pin": (68, 16)},
        "via":      {"drawing": (68, 44)},
        "met2":     {"drawing": (69, 20), "label": (69, 5), "pin": (69, 16)},
        "via2":     {"drawing": (69, 44)},
        "met3":     {"drawing": (70, 20), "label": (70, 5), "pin": (70, 16)},
        "via3":     {"drawing": (70, 44)},
        "met4":     {"drawing": (71, 20), "label": (71, 5), "pin": (71, 16)},
        "capm":     {"drawing": (89, 44)},
        "boundary": {"drawing": (235, 4)},
    }

    roles = {
        "local":     "li1",
        "local_cut": "mcon",
        "track":     "met1",
        "track_cut": "via",
        "channel":   "met2",
    }

    extent_layers = ("diff", "poly", "li1", "npc")

    models = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
    capacitors = {"mim": "sky130_fd_pr__cap_mim_m3_1"}

    rules = {
        "grid":            0.005,
        "min_w":           0.42,    # smallest width the 1.8 V models are binned for
        "min_l":           0.15,
        "contact":         0.17,
        "diff_contact":    0.06,    # diffusion around a contact
        "gate_contact":    0.06,    # contact to gate
        "sd":              0.29,    # source or drain region between gates
        "endcap":          0.13,
        "poly_space":      0.21,
        "poly_pad":        0.33,    # poly around a gate contact
        "pad_offset":      0.325,   # gate contact centre from the diffusion edge
        "npc_enclosure":   0.10,
        "diff_space":      0.27,
        "implant":         0.125,
        "nwell_enclosure": 0.18,
        "nwell_space":     0.34,    # n-well to n-diffusion outside it
        "tap_width":       0.41,
        "tap_contact":     0.12,    # tap around a contact
        "li_width":        0.17,
        "li_space":        0.17,
        "li_end":          0.08,
        "local_end":       0.08,    # overlap of two local wires that join
        "track_end":       0.145,   # track beyond the outermost strip centre
        "track_width":     0.26,    # met1 that carries via1 and mcon
        "track_pitch":     0.46,
        "mim_side":        1.00,    # capm.1
        "mim_plate":       0.14,    # met3 around the capm, capm.3
        "mim_cut":         0.14,    # capm around a via3, capm.4
        "mim_space":       1.34,    # capm to met3 of another net, Magic's capm.11
        "mim_via2":        0.10,    # capm to via2, capm.8
        # least values for cells drawn tight under the logic rules
        "contact_gate":    0.055,   # licon.11
        "contact_diff":    0.04,    # licon.5a, with diff_contact in one direction
        "overhang":        0.25,    # diffusion beyond a gate, poly.7
        "poly_diff":       0.075,   # field poly to diffusion, poly.4
        "poly_tap":        0.055,   # field poly to tap, poly.5
        "pad_enclosure":   (0.05, 0.08),    # poly around a poly contact, licon.8 and licon.8a
        "pad_diff":        0.19,    # poly contact to diffusion, licon.14
        "pad_pdiff":       0.235,   # poly contact to p-diffusion, licon.9 and psdm.5a
        "mcon_enclosure":  (0.03, 0.06),    # met1 around an mcon, met1.4 and met1.5
        "via_enclosure":   (0.055, 0.085),  # met1 and met2 around a via, via.4a, via.5a, m2.4, m2.5
        "metals":          ["li1", "met1", "met2", "met3", "met4"],
        "metal_width":     {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30},
        "metal_space":     {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30},
        "metal_area":      {"li1": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24},
        # cut: (name, size, spacing, enclosure below, enclosure above), the larger enclosure on every side
        "cuts": {
            ("li1", "met1"):  ("mcon", 0.17, 0.19, 0.00, 0.06),
            ("met1", "met2"): ("via",  0.15, 0.17, 0.085, 0.085),
            ("met2", "met3"): ("via2", 0.20, 0.20, 0.085, 0.065),
            ("met3", "met4"): ("via3", 0.20, 0.20, 0.09, 0.065),
        },
    }

    # ------------------------------------------------------------------------
    # Transistors
    # ------------------------------------------------------------------------

    def sd_width(self, l):
        """Source and drain region width, wide enough for the contact, gate straps and poly pads."""
        r = self.rules
        pad = max(l, r["poly_pad"])
        mcon_space = self.rules["cuts"][("li1", "met1")][2]
        need = max(r["sd"],
                   r["poly_space"] + pad - l,
                   2 * r["li_width"] + r["li_space"] - l,
                   2 * (r["contact"] + mcon_space) - l)
        return self.snap_up(need)

    def mosfet(self, layout, kind, w, l, fingers=1, gate="top"):
        if kind not in self.models:
            raise KitError(f"kit {self.name} has no transistor kind '{kind}'; it has {', '.join(self.models)}")
        if gate not in ("top", "bottom"):
            raise KitError(f"{self.models[kind]}: gate side '{gate}' is neither top nor bottom")
        device = self.models[kind]
        self.check_size(device, w, l, fingers)
        w, l = self.snap(w), self.snap(l)
        r = self.rules
        c = r["contact"]
        sd = self.sd_width(l)
        pitch = l + sd
        length = fingers * l + (fingers + 1) * sd
        name = f"{kind}_w{w:g}_l{l:g}_f{fingers}_{gate[0]}".replace(".", "p")
        if layout.has_cell(name):
            return self._device_record(layout.cell(name), kind, w, l, fingers, gate)

        cell = gdstk.Cell(name)
        add = adder(cell, self)

        # diffusion, implant and well
        add("diff", 0, 0, length, w)
        imp = r["implant"]
        add("nsdm" if kind == "nfet" else "psdm", -imp, -imp, length + imp, w + imp)
        if kind == "pfet":
            e = r["nwell_enclosure"]
            add("nwell", -e, -e, length + e, w + e)

        # gates with a contact pad on one side
        pad = max(l, r["poly_pad"])
        offset = r["pad_offset"]
        # A pad wider than its gate is field poly where it overhangs, so it starts poly.4 clear of the diffusion.
        neck = r["poly_diff"] if pad > l else 0.0
        for j in range(fingers):
            x0 = sd + j * pitch
            xc = x0 + l / 2
            if gate == "top":
                add("poly", x0, -r["endcap"], x0 + l, w + neck)
                ylo, yhi = w + neck, w + offset + c / 2 + 0.08
                cy = w + offset
            else:
                add("poly", x0, -neck, x0 + l, w + r["endcap"])
                ylo, yhi = -offset - c / 2 - 0.08, -neck
                cy = -offset
            add("poly", xc - pad / 2, ylo, xc + pad / 2, yhi)
            add("licon", xc - c / 2, cy - c / 2, xc + c / 2, cy + c / 2)
            n = r["npc_enclosure"]
            add("npc", xc - c / 2 - n, cy - c / 2 - n, xc + c / 2 + n, cy + c / 2 + n)
            add("li1", xc - c / 2, cy - c / 2 - r["li_end"], xc + c / 2, cy + c / 2 + r["li_end"])

        # source and drain contacts
        cuts = self.diffusion_contacts(0.0, w)
        y0, span = cuts[0], cuts[-1] + c - cuts[0]
        if y0 < r["diff_contact"] - 1e-9:
            raise KitError(f"{device}: finger width {w} um leaves no room for a contact")
        for i in range(fingers + 1):
            xc = sd / 2 + i * pitch
            for y in cuts:
                add("licon", xc - c / 2, y, xc + c / 2, y + c)
            add("li1", xc - c / 2, y0 - r["li_end"], xc + c / 2, y0 + span + r["li_end"])

        copy_gdstk_cell(cell, layout, self)
        return self._device_record(layout.cell(name), kind, w, l, fingers, gate)

    def diffusion_contacts(self, bottom, band):
        """Lower edges of the contacts of a column in a band of diffusion, as many as fit, centred."""
        r = self.rules
        c = r["contact"]
        count = max(1, int((band - 2 * r["diff_contact"] - c) // (2 * c) + 1 + 1e-9))
        first = self.snap(bottom + (band - (2 * count - 1) * c) / 2)
        return [round(first + 2 * k * c, 6) for k in range(count)]

    def _device_record(self, cell, kind, w, l, fingers, gate):
        r = self.rules
        c = r["contact"]
        sd = self.sd_width(l)
        pitch = l + sd
        regions = tuple(round(sd / 2 + i * pitch, 6) for i in range(fingers + 1))
        gates = tuple(round(sd + j * pitch + l / 2, 6) for j in range(fingers))
        cuts = self.diffusion_contacts(0.0, w)
        y0, span = cuts[0], cuts[-1] + c - cuts[0]
        ports = {}
        for i, xc in enumerate(regions):
            ports[f"sd{i}"] = Port("li1", db.DBox(xc - c / 2, y0 - r["li_end"], xc + c / 2, y0 + span + r["li_end"]))
        cy = w + r["pad_offset"] if gate == "top" else -r["pad_offset"]
        for j, xc in enumerate(gates):
            ports[f"g{j}"] = Port("li1", db.DBox(xc - c / 2, cy - c / 2 - r["li_end"], xc + c / 2, cy + c / 2 + r["li_end"]))
        length = fingers * l + (fingers + 1) * sd
        return Device(cell, ports, kind, w, l, fingers, regions, gates, pitch, db.DBox(0, 0, length, w))

    # ------------------------------------------------------------------------
    # Capacitors
    # ------------------------------------------------------------------------

    def capacitor(self, layout, kind, w, l):
        """A MIM of w by l um of capm on a met3 bottom plate, its via3 array under a met4 top plate.

        The cell's origin is the lower left corner of the capm.
        """
        r = self.rules
        self.check_capacitor(kind, w, l, f"the minimum capm width {r['mim_side']:g} um (capm.1)")
        w, l = self.snap(w), self.snap(l)
        name = f"{kind}_w{w:g}_l{l:g}".replace(".", "p")
        if not layout.has_cell(name):
            cell = gdstk.Cell(name)
            add = adder(cell, self)
            add("capm", 0, 0, w, l)
            plate = r["mim_plate"]
            add("met3", -plate, -plate, w + plate, l + plate)

            # via3 array and the met4 top plate
            cut, size, space, _, _ = r["cuts"][("met3", "met4")]
            inner = db.DBox(0, 0, w, l).enlarged(-r["mim_cut"], -r["mim_cut"])
            for box in cut_array(inner, size, space, r["grid"]):
                add(cut, box.left, box.bottom, box.right, box.top)
            top = self._mim_top(w, l)
            add("met4", top.left, top.bottom, top.right, top.top)
            copy_gdstk_cell(cell, layout, self)
        cell = layout.cell(name)
        plate = r["mim_plate"]
        ports = {"top":    Port("met4", self._mim_top(w, l)),
                 "bottom": Port("met3", db.DBox(-plate, -plate, w + plate, l + plate))}
        capacitor = Device(cell, ports, kind, w, l)
        capacitor.keepout = {"met3": db.DBox(0, 0, w, l).enlarged(r["mim_space"], r["mim_space"]),
                             "via2": db.DBox(0, 0, w, l).enlarged(r["mim_via2"], r["mim_via2"])}
        return capacitor

    def _mim_top(self, w, l):
        """met4 over the via3 array, at the via3 enclosure inside the outermost cuts' edges."""
        r = self.rules
        inset = r["mim_cut"] - r["cuts"][("met3", "met4")][4]
        return db.DBox(inset, inset, w - inset, l - inset)

    # ------------------------------------------------------------------------
    # Rows
    # ------------------------------------------------------------------------

    def local_cut(self, layout, cell, x, y, along="y"):
        """An mcon on the crossing; li1 needs no enclosure of it and the met1 track holds it."""
        c = self.rules["contact"]
        cell.shapes(self.layer(layout, "mcon")).insert(db.DBox(x - c / 2, y - c / 2, x + c / 2, y + c / 2))

    def row_implants(self, layout, cell, kind, diffusion):
        r = self.rules
        implant = diffusion.enlarged(r["implant"], r["implant"])
        cell.shapes(self.layer(layout, "nsdm" if kind == "nfet" else "psdm")).insert(implant)
        if kind == "pfet":
            e = r["nwell_enclosure"]
            cell.shapes(self.layer(layout, "nwell")).insert(diffusion.enlarged(e, e))

    def mos_regions(self, layout, cell):
        diff, tap, poly, nwell, nsdm, psdm = (self.flat(layout, cell, name)
                                              for name in ("diff", "tap", "poly", "nwell", "nsdm", "psdm"))
        gates = (poly & diff).merged()
        return {
            "gates": gates,
            "nfet":  gates.not_overlapping(nwell).overlapping(nsdm),
            "pfet":  gates.inside(nwell).overlapping(psdm),
            "ptap":  (tap & psdm) - nwell,
            "ntap":  tap & nsdm & nwell,
        }

    # ------------------------------------------------------------------------
    # Taps
    # ------------------------------------------------------------------------

    def tap(self, layout, kind, box, name=None):
        """A tap bar filling box (um), contacted along its length."""
        r = self.rules
        c, e = r["contact"], r["tap_contact"]
        bar, name, drawn = self._tap_bar(layout, kind, box, name, c + 2 * e)
        x0, y0, x1, y1 = bar.left, bar.bottom, bar.right, bar.top
        if drawn is not None:
            return Device(drawn, self._tap_ports(x0, y0, x1, y1), kind)
        cell = gdstk.Cell(name)
        add = adder(cell, self)
        add("tap", x0, y0, x1, y1)
        imp = r["implant"]
        add("psdm" if kind == "ptap" else "nsdm", x0 - imp, y0 - imp, x1 + imp, y1 + imp)
        if kind == "ntap":
            n = r["nwell_enclosure"]
            add("nwell", x0 - n, y0 - n, x1 + n, y1 + n)
        horizontal = (x1 - x0) >= (y1 - y0)
        start, stop = (x0, x1) if horizontal else (y0, y1)
        middle = (y0 + y1) / 2 if horizontal else (x0 + x1) / 2
        count = max(1, int((stop - start - 2 * e - c) // (2 * c) + 1 + 1e-9))
        first = self.snap((start + stop) / 2 - (2 * count - 1) * c / 2)
        for k in range(count):
            a = first + 2 * k * c
            if horizontal:
                add("licon", a, middle - c / 2, a + c, middle + c / 2)
            else:
                add("licon", middle - c / 2, a, middle + c / 2, a + c)
        li = self._tap_ports(x0, y0, x1, y1)["tie"].box
        add("li1", li.left, li.bottom, li.right, li.top)
        copy_gdstk_cell(cell, layout, self)
        return Device(layout.cell(name), self._tap_ports(x0, y0, x1, y1), kind)

    def _tap_ports(self, x0, y0, x1, y1):
        r = self.rules
        c, e = r["contact"], r["tap_contact"]
        if (x1 - x0) >= (y1 - y0):
            m = (y0 + y1) / 2
            box = db.DBox(x0 + e - r["li_end"], m - c / 2, x1 - e + r["li_end"], m + c / 2)
        else:
            m = (x0 + x1) / 2
            box = db.DBox(m - c / 2, y0 + e - r["li_end"], m + c / 2, y1 - e + r["li_end"])
        return {"tie": Port("li1", box)}

