# ----------------------------------------------------------------------------
# test_primitives.py  Pair, mirror, ring and array geometry
# ----------------------------------------------------------------------------

import collections

import klayout.db as db
import pytest

from goplin.cells import primitive_cells
from goplin.kits import Device, KitError, Port
from goplin.primitives import rows
from goplin.primitives.current_mirror import current_mirror, pattern as mirror_pattern
from goplin.primitives.diff_pair import diff_pair, pattern as pair_pattern
from goplin.primitives.guard_ring import enclose, guard_ring
from goplin.primitives.tiled_array import tiled_array

PAIR_NETS = {"a": ("tail", "inp", "outa"), "b": ("tail", "inn", "outb")}


def region(layout, cell, kit, layer):
    return db.Region(cell.begin_shapes_rec(kit.layer(layout, layer))).merged()


def centroids(row):
    """Mean gate x of each device, dummies left out."""
    places = collections.defaultdict(list)
    for x, (_, device) in zip(row.gates, row.gate_nets):
        if device != rows.DUMMY:
            places[device].append(x)
    return {device: sum(xs) / len(xs) for device, xs in places.items()}


# ----------------------------------------------------------------------------
# Diff pair
# ----------------------------------------------------------------------------

def test_pair_pattern():
    assert pair_pattern(2) == ["a", "b", "b", "a"]
    assert pair_pattern(4) == ["a", "b", "b", "a"] * 2
    for odd in (0, 1, 3):
        with pytest.raises(KitError, match="even"):
            pair_pattern(odd)


@pytest.mark.parametrize("fingers", [2, 4])
def test_pair_is_centroid_symmetric(sky130, layout, fingers):
    row = diff_pair(sky130, layout, "nfet", 1.0, 1.0, fingers, PAIR_NETS)
    found = centroids(row)
    assert found["a"] == pytest.approx(found["b"], abs=1e-6)
    middle = (row.diffusion.left + row.diffusion.right) / 2
    assert found["a"] == pytest.approx(middle, abs=1e-6)


def test_pair_has_dummies_and_one_shared_diffusion(sky130, layout):
    row = diff_pair(sky130, layout, "nfet", 1.0, 1.0, 2, PAIR_NETS)
    devices = [device for _, device in row.gate_nets]
    assert devices[0] == devices[-1] == rows.DUMMY
    assert devices.count(rows.DUMMY) == 2
    assert region(layout, row.cell, sky130, "diff").count() == 1
    # every source region between the pair's fingers is the tail
    assert row.region_nets == ("outa", "outa", "tail", "outb", "tail", "outa", "outa")


def test_pair_refuses_unshared_sources(sky130, layout):
    with pytest.raises(KitError, match="not shared"):
        diff_pair(sky130, layout, "nfet", 1.0, 1.0, 2, {"a": ("s1", "g1", "d1"), "b": ("s2", "g2", "d2")})


def test_dummies_are_tied_whole_to_one_net():
    fingers = rows.plan(rows.alternating(["a", "b", "b", "a"]), PAIR_NETS, {"a": 1.0, "b": 1.0})
    for dummy in (fingers[0], fingers[-1]):
        assert dummy.device == rows.DUMMY
        assert dummy.gate == dummy.left == dummy.right == "outa"


# ----------------------------------------------------------------------------
# Current mirror
# ----------------------------------------------------------------------------

def test_mirror_pattern():
    assert mirror_pattern(3, 2) == ["ref", "out0", "out1", "out2", "out2", "out1", "out0", "ref"]
    with pytest.raises(KitError, match="outputs"):
        mirror_pattern(0, 2)


@pytest.mark.parametrize("outputs", [1, 3])
def test_mirror_is_centroid_symmetric(sky130, layout, outputs):
    drains = [f"d{k}" for k in range(outputs)]
    row = current_mirror(sky130, layout, "nfet", 1.0, 1.0, 2, "vss", "bias", drains)
    found = centroids(row)
    assert len(found) == outputs + 1
    values = list(found.values())
    assert max(values) - min(values) < 1e-6


