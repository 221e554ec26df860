# ----------------------------------------------------------------------------
# test_primitives.py  Pair, mirror, cascode, ring and array geometry
# ----------------------------------------------------------------------------

import collections
import dataclasses

import klayout.db as db
import pytest

from goplin import kits, netlist
from goplin.cells import groups, primitive_cells
from goplin.kits import Device, KitError, Port
from goplin.primitives import rows
from goplin.primitives.cascode import cascode
from goplin.primitives.current_mirror import current_mirror, pattern as mirror_pattern, stacked_pattern
from goplin.primitives.diff_pair import diff_pair, pattern as pair_pattern
from goplin.primitives.guard_ring import enclose, guard_ring
from goplin.primitives.tiled_array import tiled_array

from conftest import metal_probe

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


def test_mirror_with_one_diode_keeps_alternating_flips(sky130, layout):
    drains = ["d0", "d1", "d2"]
    mirror = current_mirror(sky130, layout, "nfet", 1.0, 1.0, 2, "vss", "bias", drains, rows=2)
    nets = {"ref": ("vss", "bias", "bias")} | {f"out{k}": ("vss", "bias", drain) for k, drain in enumerate(drains)}
    widths = {device: 1.0 for device in nets}
    sequence = mirror_pattern(3, 2)
    for half, part in zip(mirror.rows, (sequence[:4], sequence[4:])):
        assert list(half.plan) == rows.plan(rows.alternating(part), nets, widths)


def test_mirror_refuses_a_shared_output(sky130, layout):
    with pytest.raises(KitError, match="distinct"):
        current_mirror(sky130, layout, "nfet", 1.0, 1.0, 2, "vss", "bias", ["d0", "d0"])


@pytest.mark.parametrize("count", [0, 3])
def test_mirror_and_cascode_refuse_other_row_counts(sky130, layout, count):
    with pytest.raises(KitError, match=f"mirror: {count} rows; one or two"):
        current_mirror(sky130, layout, "nfet", 1.0, 1.0, 2, "vss", "bias", ["d0", "d1"], rows=count)
    with pytest.raises(KitError, match=f"cascode: {count} rows; one or two"):
        cascode(sky130, layout, "nfet", 1.0, 1.0, 2, CASCODE_NETS, rows=count)


# ----------------------------------------------------------------------------
# Cascode
# ----------------------------------------------------------------------------

CASCODE_NETS = {"ref":  ("nb", "bias", "bias"), "out0": ("c0", "bias", "d0"),
                "out1": ("c1", "bias", "d1"),  "out2": ("c2", "bias", "d2")}
CASCODE_SIZE = {"sky130": (0.42, 1.0), "sg13g2": (0.15, 1.0)}


def cascode_of(kit_name, layout, nets=CASCODE_NETS, rows_drawn=2):
    kit = kits.load(kit_name)
    w, l = CASCODE_SIZE[kit_name]
    return kit, cascode(kit, layout, "nfet", w, l, 2, nets, rows=rows_drawn)


def cascode_devices(**changes):
    """The SG13G2 neuron's cascodes as read from its schematic; changes maps a device to fields to replace."""
    wired = {"mcb": ("ibias", "ibias", "nb"), "mcx": ("sx", "ibias", "cx"),
             "mcy": ("sy", "ibias", "cy"), "mcs": ("ss", "ibias", "cs")}
    devices = []
    for name, (drain, gate, source) in wired.items():
        device = netlist.Mos(name=name, model="sg13_lv_nmos", drain=drain, gate=gate, source=source, bulk="vss",
                             w=0.15, l=1.0, m=2)
        devices.append(dataclasses.replace(device, **changes.get(name, {})))
    return devices


