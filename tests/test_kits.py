# ----------------------------------------------------------------------------
# test_kits.py  Kit loading, size limits, drawers and the bridge
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import gdstk
import klayout.db as db
import pytest

from goplin import kits
from goplin.bridge import copy_gdstk_cell
from goplin.primitives.guard_ring import guard_ring
from goplin.primitives.rows import finger_row


def count(layout, cell, kit, layer):
    return db.Region(cell.begin_shapes_rec(kit.layer(layout, layer))).count()


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------

def test_unknown_kit_names_the_known_ones():
    with pytest.raises(kits.UnknownKit) as error:
        kits.load("nokit")
    assert "nokit" in str(error.value)
    assert "sky130" in str(error.value)
    assert "sg13g2" in str(error.value)


def test_sky130_members(sky130):
    assert sky130.name == "sky130"
    assert sky130.signoff_kit == "sky130"
    assert sky130.vdd == 1.8
    assert sky130.layers["met1"]["drawing"] == (68, 20)
    assert sky130.models["nfet"] == "sky130_fd_pr__nfet_01v8"


# ----------------------------------------------------------------------------
# Size limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("w, l, fingers, words", [
    (0.415, 1.0, 1, ["sky130_fd_pr__nfet_01v8", "width", "0.42"]),
    (1.0, 0.145, 1, ["sky130_fd_pr__nfet_01v8", "length", "0.15"]),
    (1.0, 1.0, 0, ["sky130_fd_pr__nfet_01v8", "finger count", "1"]),
    (1.0, 1.0, -2, ["sky130_fd_pr__nfet_01v8", "finger count"]),
    (1.0, 1.0, 1.5, ["sky130_fd_pr__nfet_01v8", "finger count"]),
])
def test_size_under_minimum_is_refused_and_nothing_is_written(sky130, layout, w, l, fingers, words):
    with pytest.raises(kits.KitError) as error:
        sky130.mosfet(layout, "nfet", w, l, fingers)
    for word in words:
        assert word in str(error.value)
    assert layout.cells() == 0


def test_smallest_size_is_drawn(sky130, layout):
    device = sky130.mosfet(layout, "nfet", 0.42, 0.15, 1)
    assert device.fingers == 1
    assert count(layout, device.cell, sky130, "diff") == 1


def test_unknown_transistor_kind(sky130, layout):
    with pytest.raises(kits.KitError, match="nmos"):
        sky130.mosfet(layout, "nmos", 1.0, 1.0, 1)


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

def test_fingers_regions_and_contacts(sky130, layout):
    device = sky130.mosfet(layout, "nfet", 1.0, 1.0, 3)
    assert len(device.gates) == 3
    assert len(device.regions) == 4
    gates = db.Region(device.cell.begin_shapes_rec(sky130.layer(layout, "poly"))) & \
        db.Region(device.cell.begin_shapes_rec(sky130.layer(layout, "diff")))
    assert gates.count() == 3
    for polygon in gates.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        assert box.width() == pytest.approx(1.0)
        assert box.height() == pytest.approx(1.0)

    # three contacts in each of the four regions, one on each gate
    assert count(layout, device.cell, sky130, "licon") == 4 * 3 + 3
    assert count(layout, device.cell, sky130, "npc") == 3


@pytest.mark.parametrize("gate", ["top", "bottom"])
@pytest.mark.parametrize("l, clear", [(0.15, True), (0.32, True), (0.33, False), (0.5, False)])
def test_gate_pad_wider_than_its_gate_clears_the_diffusion(sky130, layout, gate, l, clear):
    # poly.4: field poly 0.075 um from diffusion; the gate's own column may abut it
    device = sky130.mosfet(layout, "nfet", 0.42, l, 2, gate=gate)
    poly = flat(layout, device.cell, sky130, "poly")
    diffusion = flat(layout, device.cell, sky130, "diff")
    columns = db.Region([db.Box(box.left, -10000, box.right, 10000) for box in
                         (polygon.bbox() for polygon in (poly & diffusion).each())])
    overhang = poly - columns
    assert overhang.is_empty() is not clear
    assert overhang.separation_check(diffusion, round(0.075 / layout.dbu)).is_empty()