def test_folded_mirror_keeps_the_centroid_in_both_directions(sky130, layout):
    mirror = current_mirror(sky130, layout, "nfet", 1.0, 2.0, 2, "vss", "bias", ["d0", "d1", "d2"], rows=2)
    upper, lower = mirror.rows
    assert centroids(upper).keys() == centroids(lower).keys()
    means = {device: (centroids(upper)[device] + centroids(lower)[device]) / 2 for device in centroids(upper)}
    assert max(means.values()) - min(means.values()) < 1e-6
    assert "bias@row1" in mirror.ports


def test_mirror_ratio_by_width(sky130, layout):
    row = current_mirror(sky130, layout, "nfet", {"ref": 1.0, "out0": 4.0}, 1.0, 2, "vss", "bias", ["d0"])
    gates = (region(layout, row.cell, sky130, "poly") & region(layout, row.cell, sky130, "diff"))
    heights = sorted(round(polygon.bbox().height() * layout.dbu, 3) for polygon in gates.each())
    assert heights.count(4.0) == 2
    assert heights.count(1.0) == 4  # the reference and the two dummies beside it


def test_mirror_refuses_a_shared_output(sky130, layout):
    with pytest.raises(KitError, match="distinct"):
        current_mirror(sky130, layout, "nfet", 1.0, 1.0, 2, "vss", "bias", ["d0", "d0"])


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, implant", [("ptap", "psdm"), ("ntap", "nsdm")])
def test_ring_is_closed_and_contacted_all_round(sky130, layout, kind, implant):
    box = db.DBox(0, 0, 6.0, 3.0)
    ring = guard_ring(sky130, layout, kind, box)
    tap = region(layout, ring.cell, sky130, "tap")
    assert tap.count() == 1
    polygon = next(tap.each())
    assert polygon.holes() == 1
    hole = db.Polygon(list(polygon.each_point_hole(0)))
    assert hole.bbox() == box.to_itype(layout.dbu)
    li = region(layout, ring.cell, sky130, "li1")
    assert li.count() == 1 and next(li.each()).holes() == 1
    contacts = region(layout, ring.cell, sky130, "licon")
    for side in ("bottom", "top", "left", "right"):
        assert not contacts.interacting(db.Region(ring.port(side).box.to_itype(layout.dbu))).is_empty(), side
    assert (tap - region(layout, ring.cell, sky130, implant)).is_empty()


def test_enclosed_row_carries_its_tracks_out_over_the_ring(sky130, layout):
    row = diff_pair(sky130, layout, "nfet", 1.0, 1.0, 2, PAIR_NETS)
    group = enclose(sky130, layout, row, "ptap", "vss", "group")
    outer = group.ring.diffusion
    metal = region(layout, group.cell, sky130, "met1")
    for net in ("tail", "inp", "inn", "outa", "outb", "vss@ring"):
        port = group.port(net)
        assert sky130.resolve(port.layer) == "met1"
        assert port.box.left == pytest.approx(outer.left) and port.box.right == pytest.approx(outer.right)
        assert (db.Region(port.box.to_itype(layout.dbu)) - metal).is_empty(), net


def test_each_track_reaches_its_own_regions_only(sky130, layout):
    """Every contact to first metal lies on the li1 of the net whose track covers it."""
    row = diff_pair(sky130, layout, "nfet", 1.0, 1.0, 2, PAIR_NETS)
    contacts = region(layout, row.cell, sky130, "mcon")
    by_net = {net: contacts.interacting(db.Region(port.box.to_itype(layout.dbu))) for net, port in row.ports.items()}
    assert sum(found.count() for found in by_net.values()) == contacts.count()
    # seven regions and six gates, each contacted once
    assert contacts.count() == 13
    assert by_net["tail"].count() == 2
    assert by_net["inp"].count() == 2
    assert by_net["outa"].count() == 4 + 2  # four drain regions and both dummy gates