def test_cascode_folds_in_the_mirror_order(layout):
    _, row = cascode_of("sg13g2", layout)
    upper, lower = row.rows
    assert [finger.device for finger in upper.plan] == [rows.DUMMY, "ref", "out0", "out1", "out2", rows.DUMMY]
    assert [finger.device for finger in lower.plan] == [rows.DUMMY, "out2", "out1", "out0", "ref", rows.DUMMY]
    assert "bias@row1" in row.ports


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_cascode_centroids_lie_at_the_group_centre(kit_name, layout):
    _, row = cascode_of(kit_name, layout)
    upper, lower = row.rows
    middle = (upper.diffusion.left + upper.diffusion.right) / 2
    assert (lower.diffusion.left, lower.diffusion.right) == pytest.approx((upper.diffusion.left, upper.diffusion.right))
    assert sorted(centroids(upper)) == sorted(centroids(lower)) == ["out0", "out1", "out2", "ref"]
    for device in centroids(upper):
        mean = (centroids(upper)[device] + centroids(lower)[device]) / 2
        assert mean == pytest.approx(middle, abs=1e-6), device


def test_cascode_in_one_row_keeps_the_centroid(layout):
    _, row = cascode_of("sg13g2", layout, rows_drawn=1)
    middle = (row.diffusion.left + row.diffusion.right) / 2
    assert all(x == pytest.approx(middle, abs=1e-6) for x in centroids(row).values())


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_cascode_rows_end_in_dummies_and_break_between_devices(kit_name, layout):
    kit, row = cascode_of(kit_name, layout)
    for half in row.rows:
        devices = [finger.device for finger in half.plan]
        assert devices[0] == devices[-1] == rows.DUMMY and devices.count(rows.DUMMY) == 2
        for dummy, neighbour in ((half.plan[0], half.plan[1]), (half.plan[-1], half.plan[-2])):
            touching = neighbour.left if dummy is half.plan[0] else neighbour.right
            assert dummy.gate == dummy.left == dummy.right == touching
        # one diffusion for each device, the dummies on their neighbours'
        assert region(layout, half.cell, kit, "diff").count() == 4
    assert row.rows[0].region_nets == ("bias", "bias", "nb", "c0", "d0", "d1", "c1", "c2", "d2", "d2")


@pytest.mark.parametrize("nets, words", [
    ({**CASCODE_NETS, "out1": ("c1", "other", "d1")},   "not shared"),
    ({**CASCODE_NETS, "ref":  ("nb", "other", "other")}, "not shared"),
    ({**CASCODE_NETS, "ref":  ("nb", "bias", "d9")},     "reference drain d9 is not its gate bias"),
    ({**CASCODE_NETS, "out2": ("c2", "bias", "d1")},     "not distinct"),
    ({**CASCODE_NETS, "out1": ("nb", "bias", "d1")},     "not distinct"),
    ({key: CASCODE_NETS[key] for key in ("ref", "out1")}, "not for ref and out0"),
], ids=["output_gate", "reference_gate", "not_diode", "shared_drain", "shared_source", "garbled_names"])
def test_cascode_refuses_bad_nets(layout, nets, words):
    with pytest.raises(KitError, match=words):
        cascode_of("sg13g2", layout, nets)


def test_cascode_group_is_ringed_with_every_track(sg13g2, layout):
    group = groups.matched_group(sg13g2, layout, "cascode", "cascode", cascode_devices())
    nets = {groups.net_of(name) for name in group.ports}
    assert nets == {"ibias", "nb", "sx", "cx", "sy", "cy", "ss", "cs", "vss"}
    assert "vss@ring" in group.ports and "vss" not in group.ports
    assert group.row.diffusion.inside(group.ring.diffusion)


@pytest.mark.parametrize("changes", [
    {"mcy": {"gate": "nb"}},
    {"mcb": {"gate": "nb", "drain": "nb", "source": "vss"}},
], ids=["output_gate", "reference_gate"])
def test_cascode_group_refuses_a_gate_not_shared(sg13g2, layout, changes):
    with pytest.raises(KitError, match="cascode: devices mcb, mcx, mcy, mcs do not share one gate"):
        groups.matched_group(sg13g2, layout, "cascode", "cascode", cascode_devices(**changes))


def test_cascode_group_refuses_a_reference_that_is_not_a_diode(sg13g2, layout):
    with pytest.raises(KitError, match="reference mcb is not diode-connected; its drain is sx2"):
        groups.matched_group(sg13g2, layout, "cascode", "cascode", cascode_devices(mcb={"drain": "sx2"}))