def test_pfet_sits_in_its_well(sky130, layout):
    device = sky130.mosfet(layout, "pfet", 1.0, 0.5, 2)
    well = db.Region(device.cell.begin_shapes_rec(sky130.layer(layout, "nwell")))
    diffusion = db.Region(device.cell.begin_shapes_rec(sky130.layer(layout, "diff")))
    assert (diffusion - well).is_empty()
    assert count(layout, device.cell, sky130, "psdm") == 1


def test_ports_lie_on_drawn_metal(sky130, layout):
    device = sky130.mosfet(layout, "nfet", 2.0, 1.0, 2, gate="bottom")
    drawn = db.Region(device.cell.begin_shapes_rec(sky130.layer(layout, "li1")))
    for name, port in device.ports.items():
        assert port.layer == "li1"
        assert (db.Region(port.box.to_itype(layout.dbu)) - drawn).is_empty(), name
    assert device.port("g0").box.top < 0


def test_same_device_is_drawn_once(sky130, layout):
    first = sky130.mosfet(layout, "nfet", 1.0, 1.0, 2)
    second = sky130.mosfet(layout, "nfet", 1.0, 1.0, 2)
    assert first.cell.cell_index() == second.cell.cell_index()
    assert layout.cells() == 1


# ----------------------------------------------------------------------------
# Taps and vias
# ----------------------------------------------------------------------------

def test_tap_bar_is_contacted_along_its_length(sky130, layout):
    tap = sky130.tap(layout, "ptap", db.DBox(0, 0, 5.0, 0.41))
    assert count(layout, tap.cell, sky130, "licon") == 14
    assert count(layout, tap.cell, sky130, "psdm") == 1


def test_tap_bar_too_narrow(sky130, layout):
    with pytest.raises(kits.KitError, match="0.41"):
        sky130.tap(layout, "ntap", db.DBox(0, 0, 5.0, 0.405))


def test_via_stack_from_li_to_met2(sky130, layout):
    cell = sky130.via_stack(layout, "li1", "met2", db.DBox(0, 0, 0.6, 0.6))
    assert count(layout, cell, sky130, "mcon") == 1
    assert count(layout, cell, sky130, "via") == 1
    assert count(layout, cell, sky130, "met1") == 1


def test_via_stack_too_small_writes_nothing(sky130, layout):
    cell = layout.create_cell("top")
    with pytest.raises(kits.KitError, match="too small"):
        sky130.via_stack(layout, "met1", "met2", db.DBox(0, 0, 0.3, 0.3), cell=cell)
    assert cell.bbox().empty()


def test_via_stack_upside_down(sky130, layout):
    with pytest.raises(kits.KitError, match="met2 to met1"):
        sky130.via_stack(layout, "met2", "met1", db.DBox(0, 0, 1, 1))


# ----------------------------------------------------------------------------
# Bridge
# ----------------------------------------------------------------------------

def test_bridge_keeps_layers_datatypes_and_labels(layout):
    source = gdstk.Cell("bridged")
    source.add(gdstk.rectangle((0, 0), (1.5, 0.25), layer=68, datatype=20))
    source.add(gdstk.rectangle((0, 0), (0.17, 0.17), layer=67, datatype=44))
    source.add(gdstk.Label("net", (0.5, 0.1), layer=68, texttype=5))
    cell = copy_gdstk_cell(source, layout)
    metal = db.Region(cell.shapes(layout.layer(68, 20)))
    assert metal.bbox() == db.Box(0, 0, 1500, 250)
    assert db.Region(cell.shapes(layout.layer(67, 44))).count() == 1
    texts = list(cell.shapes(layout.layer(68, 5)).each())
    assert len(texts) == 1 and texts[0].text_string == "net"
    assert texts[0].text_trans.disp == db.Vector(500, 100)


def test_bridge_refuses_a_second_copy(layout):
    source = gdstk.Cell("twice")
    source.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    copy_gdstk_cell(source, layout)
    with pytest.raises(ValueError, match="already"):
        copy_gdstk_cell(source, layout)


# ----------------------------------------------------------------------------
# SG13G2 members and size limits
# ----------------------------------------------------------------------------

def flat(layout, cell, kit, layer):
    return db.Region(cell.begin_shapes_rec(kit.layer(layout, layer)))


