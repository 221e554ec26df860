# ----------------------------------------------------------------------------
# test_primitives.py  Pair, mirror and ring geometry
# ----------------------------------------------------------------------------

import collections

import klayout.db as db
import pytest

from goplin.kits import KitError
from goplin.primitives import rows
from goplin.primitives.current_mirror import current_mirror, pattern as mirror_pattern
from goplin.primitives.diff_pair import diff_pair, pattern as pair_pattern
from goplin.primitives.guard_ring import enclose, guard_ring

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