@pytest.mark.parametrize("changes", [
    {"mcb": {"w": 0.155}},
    {"mcy": {"w": 0.155}},
    {"mcb": {"l": 1.005}},
    {"mcs": {"l": 1.005}},
    {"mcx": {"m": 4}},
], ids=["wider_reference", "wider_output", "longer_reference", "longer_output", "more_fingers"])
def test_cascode_group_refuses_unequal_sizes(sg13g2, layout, changes):
    with pytest.raises(KitError, match="cascode: devices mcb, mcx, mcy, mcs differ in size"):
        groups.matched_group(sg13g2, layout, "cascode", "cascode", cascode_devices(**changes))


def test_group_of_an_unknown_primitive_is_refused(sg13g2, layout):
    with pytest.raises(KitError, match="primitive cascade is none of pair, mirror, cascode"):
        groups.matched_group(sg13g2, layout, "cascode", "cascade", cascode_devices())


# ----------------------------------------------------------------------------
# Mirror on a stacked diode
# ----------------------------------------------------------------------------

STACK_SIZE = {"sky130": (0.57, 0.54), "sg13g2": (0.25, 0.56)}
STACK_DRAINS = {"top0": "ibias", "top1": "ibias", "bottom0": "nbm", "bottom1": "nbm",
                "out0": "sx", "out1": "sy", "out2": "ss"}
DIODE = (("mb1", "mb2"), ("mb3", "mb4"))


def stacked_mirror(kit_name, layout, rows_drawn=2):
    kit = kits.load(kit_name)
    w, l = STACK_SIZE[kit_name]
    return kit, current_mirror(kit, layout, "nfet", w, l, 2, "vss", "ibias", ["sx", "sy", "ss"], rows=rows_drawn,
                               stack=(2, "nbm"))


def finger_places(mirror):
    """(x, y) of each finger's gate over the rows of a folded group, by device, dummies left out."""
    shifts = {instance.cell_index: instance.dcplx_trans.disp.y for instance in mirror.cell.each_inst()}
    places = collections.defaultdict(list)
    for row in mirror.rows:
        y = shifts[row.cell.cell_index()] + row.diffusion.center().y
        for x, (_, device) in zip(row.gates, row.gate_nets):
            if device != rows.DUMMY:
                places[device].append((x, y))
    return places


def tail_devices(**changes):
    """The SKY130 neuron's tail as read from its schematic; changes maps a device to fields to replace."""
    wired = {"mb1": ("ibias", "nbm"), "mb2": ("ibias", "nbm"), "mb3": ("nbm", "vss"), "mb4": ("nbm", "vss"),
             "mtx": ("sx", "vss"), "mty": ("sy", "vss"), "mts": ("ss", "vss")}
    devices = {}
    for name, (drain, source) in wired.items():
        device = netlist.Mos(name=name, model="sky130_fd_pr__nfet_01v8", drain=drain, gate="ibias", source=source,
                             bulk="vss", w=0.57, l=0.54, m=2)
        devices[name] = dataclasses.replace(device, **changes.get(name, {}))
    return devices


def tail_group(sky130, layout, diode=DIODE, primitive="mirror", **changes):
    entry = groups.devices_of((diode, "mtx", "mty", "mts"), tail_devices(**changes))
    return groups.matched_group(sky130, layout, "tail", primitive, entry)


def test_chained_flips_share_where_alternating_flips_break():
    nets = {"top": ("nbm", "ibias", "ibias"), "bottom": ("vss", "ibias", "nbm")}
    assert rows.alternating(["top", "bottom"]) == [("top", True), ("bottom", False)]
    assert rows.chained(["top", "bottom"], nets) == [("top", True), ("bottom", True)]
    assert rows.mirrored([("top", True), ("bottom", True)]) == [("bottom", False), ("top", False)]