def variant(device):
    return next(device.cell.each_inst()).cell


def contacts_per_region(layout, cell, kit):
    """Diffusion contacts in each source and drain region of cell, left to right."""
    diffusion = flat(layout, cell, kit, "Activ") - flat(layout, cell, kit, "GatPoly")
    contacts = flat(layout, cell, kit, "Cont")
    regions = sorted(diffusion.merged().each(), key=lambda polygon: polygon.bbox().left)
    return [contacts.inside(db.Region(polygon)).count() for polygon in regions]


def gate_boxes(layout, cell, kit):
    gates = (flat(layout, cell, kit, "GatPoly") & flat(layout, cell, kit, "Activ")).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in gates.each()]


def test_sg13g2_members(sg13g2):
    assert sg13g2.name == "sg13g2"
    assert sg13g2.signoff_kit == "ihp-sg13g2"
    assert sg13g2.vdd == 1.2
    assert sg13g2.models == {"nfet": "sg13_lv_nmos", "pfet": "sg13_lv_pmos"}
    assert sg13g2.layers["Metal1"]["drawing"] == (8, 0)
    assert sg13g2.layers["Activ"]["drawing"] == (1, 0)


@pytest.mark.parametrize("kind, w, l, fingers, words", [
    ("nfet", 0.245, 0.5,  1, ["sg13_lv_nmos", "0.245", "10 nm step", "no contacts"]),
    ("pfet", 0.245, 0.5,  2, ["sg13_lv_pmos", "0.245", "10 nm step", "no contacts"]),
    ("nfet", 0.295, 0.5,  1, ["sg13_lv_nmos", "0.295", "10 nm step", "no contacts"]),
    ("pfet", 0.295, 0.5,  4, ["sg13_lv_pmos", "0.295", "10 nm step", "no contacts"]),
    ("nfet", 0.145, 0.5,  1, ["sg13_lv_nmos", "width", "0.15"]),
    ("pfet", 1.0,   0.125, 1, ["sg13_lv_pmos", "length 0.125", "minimum length 0.13"]),
    ("nfet", 1.0,   0.5,  0, ["sg13_lv_nmos", "finger count", "1"]),
], ids=["w0p245_n", "w0p245_p", "w0p295_n", "w0p295_p", "w0p145", "l0p125", "fingers0"])
def test_sg13g2_size_is_refused_and_nothing_is_written(sg13g2, layout, kind, w, l, fingers, words):
    with pytest.raises(kits.KitError) as error:
        sg13g2.mosfet(layout, kind, w, l, fingers)
    for word in words:
        assert word in str(error.value)
    assert layout.cells() == 0


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_sg13g2_row_length_limit(sg13g2, layout, kind):
    """A finger row refuses a length just under its strap limit; a lone device takes the kit's least length."""
    limit, step = sg13g2.rules["min_row_l"], sg13g2.rules["grid"]
    with pytest.raises(kits.KitError) as error:
        finger_row(sg13g2, layout, kind, 1.0, limit - step, [("a", False), ("a", True)], {"a": ("s", "g", "d")}, {"g": "top"})
    message = str(error.value)
    assert sg13g2.models[kind] in message
    assert f"length {limit - step:g} um is under {limit:g} um" in message
    assert layout.cells() == 0

    row = finger_row(sg13g2, layout, kind, 1.0, limit, [("a", False), ("a", True)], {"a": ("s", "g", "d")}, {"g": "top"})
    assert row.cell.name == "row"

    least = sg13g2.rules["min_l"]
    device = sg13g2.mosfet(layout, kind, 1.0, least, 2, clear=True)
    assert min(contacts_per_region(layout, variant(device), sg13g2)) >= 1
    assert [box.width() for box in gate_boxes(layout, variant(device), sg13g2)] == [pytest.approx(least)] * 2


