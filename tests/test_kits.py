# ----------------------------------------------------------------------------
# test_kits.py  Kit loading, size limits, drawers and the bridge
# ----------------------------------------------------------------------------

import gdstk
import klayout.db as db
import pytest

from goplin import kits
from goplin.bridge import copy_gdstk_cell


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