def test_stacked_pattern_places_the_stack_among_the_outputs():
    row = ["out0", "bottom0", "top0", "top1", "bottom1", "out1", "out2"]
    assert stacked_pattern(2, 3, 2) == row + row[::-1]
    assert stacked_pattern(2, 3, 4) == row + row[::-1] + row + row[::-1]
    assert stacked_pattern(1, 1, 2) == ["out0", "bottom0", "top0", "top0", "bottom0", "out0"]
    with pytest.raises(KitError, match="0 units over the middle net"):
        stacked_pattern(0, 3, 2)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_stacked_mirror_centroids_lie_at_the_group_centre(kit_name, layout):
    _, mirror = stacked_mirror(kit_name, layout)
    upper, lower = mirror.rows
    assert (lower.diffusion.left, lower.diffusion.right) == pytest.approx((upper.diffusion.left, upper.diffusion.right))
    places = finger_places(mirror)
    assert sorted(places) == sorted(STACK_DRAINS)
    rows_y = sorted({y for found in places.values() for _, y in found})
    assert len(rows_y) == 2
    centre = ((upper.diffusion.left + upper.diffusion.right) / 2, sum(rows_y) / 2)
    for device, found in places.items():
        assert sum(x for x, _ in found) / len(found) == pytest.approx(centre[0], abs=1e-6), device
        assert sum(y for _, y in found) / len(found) == pytest.approx(centre[1], abs=1e-6), device


def test_stacked_mirror_in_one_row_keeps_the_centroid(layout):
    _, mirror = stacked_mirror("sky130", layout, rows_drawn=1)
    middle = (mirror.diffusion.left + mirror.diffusion.right) / 2
    assert all(x == pytest.approx(middle, abs=1e-6) for x in centroids(mirror).values())


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_stacked_mirror_turns_each_device_both_ways_equally(kit_name, layout):
    _, mirror = stacked_mirror(kit_name, layout)
    turns = collections.defaultdict(collections.Counter)
    for half in mirror.rows:
        for finger in half.plan:
            if finger.device != rows.DUMMY:
                turns[finger.device][finger.left == STACK_DRAINS[finger.device]] += 1
    assert sorted(turns) == sorted(STACK_DRAINS)
    for device, counted in turns.items():
        assert counted[True] == counted[False] == 1, device


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_stacked_mirror_shares_diffusion_along_the_stack(kit_name, layout):
    kit, mirror = stacked_mirror(kit_name, layout)
    upper, lower = mirror.rows
    assert upper.region_nets == ("sx", "sx", "vss", "nbm", "ibias", "nbm", "vss", "sy", "ss", "vss", "vss")
    assert lower.region_nets == upper.region_nets[::-1]
    for half in mirror.rows:
        plan = list(half.plan)
        starts = rows.islands(plan)
        for k in range(1, len(plan)):
            kinds = {plan[k - 1].device.rstrip("0123456789"), plan[k].device.rstrip("0123456789")}
            if kinds in ({"top", "bottom"}, {"bottom", "out"}):
                assert k not in starts, (plan[k - 1].device, plan[k].device)
                assert plan[k].left == ("nbm" if "top" in kinds else "vss")
        # the one break stands between two outputs
        assert len(starts) == 2 and {plan[starts[1] - 1].device, plan[starts[1]].device} == {"out1", "out2"}
        assert region(layout, half.cell, kit, "diff").count() == 2


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_stacked_mirror_rows_end_in_dummies(kit_name, layout):
    _, mirror = stacked_mirror(kit_name, layout)
    for half in mirror.rows:
        devices = [finger.device for finger in half.plan]
        assert devices[0] == devices[-1] == rows.DUMMY and devices.count(rows.DUMMY) == 2
        first, last = half.plan[0], half.plan[-1]
        assert first.gate == first.left == first.right == half.plan[1].left
        assert last.gate == last.left == last.right == half.plan[-2].right


def test_stacked_mirror_refuses_a_middle_net_of_its_own(sky130, layout):
    with pytest.raises(KitError, match="middle net vss is not distinct"):
        current_mirror(sky130, layout, "nfet", 1.0, 1.0, 2, "vss", "ibias", ["sx"], stack=(1, "vss"))