# ----------------------------------------------------------------------------
# SG13G2 contacts on every finger
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, w, l, fingers", [
    ("nfet", 0.5,   0.5, 2),
    ("nfet", 0.3,   0.5, 1),
    ("nfet", 0.25,  0.5, 1),
    ("nfet", 0.15,  0.5, 1),
    ("nfet", 0.305, 0.5, 2),
    ("nfet", 1.0,   0.5, 3),
    ("nfet", 0.49,  0.5, 4),
    ("pfet", 0.5,   0.5, 2),
    ("pfet", 0.15,  0.5, 1),
    ("pfet", 0.25,  0.5, 3),
    ("pfet", 1.0,   1.0, 3),
])
def test_sg13g2_every_region_is_contacted(sg13g2, layout, kind, w, l, fingers):
    device = sg13g2.mosfet(layout, kind, w, l, fingers)
    cell = variant(device)

    contacts = contacts_per_region(layout, cell, sg13g2)
    assert len(contacts) == fingers + 1
    assert min(contacts) >= 1, contacts

    gates = gate_boxes(layout, cell, sg13g2)
    assert len(gates) == fingers
    for box in gates:
        assert box.width() == pytest.approx(l)
        assert box.height() == pytest.approx(w)


@pytest.mark.parametrize("gate", ["top", "bottom"])
def test_sg13g2_ports_lie_on_drawn_metal(sg13g2, layout, gate):
    device = sg13g2.mosfet(layout, "nfet", 1.0, 0.5, 2, gate=gate)
    drawn = flat(layout, device.cell, sg13g2, "Metal1")
    assert sorted(device.ports) == ["g0", "g1", "sd0", "sd1", "sd2"]
    for name, port in device.ports.items():
        assert port.layer == "Metal1"
        assert (db.Region(port.box.to_itype(layout.dbu)) - drawn).is_empty(), name
    if gate == "top":
        assert device.port("g0").box.bottom > device.w
    else:
        assert device.port("g0").box.top < 0


@pytest.mark.parametrize("kind, w, l", [
    ("nfet", 0.3, 0.13), ("pfet", 0.3, 0.13), ("nfet", 0.6, 0.15), ("nfet", 1.0, 0.25), ("pfet", 0.5, 0.5),
])
@pytest.mark.parametrize("gate", ["top", "bottom"])
def test_sg13g2_clear_gate_pad_keeps_the_metal_space_from_the_straps(sg13g2, layout, kind, w, l, gate):
    device = sg13g2.mosfet(layout, kind, w, l, 1, gate=gate, clear=True)
    pad = db.Region(device.port("g0").box.to_itype(layout.dbu))
    straps = db.Region()
    for name in ("sd0", "sd1"):
        straps.insert(device.port(name).box.to_itype(layout.dbu))
    space = round(sg13g2.rules["metal_space"]["Metal1"] / layout.dbu)
    assert pad.separation_check(straps, space).is_empty()


@pytest.mark.parametrize("gate", ["top", "bottom"])
def test_sg13g2_short_gate_pad_is_refused_unless_cleared(sg13g2, layout, gate):
    """At 0.13 um the pad's Metal1 at the least poly contact distance is within M1.b of the straps, so the
    device is refused and nothing is written; with clear pads it is drawn, its pad moved out."""
    r = sg13g2.rules
    least = r["gate_contact"] + r["contact"] / 2
    with pytest.raises(kits.KitError) as error:
        sg13g2.mosfet(layout, "nfet", 0.3, 0.13, 1, gate=gate)
    assert "0.131 um" in str(error.value) and "under the Metal1 space of 0.18 um" in str(error.value)
    assert layout.cells() == 0

    device = sg13g2.mosfet(layout, "nfet", 0.3, 0.13, 1, gate=gate, clear=True)
    centre = device.port("g0").box.center().y
    assert (centre - device.w if gate == "top" else -centre) > least + 0.05


@pytest.mark.parametrize("l, refused", [(0.25, True), (0.26, False)])
def test_sg13g2_gate_pad_space_just_either_side_of_its_length(sg13g2, layout, l, refused):
    if refused:
        with pytest.raises(kits.KitError, match="under the Metal1 space"):
            sg13g2.mosfet(layout, "nfet", 0.3, l, 1)
    else:
        assert sg13g2.mosfet(layout, "nfet", 0.3, l, 1).port("g0")


def test_sg13g2_pad_off_the_grid_is_refused(sg13g2, layout):
    with pytest.raises(kits.KitError, match="off the 5 nm grid"):
        sg13g2.mosfet(layout, "nfet", 0.3, 0.255, 1, clear=True)
    assert layout.cells() == 0