def test_two_rings_of_one_size_keep_their_places(sky130, layout):
    first = guard_ring(sky130, layout, "ptap", db.DBox(0, 0, 5, 5))
    second = guard_ring(sky130, layout, "ptap", db.DBox(20, 0, 25, 5))
    assert first.cell.cell_index() != second.cell.cell_index()
    assert region(layout, second.cell, sky130, "tap").bbox().left > 19000
    with pytest.raises(KitError, match="already"):
        guard_ring(sky130, layout, "ptap", db.DBox(40, 0, 45, 5), name=second.cell.name)


def test_tap_name_taken_by_another_bar(sky130, layout):
    sky130.tap(layout, "ptap", db.DBox(0, 0, 5, 0.41), name="bar")
    assert sky130.tap(layout, "ptap", db.DBox(0, 0, 5, 0.41), name="bar").cell.name == "bar"
    with pytest.raises(KitError, match="another bar"):
        sky130.tap(layout, "ptap", db.DBox(0, 1, 5, 1.41), name="bar")


# ----------------------------------------------------------------------------
# Tiled array
# ----------------------------------------------------------------------------

TILE = db.DBox(0, 0, 2.0, 3.0)


def tile(kit, layout, frame=True):
    """A tile of 2 by 3 um with a vss rail on its bottom edge, a word line and a bit line."""
    cell = layout.create_cell("tile")
    if frame:
        cell.shapes(kit.layer(layout, "boundary")).insert(TILE)
    ports = {"vss": Port("met1", db.DBox(0, -0.115, 2.0, 0.115)),
             "wl":  Port("met1", db.DBox(0, 1.0, 2.0, 1.2)),
             "bl":  Port("met2", db.DBox(0.5, 0, 0.8, 3.0))}
    for port in ports.values():
        cell.shapes(kit.layer(layout, port.layer)).insert(port.box)
    return Device(cell, ports)


def placed(array, row, column):
    return array.places[(row, column)] * TILE


def test_pitch_comes_from_the_boundary(sky130, layout):
    array = tiled_array(sky130, layout, tile(sky130, layout), 2, 3)
    assert array.pitch == (2.0, 3.0)
    assert placed(array, 0, 0) == TILE
    assert placed(array, 1, 2) == db.DBox(4.0, 3.0, 6.0, 6.0)


def test_given_pitch_takes_the_place_of_the_boundary(sky130, layout):
    array = tiled_array(sky130, layout, tile(sky130, layout, frame=False), 2, 2, pitch=(2.5, 3.0), mirror_rows=False)
    assert array.pitch == (2.5, 3.0)
    assert array.places[(1, 1)].disp == db.DVector(2.5, 3.0)


def test_odd_rows_are_mirrored_onto_the_shared_edge(sky130, layout):
    array = tiled_array(sky130, layout, tile(sky130, layout), 4, 2)
    for (row, column), trans in array.places.items():
        assert trans.is_mirror() == (row % 2 == 1), (row, column)
        assert placed(array, row, column) == db.DBox(2.0 * column, 3.0 * row, 2.0 * column + 2.0, 3.0 * row + 3.0)

    # the rail of row 1 lands on its top edge, where row 2's rail lies
    rail = array.tile.port("vss")
    assert rail.moved(array.places[(1, 0)]).box == rail.moved(array.places[(2, 0)]).box


def test_rows_are_not_mirrored_on_request(sky130, layout):
    array = tiled_array(sky130, layout, tile(sky130, layout), 3, 1, mirror_rows=False)
    assert not any(trans.is_mirror() for trans in array.places.values())


def test_instance_count(sky130, layout):
    array = tiled_array(sky130, layout, tile(sky130, layout), 3, 5)
    assert array.cell.child_instances() == 15
    assert len(array.places) == 15


@pytest.mark.parametrize("rows, columns", [(0, 2), (2, 0), (-1, 2), (1.5, 2), (True, 2)])
def test_empty_or_garbled_count_is_refused(sky130, layout, rows, columns):
    with pytest.raises(KitError, match="rows"):
        tiled_array(sky130, layout, tile(sky130, layout), rows, columns)


def test_cell_without_boundary_or_pitch_is_refused(sky130, layout):
    with pytest.raises(KitError, match="no boundary"):
        tiled_array(sky130, layout, tile(sky130, layout, frame=False), 2, 2)