def test_fold_with_chain_refuses_a_second_half_out_of_order(sky130, layout):
    nets = {"a": ("s", "g", "d1"), "b": ("s", "g", "d2")}
    with pytest.raises(KitError, match="is not the first reversed"):
        rows.folded(sky130, layout, "nfet", 1.0, 1.0, ["a", "b", "a", "b"], nets, {"g": "top"}, None, "row", 2,
                    chain=True)


def test_tail_group_holds_the_diode_and_its_copies_in_one_ring(sky130, layout):
    group = tail_group(sky130, layout)
    nets = {groups.net_of(name) for name in group.ports}
    assert nets == {"ibias", "nbm", "sx", "sy", "ss", "vss"}
    assert "nbm@row1" in group.ports and "vss@ring" in group.ports
    assert group.row.diffusion.inside(group.ring.diffusion)
    drawn = [finger.device for half in group.row.rows for finger in half.plan if finger.device != rows.DUMMY]
    assert collections.Counter(drawn) == {device: 2 for device in STACK_DRAINS}


def test_tail_group_takes_a_wider_copy(sky130, layout):
    group = tail_group(sky130, layout, mtx={"w": 2.28})
    diffusion = region(layout, group.cell, sky130, "diff")
    assert sorted({round(polygon.bbox().height() * layout.dbu, 3) for polygon in diffusion.each()}) == [0.57, 2.28]


@pytest.mark.parametrize("changes, diode, words", [
    ({"mb3": {"w": 0.58}},                   DIODE, "tail: devices mb1, mb2, mb3, mb4 differ in size"),
    ({"mb2": {"l": 0.55}},                   DIODE, "tail: devices mb1, mb2, mb3, mb4 differ in size"),
    ({"mb4": {"m": 4}},                      DIODE, "tail: devices mb1, mb2, mb3, mb4 differ in size"),
    ({"mb2": {"source": "nbx"}},             DIODE, "top units mb1, mb2 have sources nbm, nbx; they must share one"),
    ({"mb4": {"drain": "nbx"}},              DIODE, "bottom unit mb4 drains into nbx, not into the middle net nbm"),
    ({},                                     (("mb1", "mb2"), ("mb3",)),
     r"2 units over the middle net \(mb1, mb2\) and 1 under it \(mb3\)"),
    ({"mb3": {"drain": "ibias", "source": "nbm"}}, (("mb1", "mb2", "mb3"), ("mb4",)),
     r"3 units over the middle net \(mb1, mb2, mb3\) and 1 under it \(mb4\)"),
    ({"mb1": {"drain": "sx"}},               DIODE, "top unit mb1 is not diode-connected; its drain is sx"),
    ({"mb3": {"gate": "nbm"}},               DIODE, "devices mb1, mb2, mb3, mb4, mtx, mty, mts do not share one gate"),
    ({"mb4": {"source": "ss"}},              DIODE, "bottom units mb3, mb4 and outputs mtx, mty, mts do not share"),
    ({"mb1": {"source": "vss"}, "mb2": {"source": "vss"}, "mb3": {"drain": "vss"}, "mb4": {"drain": "vss"}},
     DIODE, "middle net vss of mb1, mb2, mb3, mb4 is also the gate, the source or an output"),
    ({},                                     ("mb1", "mb2", "mb3", "mb4"), "a stacked reference is a pair"),
], ids=["wider_unit", "longer_unit", "more_fingers", "top_source", "bottom_drain", "fewer_under", "more_over",
        "top_not_diode", "gate", "bottom_source", "middle_on_source", "flat_stack"])
def test_tail_group_refuses_a_diode_that_is_no_stack(sky130, layout, changes, diode, words):
    with pytest.raises(KitError, match=words):
        tail_group(sky130, layout, diode, **changes)


def test_stack_outside_a_mirror_reference_is_refused(sky130, layout):
    with pytest.raises(KitError, match="only a mirror's reference may be a stack"):
        tail_group(sky130, layout, primitive="cascode")


# ----------------------------------------------------------------------------
# Groups side by side
# ----------------------------------------------------------------------------