def test_sg13g2_same_device_is_drawn_once(sg13g2, layout):
    first = sg13g2.mosfet(layout, "pfet", 1.0, 0.5, 2)
    cells = layout.cells()
    second = sg13g2.mosfet(layout, "pfet", 1.0, 0.5, 2)
    assert second.cell.cell_index() == first.cell.cell_index()
    assert second.ports == first.ports
    assert layout.cells() == cells


@pytest.mark.parametrize("w, fingers", [("0.49u", 2), ("0.98u", 4)])
def test_sg13g2_pcell_leaves_narrow_off_step_fingers_uncontacted(sg13g2, layout, w, fingers):
    cell = layout.create_cell("nmos", "SG13_dev", {"w": w, "l": "0.13u", "ng": fingers})
    assert len(gate_boxes(layout, cell, sg13g2)) == fingers
    assert contacts_per_region(layout, cell, sg13g2) == [0] * (fingers + 1)


def test_sg13g2_pcell_draws_one_micron_in_three_fingers_short(sg13g2, layout):
    cell = layout.create_cell("nmos", "SG13_dev", {"w": "1.0u", "l": "0.13u", "ng": 3})
    widths = [box.height() for box in gate_boxes(layout, cell, sg13g2)]
    assert widths == [pytest.approx(0.33)] * 3
    assert sum(widths) == pytest.approx(0.99)


def test_sg13g2_kit_draws_the_whole_finger_width(sg13g2, layout):
    # The total of 1.005 um divided by three falls just under 0.335 in floating point.
    device = sg13g2.mosfet(layout, "nfet", 0.335, 0.5, 3)
    widths = [box.height() for box in gate_boxes(layout, variant(device), sg13g2)]
    assert widths == [pytest.approx(0.335)] * 3


# ----------------------------------------------------------------------------
# SG13G2 tap bars
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, box", [
    ("ptap", db.DBox(0.0, 0.0, 5.0, 0.36)),
    ("ntap", db.DBox(0.0, 0.0, 0.36, 5.0)),
    ("ptap", db.DBox(0.0, 0.0, 0.5, 3.0)),
    ("ntap", db.DBox(0.0, 0.0, 0.36, 0.36)),
], ids=["ptap_x", "ntap_y", "ptap_wide", "ntap_square"])
def test_sg13g2_tap_bar_is_contacted_along_its_length(sg13g2, layout, kind, box):
    tap = sg13g2.tap(layout, kind, box)
    activ = flat(layout, tap.cell, sg13g2, "Activ")
    contacts = flat(layout, tap.cell, sg13g2, "Cont")
    metal = flat(layout, tap.cell, sg13g2, "Metal1").merged()
    r = sg13g2.rules

    # contacts from end to end with no gap
    horizontal = box.width() >= box.height()
    cuts = [polygon.bbox().to_dtype(layout.dbu) for polygon in contacts.each()]
    starts = sorted(round(cut.left if horizontal else cut.bottom, 3) for cut in cuts)
    start, stop = (box.left, box.right) if horizontal else (box.bottom, box.top)
    assert starts[0] - start <= r["tap_end"] + r["contact_pitch"]
    assert stop - (starts[-1] + r["contact"]) <= r["tap_end"] + r["contact_pitch"]
    assert all(b - a == pytest.approx(r["contact_pitch"]) for a, b in zip(starts, starts[1:]))

    assert activ.bbox().to_dtype(layout.dbu) == box
    assert (contacts - activ.sized(-70)).is_empty()
    assert contacts.space_check(180).is_empty()
    assert metal.count() == 1
    assert (contacts - metal).is_empty()
    assert tap.port("tie").box == metal.bbox().to_dtype(layout.dbu)


def test_sg13g2_ptap_has_psd_and_no_well(sg13g2, layout):
    tap = sg13g2.tap(layout, "ptap", db.DBox(0.0, 0.0, 5.0, 0.36))
    activ = flat(layout, tap.cell, sg13g2, "Activ")
    assert (activ - flat(layout, tap.cell, sg13g2, "pSD")).is_empty()
    assert flat(layout, tap.cell, sg13g2, "NWell").is_empty()