def test_kit_without_a_boundary_layer_needs_a_pitch(sg13g2, layout):
    cell = layout.create_cell("bare")
    with pytest.raises(KitError, match="no boundary"):
        tiled_array(sg13g2, layout, cell, 1, 1)
    assert tiled_array(sg13g2, layout, cell, 1, 2, pitch=(1.0, 1.0)).pitch == (1.0, 1.0)


@pytest.mark.parametrize("pitch", [(0, 3.0), (2.0, -1.0), (1.0, 2.0, 3.0)])
def test_bad_pitch_is_refused(sky130, layout, pitch):
    with pytest.raises(KitError, match="pitch"):
        tiled_array(sky130, layout, tile(sky130, layout), 1, 1, pitch=pitch)


def test_row_and_column_ports_span_the_array(sky130, layout):
    array = tiled_array(sky130, layout, tile(sky130, layout), 3, 4, row_ports=("wl",), column_ports=("bl",))
    assert sorted(array.ports) == ["bl0", "bl1", "bl2", "bl3", "wl0", "wl1", "wl2"]
    assert array.port("wl0").box == db.DBox(0, 1.0, 8.0, 1.2)
    assert array.port("wl1").box == db.DBox(0, 4.8, 8.0, 5.0)  # row 1 is mirrored
    assert array.port("bl3").box == db.DBox(6.5, 0, 6.8, 9.0)
    assert sky130.resolve(array.port("bl3").layer) == "met2"


def test_unknown_port_is_refused(sky130, layout):
    with pytest.raises(KeyError, match="vdd"):
        tiled_array(sky130, layout, tile(sky130, layout), 2, 2, row_ports=("vdd",))


def test_strap_joins_each_shared_rail_once(sky130, layout):
    array = tiled_array(sky130, layout, tile(sky130, layout), 4, 2, straps={"vss": "left"})
    strap = array.port("vss")
    assert sky130.resolve(strap.layer) == "met2"
    assert strap.box.right < 0

    # rails at y = 0, 6 and 12 um: rows 1 and 2 share one, row 3 is mirrored to the top
    vias = db.Region(array.cell.shapes(sky130.layer(layout, "via")))
    assert vias.count() == 3
    assert sorted(round(box.center().y * layout.dbu, 3) for box in (p.bbox() for p in vias.each())) == [0, 6.0, 12.0]
    metal = region(layout, array.cell, sky130, "met2")
    assert (db.Region(strap.box.to_itype(layout.dbu)) - metal).is_empty()


def test_strap_on_a_side_that_is_not_left_or_right_is_refused(sky130, layout):
    with pytest.raises(KitError, match="neither left nor right"):
        tiled_array(sky130, layout, tile(sky130, layout), 2, 2, straps={"vss": "top"})


def test_tiled_array_cell_is_drawn_from_its_schematic(sky130, root):
    layout, cell = primitive_cells.tiled_array_cell(sky130, root / "schematics/sky130/tiled_array.spice")
    assert cell.child_instances() == primitive_cells.TILE_ROWS * primitive_cells.TILE_COLUMNS
    drawn = {metal: region(layout, cell, sky130, metal) for metal in sky130.metal_stack()}
    labels = set()
    for metal in sky130.metal_stack():
        for shape in cell.shapes(sky130.layer(layout, metal, "label")).each():
            point = shape.text_trans.disp
            assert drawn[metal].interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() > 0, \
                shape.text_string
            labels.add(shape.text_string)
    assert sorted(labels) == sorted(primitive_cells.TILE_PORTS)


def test_tiled_array_cell_refuses_a_device_off_its_row(sky130, root, tmp_path):
    text = (root / "schematics/sky130/tiled_array.spice").read_text()
    path = tmp_path / "tiled_array.spice"
    path.write_text(text.replace("xm21  c1  r2", "xm21  c1  r1"))
    with pytest.raises(KitError, match="one nfet for each row and column"):
        primitive_cells.tiled_array_cell(sky130, path)