def side_by_side(kit, layout):
    """Pairs a and b on one level, sharing d2 and s, and pair c below, which shares g3 with b."""
    def pair(name, a, b):
        row = diff_pair(kit, layout, "nfet", 0.3, 0.5, 2, {"a": a, "b": b}, name=f"{name}_row")
        return name, enclose(kit, layout, row, "ptap", "vss", name)
    levels = [[pair("a", ("s", "g1", "d1"), ("s", "g2", "d2")), pair("b", ("s", "g3", "d3"), ("s", "g4", "d2"))],
              pair("c", ("s", "g3", "x"), ("s", "g5", "y"))]
    top = layout.create_cell("top")
    return levels, groups.column(kit, layout, top, levels, [])


def test_groups_on_one_level_are_joined_and_bridged(sg13g2, layout):
    levels, top = side_by_side(sg13g2, layout)
    places = {instance.cell.name: instance.dcplx_trans for instance in top.each_inst()}
    first, second = sorted((instance.dbbox() for instance in top.each_inst() if instance.cell.name in ("a", "b")),
                           key=lambda box: box.left)
    assert second.left - first.right == pytest.approx(groups.GROUP_SPACE)
    top.flatten(True)
    probe = metal_probe(sg13g2, layout, top)
    nets = {}
    for name, group in [*levels[0], levels[1]]:
        for port_name, port in group.ports.items():
            nets.setdefault(groups.net_of(port_name), set()).add(probe("track", places[name] * port.box.center()))
    assert all(len(found) == 1 for found in nets.values()), nets
    assert len({found.pop() for found in nets.values()}) == len(nets)

    # lines in the channel for s, g3 and vss only: d2 is joined over the groups
    channel = region(layout, top, sg13g2, sg13g2.resolve("channel"))
    lines = channel.interacting(db.Region(db.DBox(0, -100, first.left - groups.GROUP_SPACE, 100).to_itype(layout.dbu)))
    assert lines.count() == 3


def test_level_without_room_for_its_joins_is_refused(sg13g2, layout, monkeypatch):
    monkeypatch.setattr(groups, "LINE_PITCH", 4.0)
    with pytest.raises(KitError, match="no room over the group"):
        side_by_side(sg13g2, layout)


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


def test_sg13g2_cell_without_a_boundary_shape_needs_a_pitch(sg13g2, layout):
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


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_tiled_array_cell_is_drawn_from_its_schematic(kit_name, root):
    kit = kits.load(kit_name)
    layout, cell = primitive_cells.tiled_array_cell(kit, root / f"schematics/{kit_name}/tiled_array.spice")
    assert cell.child_instances() == primitive_cells.TILE_ROWS * primitive_cells.TILE_COLUMNS
    drawn = {metal: region(layout, cell, kit, metal) for metal in kit.metal_stack()}
    labels = set()
    for metal in kit.metal_stack():
        for shape in cell.shapes(kit.layer(layout, metal, "label")).each():
            point = shape.text_trans.disp
            assert drawn[metal].interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() > 0, \
                shape.text_string
            labels.add(shape.text_string)
    assert sorted(labels) == sorted(primitive_cells.TILE_PORTS)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_tiled_array_cell_refuses_a_device_off_its_row(kit_name, root, tmp_path):
    text = (root / f"schematics/{kit_name}/tiled_array.spice").read_text()
    path = tmp_path / "tiled_array.spice"
    path.write_text(text.replace("xm21  c1  r2", "xm21  c1  r1"))
    with pytest.raises(KitError, match="one nfet for each row and column"):
        primitive_cells.tiled_array_cell(kits.load(kit_name), path)


# ----------------------------------------------------------------------------
# SG13G2 tapped unit
# ----------------------------------------------------------------------------

UNIT_SIZE = (0.3, 0.26)
HALF_SPACES = {"Activ": 0.105, "GatPoly": 0.09, "Cont": 0.09, "Metal1": 0.09, "Via1": 0.11, "Metal2": 0.105}


def frame_of(kit, layout, cell):
    box = region(layout, cell, kit, "boundary").bbox().to_dtype(layout.dbu)
    return db.DBox(*(round(value, 6) for value in (box.left, box.bottom, box.right, box.top)))