def test_sg13g2_ntap_has_well_around_it_and_no_buried_layer(sg13g2, layout):
    tap = sg13g2.tap(layout, "ntap", db.DBox(0.0, 0.0, 5.0, 0.36))
    activ = flat(layout, tap.cell, sg13g2, "Activ")
    well = flat(layout, tap.cell, sg13g2, "NWell")
    assert (activ.sized(240) - well).is_empty()
    assert flat(layout, tap.cell, sg13g2, "nBuLay").is_empty()
    assert flat(layout, tap.cell, sg13g2, "pSD").is_empty()


def test_sg13g2_regions_sort_gates_and_taps(sg13g2, layout):
    top = layout.create_cell("top")
    for kind, y in (("nfet", 0.0), ("pfet", 4.0)):
        device = sg13g2.mosfet(layout, kind, 1.0, 0.5, 2)
        top.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(db.DVector(0.0, y))))
    for kind, y in (("ptap", -2.0), ("ntap", 8.0)):
        tap = sg13g2.tap(layout, kind, db.DBox(0.0, y, 3.0, y + 0.36))
        top.insert(db.DCellInstArray(tap.cell.cell_index(), db.DTrans()))

    regions = sg13g2.mos_regions(layout, top)
    counts = {name: region.merged().count() for name, region in regions.items()}
    assert counts == {"gates": 4, "nfet": 2, "pfet": 2, "ptap": 1, "ntap": 1}
    assert regions["pfet"].bbox().bottom == 4000
    assert regions["ntap"].bbox().bottom == 8000


def test_sg13g2_ring_corners_keep_the_contact_space(sg13g2, layout):
    ring = guard_ring(sg13g2, layout, "ptap", db.DBox(0.0, 0.0, 2.17, 4.33))
    contacts = flat(layout, ring.cell, sg13g2, "Cont")
    assert contacts.count() > 4
    assert contacts.space_check(180).is_empty()


def test_sg13g2_tap_bar_too_narrow(sg13g2, layout):
    with pytest.raises(kits.KitError, match="ntap.*0.355.*0.36"):
        sg13g2.tap(layout, "ntap", db.DBox(0.0, 0.0, 5.0, 0.355))
    assert layout.cells() == 0


def test_sg13g2_tap_name_held_by_another_bar(sg13g2, layout):
    first = sg13g2.tap(layout, "ptap", db.DBox(0.0, 0.0, 5.0, 0.36), name="bar")
    again = sg13g2.tap(layout, "ptap", db.DBox(0.0, 0.0, 5.0, 0.36), name="bar")
    assert again.cell.cell_index() == first.cell.cell_index()
    with pytest.raises(kits.KitError, match="bar holds another bar"):
        sg13g2.tap(layout, "ptap", db.DBox(0.0, 0.0, 4.0, 0.36), name="bar")
    assert layout.cells() == 1


@pytest.mark.parametrize("first, second", [("ptap", "ntap"), ("ntap", "ptap")])
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_tap_name_held_by_the_other_kind(layout, kit_name, first, second):
    kit = kits.load(kit_name)
    width = kit.rules["tap_width"]
    kit.tap(layout, first, db.DBox(0.0, 0.0, 5.0, width), name="bar")
    with pytest.raises(kits.KitError, match="other kind"):
        kit.tap(layout, second, db.DBox(0.0, 0.0, 5.0, width), name="bar")


def test_sg13g2_pcells_load_beside_a_blocked_temporary_folder(root, tmp_path):
    # The PCell library writes module copies by fixed names into the temporary folder. A folder
    # in the way of one of those names stands in for a second build that holds the same name.
    (tmp_path / "bondpad_code_pre.py").mkdir()
    loaded = subprocess.run([sys.executable, "-c", "from goplin import kits; kits.load('sg13g2')"],
                            cwd=root, env={**os.environ, "TMPDIR": str(tmp_path)},
                            capture_output=True, text=True, timeout=120)
    assert loaded.returncode == 0, loaded.stdout + loaded.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bondpad_code_pre.py"]


# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------

# kit, the smallest side, the rule named when a side is under it, the dielectric layer
MIM = [
    ("sky130", 1.0, "capm.1", "capm"),
    ("sg13g2", 2.4, "TM1.a", "MIM"),
]