def child(cell, prefix):
    return next(instance for instance in cell.each_inst() if instance.cell.name.startswith(prefix))


def test_sg13g2_unit_ports_and_boundary(sg13g2, layout):
    unit = primitive_cells.tapped_unit_sg13g2(sg13g2, layout, *UNIT_SIZE)
    frame = frame_of(sg13g2, layout, unit.cell)
    assert (frame.left, frame.bottom) == (0, 0)
    assert {name: port.layer for name, port in unit.ports.items()} == {"r": "Metal1", "c": "Metal2", "vss": "Metal1"}
    for name in ("r", "vss"):
        box = unit.port(name).box
        assert (box.left, box.right) == (0, frame.right), name
    assert unit.port("vss").box.center().y == 0
    column = unit.port("c").box
    assert (column.bottom, column.top) == (0, frame.top)
    for port in unit.ports.values():
        metal = region(layout, unit.cell, sg13g2, port.layer)
        assert (db.Region(port.box.to_itype(layout.dbu)) - metal).is_empty()


def test_sg13g2_unit_ties_gate_drain_and_source_to_its_ports(sg13g2, layout):
    unit = primitive_cells.tapped_unit_sg13g2(sg13g2, layout, *UNIT_SIZE)
    nfet = sg13g2.mosfet(layout, "nfet", *UNIT_SIZE)
    place = child(unit.cell, "nfet").dcplx_trans
    probe = metal_probe(sg13g2, layout, unit.cell)
    nets = {}
    for terminal, port in (("g0", "r"), ("sd1", "c"), ("sd0", "vss")):
        terminal_net = probe("Metal1", place * nfet.port(terminal).box.center())
        assert terminal_net == probe(unit.port(port).layer, unit.port(port).box.center()), port
        nets[port] = terminal_net
    assert len(set(nets.values())) == 3


def test_sg13g2_unit_tap_is_centred_on_the_bottom_edge(sg13g2, layout):
    unit = primitive_cells.tapped_unit_sg13g2(sg13g2, layout, *UNIT_SIZE)
    frame = frame_of(sg13g2, layout, unit.cell)
    tap = child(unit.cell, "ptap")
    bar = tap.dcplx_trans * region(layout, tap.cell, sg13g2, "tap").bbox().to_dtype(layout.dbu)
    assert bar.center().y == pytest.approx(0)
    assert (bar.left, bar.right) == (0, pytest.approx(frame.right))
    assert not region(layout, tap.cell, sg13g2, "pSD").is_empty()
    assert sg13g2.mos_regions(layout, unit.cell)["ptap"].count() == 1


def test_sg13g2_unit_keeps_half_the_spacing_inside_its_edges(sg13g2, layout):
    unit = primitive_cells.tapped_unit_sg13g2(sg13g2, layout, *UNIT_SIZE)
    frame = frame_of(sg13g2, layout, unit.cell)
    nfet = child(unit.cell, "nfet")
    for layer, half in HALF_SPACES.items():
        if layer in ("Activ", "GatPoly"):
            box = nfet.dcplx_trans * region(layout, nfet.cell, sg13g2, layer).bbox().to_dtype(layout.dbu)
            assert box.inside(frame.enlarged(1e-6 - half, 1e-6 - half)), layer
        elif layer != "Metal2":
            box = region(layout, unit.cell, sg13g2, layer).bbox().to_dtype(layout.dbu)
            assert box.top <= frame.top - half + 1e-9, layer

    # The rail and gate line reach the side edges and the column line the top edge, to join the next tile.
    column = unit.port("c").box
    assert HALF_SPACES["Metal2"] <= column.left and column.right <= frame.right - HALF_SPACES["Metal2"]


def test_sg13g2_mirrored_rows_and_abutted_columns_keep_their_spacing(sg13g2, layout):
    unit = primitive_cells.tapped_unit_sg13g2(sg13g2, layout, *UNIT_SIZE)
    array = tiled_array(sg13g2, layout, unit, 3, 3, row_ports=("r",), column_ports=("c",), straps={"vss": "left"})
    for layer, half in HALF_SPACES.items():
        found = region(layout, array.cell, sg13g2, layer).space_check(round(2 * half / layout.dbu))
        assert found.count() == 0, layer