@pytest.mark.parametrize("kit_name, side, rule, dielectric", MIM)
@pytest.mark.parametrize("name", ["width", "length"])
def test_mim_side_under_the_minimum_is_refused(layout, kit_name, side, rule, dielectric, name):
    kit = kits.load(kit_name)
    short = round(side - kit.rules["grid"], 6)
    sizes = {"width": (short, side), "length": (side, short)}[name]
    with pytest.raises(kits.KitError) as error:
        kit.capacitor(layout, "mim", *sizes)
    message = str(error.value)
    assert kit.capacitors["mim"] in message
    assert f"{name} {short:g} um" in message
    assert rule in message
    assert layout.cells() == 0


@pytest.mark.parametrize("kit_name, side, rule, dielectric", MIM)
def test_mim_of_the_minimum_side_is_drawn(layout, kit_name, side, rule, dielectric):
    kit = kits.load(kit_name)
    device = kit.capacitor(layout, "mim", side, side)
    assert flat(layout, device.cell, kit, dielectric).bbox().to_dtype(layout.dbu) == db.DBox(0, 0, side, side)


@pytest.mark.parametrize("kit_name, side, rule, dielectric", MIM)
def test_mim_top_plate_is_w_by_l(layout, kit_name, side, rule, dielectric):
    kit = kits.load(kit_name)
    device = kit.capacitor(layout, "mim", 20.0, 17.5)
    drawn = flat(layout, device.cell, kit, dielectric).merged()
    assert drawn.count() == 1
    assert drawn.bbox().to_dtype(layout.dbu) == db.DBox(0, 0, 20.0, 17.5)
    assert drawn.area() * layout.dbu ** 2 == pytest.approx(20.0 * 17.5)
    assert (device.w, device.l) == (20.0, 17.5)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_mim_plates_lie_on_drawn_metal(layout, kit_name):
    kit = kits.load(kit_name)
    device = kit.capacitor(layout, "mim", 10.0, 8.0)
    assert sorted(device.ports) == ["bottom", "top"]
    assert kit.metal_stack().index(device.port("top").layer) > kit.metal_stack().index(device.port("bottom").layer)
    for name, port in device.ports.items():
        drawn = flat(layout, device.cell, kit, port.layer)
        assert (db.Region(port.box.to_itype(layout.dbu)) - drawn).is_empty(), name
    assert device.cell.dbbox() == device.port("bottom").box


def test_sky130_mim_cuts_fill_the_capm(sky130, layout):
    device = sky130.capacitor(layout, "mim", 4.0, 2.0)
    capm = flat(layout, device.cell, sky130, "capm")
    cuts = flat(layout, device.cell, sky130, "via3")
    assert cuts.count() == 9 * 4
    assert (cuts - capm.sized(-140)).is_empty()
    assert (cuts - flat(layout, device.cell, sky130, "met4")).is_empty()


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_mim_off_the_grid_is_refused(layout, kit_name):
    kit = kits.load(kit_name)
    with pytest.raises(kits.KitError, match=r"length 10.0025 um is off the 5 nm grid"):
        kit.capacitor(layout, "mim", 10.0, 10.0025)
    assert layout.cells() == 0


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_unknown_capacitor_kind_names_the_kinds(layout, kit_name):
    kit = kits.load(kit_name)
    with pytest.raises(kits.KitError, match=r"no capacitor kind 'mos'; it has mim"):
        kit.capacitor(layout, "mos", 10.0, 10.0)


def test_sg13g2_mim_over_the_largest_area_is_refused(sg13g2, layout):
    with pytest.raises(kits.KitError, match=r"cap_cmim: area 5700 um2 .*MIM.g"):
        sg13g2.capacitor(layout, "mim", 76.0, 75.0)
    assert sg13g2.capacitor(layout, "mim", 75.0, 75.0).w == 75.0


def test_same_mim_is_drawn_once(sky130, layout):
    first = sky130.capacitor(layout, "mim", 5.0, 5.0)
    second = sky130.capacitor(layout, "mim", 5.0, 5.0)
    assert first.cell.cell_index() == second.cell.cell_index()
    assert first.ports == second.ports
    assert layout.cells() == 1