def test_sg13g2_array_pitch_is_the_unit_boundary(sg13g2, layout):
    unit = primitive_cells.tapped_unit_sg13g2(sg13g2, layout, *UNIT_SIZE)
    frame = frame_of(sg13g2, layout, unit.cell)
    array = tiled_array(sg13g2, layout, unit, 3, 2, row_ports=("r",), column_ports=("c",))
    assert array.pitch == (frame.width(), frame.height())
    assert array.port("c1").box.top == pytest.approx(3 * frame.height())
    assert array.port("r2").box.right == pytest.approx(2 * frame.width())


@pytest.mark.parametrize("w, l, words", [
    (0.3,   0.25,  "under the Metal1 space of 0.18 um"),
    (0.3,   0.255, "off the 5 nm grid"),
    (0.295, 0.26,  "off the 10 nm step"),
    (0.14,  0.26,  "under the minimum width"),
])
def test_sg13g2_unit_refuses_a_size_past_its_limits(sg13g2, layout, w, l, words):
    with pytest.raises(KitError, match=words):
        primitive_cells.tapped_unit_sg13g2(sg13g2, layout, w, l)


def test_sg13g2_unit_takes_the_sizes_at_its_limits(sg13g2, layout):
    primitive_cells.tapped_unit_sg13g2(sg13g2, layout, 0.3, 0.26, name="short")
    primitive_cells.tapped_unit_sg13g2(sg13g2, layout, 0.29, 0.26, name="narrow")


def test_sg13g2_tiled_array_cell_places_each_tile_on_the_pitch(sg13g2, root):
    layout, cell = primitive_cells.tiled_array_cell(sg13g2, root / "schematics/sg13g2/tiled_array.spice")
    frame = frame_of(sg13g2, layout, layout.cell("tapped_unit"))
    places = sorted((round(box.left, 3), round(box.bottom, 3), instance.dcplx_trans.is_mirror())
                    for instance in cell.each_inst() for box in [instance.dcplx_trans * frame])
    expected = sorted((round(j * frame.width(), 3), round(i * frame.height(), 3), i % 2 == 1)
                      for i in range(primitive_cells.TILE_ROWS) for j in range(primitive_cells.TILE_COLUMNS))
    assert places == expected

    probe = metal_probe(sg13g2, layout, cell)
    nets = set()
    for metal in sg13g2.metal_stack():
        for shape in cell.shapes(sg13g2.layer(layout, metal, "label")).each():
            point = shape.text_trans.disp
            nets.add(probe(metal, db.DPoint(point.x * layout.dbu, point.y * layout.dbu)))
    assert None not in nets and len(nets) == len(primitive_cells.TILE_PORTS)


@pytest.mark.parametrize("schematic, error", [
    ("schematics/sky130/tiled_array.spice", "neither a transistor nor a capacitor of the kit"),
    ("schematics/sg13g2/missing.spice",     "cannot be read"),
])
def test_sg13g2_tiled_array_cell_refuses_a_wrong_schematic(sg13g2, root, schematic, error):
    with pytest.raises(netlist.SchematicError, match=error):
        primitive_cells.tiled_array_cell(sg13g2, root / schematic)


def test_sg13g2_tiled_array_cell_refuses_a_length_under_the_unit_limit(sg13g2, root, tmp_path):
    path = tmp_path / "tiled_array.spice"
    path.write_text((root / "schematics/sg13g2/tiled_array.spice").read_text().replace("l=0.26u", "l=0.25u"))
    with pytest.raises(KitError, match="Metal1 space"):
        primitive_cells.tiled_array_cell(sg13g2, path)


def test_tiled_array_cell_refuses_a_kit_without_a_unit(sg13g2, root, monkeypatch):
    monkeypatch.setattr(sg13g2, "name", "nokit")
    with pytest.raises(KitError, match="kit nokit has no tapped unit"):
        primitive_cells.tiled_array_cell(sg13g2, root / "schematics/sg13g2/tiled_array.spice")
