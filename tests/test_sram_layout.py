# ----------------------------------------------------------------------------
# test_sram_layout.py  Bitcell and array layouts from their schematics
# ----------------------------------------------------------------------------

import os
import re
import subprocess

import klayout.db as db
import pytest

from goplin import netlist
from goplin.cells import sram_array, sram_bitcell
from goplin.kits import KitError

from conftest import metal_probe

BITCELL = "schematics/sky130/sram_bitcell.spice"
ARRAY   = "schematics/sky130/sram_array_8x8.spice"
PCELL_BITCELL = "schematics/sg13g2/sram_bitcell.spice"
PCELL_ARRAY   = "schematics/sg13g2/sram_array_8x8.spice"
KITS          = ("sky130", "sg13g2")
SCHEMATICS    = {"sky130": (BITCELL, ARRAY), "sg13g2": (PCELL_BITCELL, PCELL_ARRAY)}
ARRAY_LAYERS  = {
    "sky130": {"bit line": "met2",   "word line": "met1",   "strap": "met2",   "via": "via"},
    "sg13g2": {"bit line": "Metal2", "word line": "Metal1", "strap": "Metal2", "via": "Via1"},
}


def region(layout, cell, kit, layer):
    return db.Region(cell.begin_shapes_rec(kit.layer(layout, layer))).merged()


def gates(layout, cell, kit):
    """(W, L) of every drawn gate, W along y and L along x, in um."""
    found = region(layout, cell, kit, "poly") & region(layout, cell, kit, "diff")
    return sorted((round(polygon.bbox().height() * layout.dbu, 3), round(polygon.bbox().width() * layout.dbu, 3))
                  for polygon in found.each())


def resized(root, tmp_path, names, w=None, l=None, source=BITCELL):
    """A copy of the bitcell schematic with the devices named given w or l."""
    text = (root / source).read_text()
    for name in names:
        if w is not None:
            text, count = re.subn(rf"^(x{name}\s.*?\bw=)[0-9.]+", rf"\g<1>{w:g}", text, flags=re.M)
            assert count == 1
        if l is not None:
            text, count = re.subn(rf"^(x{name}\s.*?\bl=)[0-9.]+", rf"\g<1>{l:g}", text, flags=re.M)
            assert count == 1
    path = tmp_path / "sram_bitcell.spice"
    path.write_text(text)
    return path


def labels(kit, layout, cell):
    """{text: layer} of the labels in cell, each checked to lie on a shape of its layer."""
    layers = kit.metal_stack()

    # Every region is merged before the labels are read. KLayout 0.30.12 stopped on an internal error
    # when a region of the freshly built cell was first evaluated inside the loop over its labels.
    drawn = {layer: region(layout, cell, kit, layer) for layer in layers}
    found = {}
    for layer in layers:
        for shape in cell.shapes(kit.layer(layout, layer, "label")).each():
            point = shape.text_trans.disp
            assert drawn[layer].interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() > 0, \
                shape.text_string
            found[shape.text_string] = layer
    return found


# ----------------------------------------------------------------------------
# Bitcell
# ----------------------------------------------------------------------------

def test_sizes_come_from_the_schematic(sky130, root, tmp_path):
    layout, cell = sram_bitcell.build(sky130, root / BITCELL)
    assert gates(layout, cell, sky130) == [(0.42, 0.15)] * 4 + [(0.84, 0.15)] * 2

    changed = resized(root, tmp_path, ["pdl", "pdr"], w=1.26, l=0.2)
    layout, cell = sram_bitcell.build(sky130, changed)
    assert gates(layout, cell, sky130) == [(0.42, 0.15)] * 4 + [(1.26, 0.2)] * 2


def test_access_devices_four_times_the_pull_downs_build(sky130, root, tmp_path):
    layout, cell = sram_bitcell.build(sky130, resized(root, tmp_path, ["pgl", "pgr"], w=3.36))
    assert gates(layout, cell, sky130) == [(0.42, 0.15)] * 2 + [(0.84, 0.15)] * 2 + [(3.36, 0.15)] * 2

    # one piece of nfet diffusion, narrower at the pull-downs
    diffusion = region(layout, cell, sky130, "diff") - region(layout, cell, sky130, "nwell")
    assert diffusion.count() == 1
    assert round(diffusion.bbox().height() * layout.dbu, 3) == 3.36


def test_both_storage_nodes_and_every_port_are_labelled(sky130, root):
    layout, cell = sram_bitcell.build(sky130, root / BITCELL)
    found = labels(sky130, layout, cell)
    assert found == {"bl": "met2", "blb": "met2", "wl": "met1", "vdd": "met1", "vss": "met1", "q": "li1", "qb": "li1"}

    # the core cell carries none, so the array's tiles name no nets
    core = layout.cell(sram_bitcell.CORE)
    assert not any(True for index in layout.layer_indexes() for _ in core.shapes(index).each(db.Shapes.STexts))


@pytest.mark.parametrize("kind, implant, edge", [("ptap", "psdm", "bottom"), ("ntap", "nsdm", "top")])
def test_ties_lie_on_the_edges_that_mirrored_rows_share(sky130, root, kind, implant, edge):
    layout, cell = sram_bitcell.build(sky130, root / BITCELL)
    frame = region(layout, cell, sky130, "boundary").bbox()
    y = frame.bottom if edge == "bottom" else frame.top
    strip = db.Region(db.Box(frame.left, y - 1, frame.right, y + 1))
    taps = region(layout, cell, sky130, "tap") & region(layout, cell, sky130, implant)
    if kind == "ntap":
        taps &= region(layout, cell, sky130, "nwell")
    tie = taps.interacting(strip)
    assert tie.count() == 1
    assert tie.bbox().center().y == y
    assert tie.bbox().width() > frame.width() / 2
    assert not region(layout, cell, sky130, "licon").interacting(tie).is_empty()


# layer: half height of the strip that the tie and its rail take on it, um
STRIPS = {"tap": 0.085, "licon": 0.085, "li1": 0.085, "mcon": 0.085, "met1": 0.115, "psdm": 0.21, "nsdm": 0.21}


@pytest.mark.parametrize("layer", sorted(STRIPS))
def test_shapes_on_the_tie_strips_coincide_with_a_mirrored_neighbour(sky130, root, layer):
    layout, cell = sram_bitcell.build(sky130, root / BITCELL)
    frame = region(layout, cell, sky130, "boundary").bbox()
    shapes = region(layout, cell, sky130, layer)
    reach = round(STRIPS[layer] / layout.dbu)
    for y in (frame.bottom, frame.top):
        band = db.Region(db.Box(frame.left, y - reach, frame.right, y + reach))
        own = shapes & band
        mirrored = own.transformed(db.Trans(db.Trans.M0, db.Vector(0, 2 * y)))
        assert (own ^ mirrored).is_empty(), (layer, y)


def test_area_is_the_boundary(sky130, root):
    layout, cell = sram_bitcell.build(sky130, root / BITCELL)
    frame = region(layout, cell, sky130, "boundary").bbox().to_dtype(layout.dbu)
    plan = sram_bitcell.floorplan(sky130, sram_bitcell.read_sizes(sky130, root / BITCELL))
    assert (frame.width(), frame.height()) == pytest.approx((plan.width, plan.height))
    assert frame.width() * frame.height() < 9.0


@pytest.mark.parametrize("kit_name, device, w", [("sky130", "pdl", 0.42), ("sg13g2", "pul", 0.45)])
def test_unequal_pair_is_refused(request, root, tmp_path, kit_name, device, w):
    kit = request.getfixturevalue(kit_name)
    with pytest.raises(KitError, match="differ in size"):
        sram_bitcell.build(kit, resized(root, tmp_path, [device], w=w, source=SCHEMATICS[kit_name][0]))


@pytest.mark.parametrize("kit_name, old, new, words", [
    ("sky130", "xpdl  q    qb   vss", "xpdl  q    q    vss", "pdl joins"),
    ("sg13g2", "xpul  q    qb   vdd", "xpul  q    q    vdd", "pul joins"),
])
def test_miswired_device_is_refused(request, root, tmp_path, kit_name, old, new, words):
    kit = request.getfixturevalue(kit_name)
    text = (root / SCHEMATICS[kit_name][0]).read_text()
    assert old in text
    path = tmp_path / "sram_bitcell.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(KitError, match=words):
        sram_bitcell.build(kit, path)


def test_port_order_is_checked(sky130, root, tmp_path):
    text = (root / BITCELL).read_text().replace(".subckt sram_bitcell bl blb", ".subckt sram_bitcell blb bl")
    path = tmp_path / "sram_bitcell.spice"
    path.write_text(text)
    with pytest.raises(KitError, match="ports"):
        sram_bitcell.build(sky130, path)


def test_size_under_the_minimum_is_refused(sky130, root, tmp_path):
    with pytest.raises(KitError, match="0.42"):
        sram_bitcell.build(sky130, resized(root, tmp_path, ["pul", "pur"], w=0.415))


def test_missing_schematic_fails(sky130, tmp_path):
    with pytest.raises(netlist.SchematicError):
        sram_bitcell.build(sky130, tmp_path / "none.spice")


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_array_holds_64_bitcells_at_the_boundary_pitch_with_odd_rows_mirrored(request, root, kit_name):
    kit = request.getfixturevalue(kit_name)
    layout, cell = sram_array.build(kit, root / SCHEMATICS[kit_name][1])
    core = layout.cell(sram_bitcell.CORE)
    frame = region(layout, core, kit, "boundary").bbox()
    instances = list(cell.each_inst())
    assert len(instances) == 64
    rows, columns = {}, set()
    for instance in instances:
        assert instance.cell_index == core.cell_index()
        placed = instance.trans * frame
        assert placed.width() == frame.width() and placed.height() == frame.height()
        assert placed.left % frame.width() == 0 and placed.bottom % frame.height() == 0
        row = placed.bottom // frame.height()
        rows.setdefault(row, set()).add(instance.trans.is_mirror())
        columns.add(placed.left // frame.width())
    assert sorted(rows) == list(range(8))
    assert sorted(columns) == list(range(8))
    for row, mirrored in rows.items():
        assert mirrored == {row % 2 == 1}, row


@pytest.mark.parametrize("kit_name", KITS)
def test_every_array_port_is_labelled_in_the_top_cell(request, root, kit_name):
    kit = request.getfixturevalue(kit_name)
    layers = ARRAY_LAYERS[kit_name]
    layout, cell = sram_array.build(kit, root / SCHEMATICS[kit_name][1])
    found = labels(kit, layout, cell)
    assert sorted(found) == sorted(sram_array.PORTS)
    assert len(found) == 26
    assert {found[f"bl{j}"] for j in range(8)} == {layers["bit line"]}
    assert {found[f"wl{i}"] for i in range(8)} == {layers["word line"]}
    assert {found["vdd"], found["vss"]} == {layers["strap"]}


@pytest.mark.parametrize("kit_name", KITS)
def test_array_supplies_are_strapped_at_both_edges(request, root, kit_name):
    kit = request.getfixturevalue(kit_name)
    layout, cell = sram_array.build(kit, root / SCHEMATICS[kit_name][1])
    core = layout.cell(sram_bitcell.CORE)
    frame = region(layout, core, kit, "boundary").bbox()
    vias = [polygon.bbox() for polygon in db.Region(cell.shapes(kit.layer(layout, ARRAY_LAYERS[kit_name]["via"]))).each()]

    # five vss rails on the left edge (rows 0, 2, 4, 6 and the top) and four vdd rails on the right
    assert sum(box.right < 0 for box in vias) == 5
    assert sum(box.left > 8 * frame.width() for box in vias) == 4
    assert len(vias) == 9


def test_array_schematic_off_the_drawing_is_refused(sky130, root, tmp_path):
    text = (root / ARRAY).read_text().replace("xc7  bl7  blb7  wl  vdd  vss", "xc7  bl6  blb7  wl  vdd  vss")
    (tmp_path / "sram_array_8x8.spice").write_text(text)
    (tmp_path / "sram_bitcell.spice").write_text((root / BITCELL).read_text())
    with pytest.raises(KitError, match="not wired"):
        sram_array.build(sky130, tmp_path / "sram_array_8x8.spice")


@pytest.mark.parametrize("kit_name, w, gate", [("sky130", 3.36, (3.36, 0.15)), ("sg13g2", 2.4, (2.4, 0.13))])
def test_array_takes_the_bitcell_sizes_beside_it(request, root, tmp_path, kit_name, w, gate):
    kit = request.getfixturevalue(kit_name)
    bitcell, array = SCHEMATICS[kit_name]
    (tmp_path / "sram_array_8x8.spice").write_text((root / array).read_text())
    resized(root, tmp_path, ["pgl", "pgr"], w=w, source=bitcell)
    layout, cell = sram_array.build(kit, tmp_path / "sram_array_8x8.spice")
    assert gate in gates(layout, layout.cell(sram_bitcell.CORE), kit)


def test_flat_calls_of_the_array(root):
    ports, calls = netlist.flat_calls(root / ARRAY, "sram_array_8x8")
    assert ports == sram_array.PORTS
    assert len(calls) == 64
    assert {call.model for call in calls} == {"sram_bitcell"}
    assert netlist.Call("r3/c5", "sram_bitcell", ("bl5", "blb5", "wl3", "vdd", "vss")) in calls


def test_flat_calls_of_a_missing_cell_fail(root):
    with pytest.raises(netlist.SchematicError, match="no subcircuit"):
        netlist.flat_calls(root / ARRAY, "sram_array_16x16")


@pytest.mark.parametrize("kit_name", KITS)
def test_array_builds_the_same_bytes_under_two_hash_seeds(root, tmp_path, kit_name):
    written = []
    for seed in ("1", "2"):
        out = tmp_path / seed
        done = subprocess.run([str(root / ".venv" / "bin" / "python"), "-m", "goplin.build", "--kit", kit_name,
                               "--out", str(out)], cwd=root, capture_output=True, text=True, timeout=120,
                              env=os.environ | {"PYTHONHASHSEED": seed})
        assert done.returncode == 0, done.stderr
        written.append([(out / kit_name / "gds" / f"{name}.gds").read_bytes()
                        for name in ("sram_bitcell", "sram_array_8x8", "tiled_array")])
    assert written[0] == written[1]


# ----------------------------------------------------------------------------
# SG13G2 bitcell from PCells
# ----------------------------------------------------------------------------

def pcell_bitcell(kit, root, schematic=PCELL_BITCELL):
    layout, cell = sram_bitcell.build(kit, root / schematic)
    return layout, cell, layout.cell(sram_bitcell.CORE)


def frame_of(kit, layout, cell):
    return region(layout, cell, kit, "boundary").bbox()


def test_sg13g2_sizes_come_from_the_schematic(sg13g2, root, tmp_path):
    layout, cell, _ = pcell_bitcell(sg13g2, root)
    assert gates(layout, cell, sg13g2) == [(0.3, 0.13)] * 4 + [(0.6, 0.13)] * 2

    changed = resized(root, tmp_path, ["pdl", "pdr"], w=1.26, l=0.2, source=PCELL_BITCELL)
    layout, cell = sram_bitcell.build(sg13g2, changed)
    assert gates(layout, cell, sg13g2) == [(0.3, 0.13)] * 4 + [(1.26, 0.2)] * 2


@pytest.mark.parametrize("pair, w, l", [
    (["pgl", "pgr"], 2.4, None), (["pul", "pur"], None, 0.5), (["pdl", "pdr"], 0.3, None), (["pgl", "pgr"], None, 0.2),
], ids=["access_w2p4", "pull_up_l0p5", "pull_down_w0p3", "access_l0p2"])
def test_sg13g2_other_sizes_are_drawn(sg13g2, root, tmp_path, pair, w, l):
    layout, cell = sram_bitcell.build(sg13g2, resized(root, tmp_path, pair, w=w, l=l, source=PCELL_BITCELL))
    drawn = gates(layout, cell, sg13g2)
    assert len(drawn) == 6
    if w is not None:
        assert sum(size[0] == w for size in drawn) >= 2
    if l is not None:
        assert sum(size[1] == l for size in drawn) >= 2


def test_sg13g2_ports_and_storage_nodes_are_labelled(sg13g2, root):
    layout, cell, core = pcell_bitcell(sg13g2, root)
    found = labels(sg13g2, layout, cell)
    assert found == {"bl": "Metal2", "blb": "Metal2", "wl": "Metal1", "vdd": "Metal1", "vss": "Metal1",
                     "q": "Metal1", "qb": "Metal1"}
    assert not any(True for index in layout.layer_indexes() for _ in core.shapes(index).each(db.Shapes.STexts))


def test_sg13g2_ports_span_the_cell(sg13g2, root):
    layout = db.Layout()
    layout.dbu = 0.001
    core = sram_bitcell.draw_core(sg13g2, layout, sram_bitcell.read_sizes(sg13g2, root / PCELL_BITCELL))
    frame = frame_of(sg13g2, layout, core.cell).to_dtype(layout.dbu)
    for name in ("bl", "blb"):
        box = core.port(name).box
        assert (box.bottom, box.top) == pytest.approx((frame.bottom, frame.top))
    for name in ("wl", "vdd", "vss"):
        box = core.port(name).box
        assert (box.left, box.right) == pytest.approx((frame.left, frame.right))
    assert core.port("vss").box.center().y == pytest.approx(frame.bottom)
    assert core.port("vdd").box.center().y == pytest.approx(frame.top)


@pytest.mark.parametrize("kind, edge", [("ptap", "bottom"), ("ntap", "top")])
def test_sg13g2_ties_lie_on_the_edges_that_mirrored_rows_share(sg13g2, root, kind, edge):
    layout, _, core = pcell_bitcell(sg13g2, root)
    frame = frame_of(sg13g2, layout, core)
    y = frame.bottom if edge == "bottom" else frame.top
    strip = db.Region(db.Box(frame.left, y - 1, frame.right, y + 1))
    activ, psd, nwell = (region(layout, core, sg13g2, name) for name in ("Activ", "pSD", "NWell"))
    taps = (activ & psd) - nwell if kind == "ptap" else (activ & nwell) - psd
    tie = taps.interacting(strip)
    assert tie.count() == 1
    assert tie.bbox().center().y == y
    assert tie.bbox().width() > frame.width() / 2
    assert not region(layout, core, sg13g2, "Cont").interacting(tie).is_empty()


def test_sg13g2_the_n_tap_is_the_only_well_tie_and_the_well_reaches_it(sg13g2, root):
    layout, _, core = pcell_bitcell(sg13g2, root)
    activ, psd, nwell = (region(layout, core, sg13g2, name) for name in ("Activ", "pSD", "NWell"))
    ties = (activ & nwell) - psd
    assert ties.count() == 1
    pull_ups = (region(layout, core, sg13g2, "GatPoly") & activ & psd).inside(nwell)
    assert pull_ups.count() == 2
    assert nwell.interacting(ties).interacting(pull_ups).count() == 1


# layer: half height of the strip that the tie and its rail take on it, um
PCELL_STRIPS = {"Activ": 0.18, "Cont": 0.08, "Metal1": 0.13, "pSD": 0.21, "NWell": 0.42}


@pytest.mark.parametrize("layer", sorted(PCELL_STRIPS))
def test_sg13g2_tie_strips_coincide_with_a_mirrored_neighbour(sg13g2, root, layer):
    layout, _, core = pcell_bitcell(sg13g2, root)
    frame = frame_of(sg13g2, layout, core)
    shapes = region(layout, core, sg13g2, layer)
    reach = round(PCELL_STRIPS[layer] / layout.dbu)
    for y in (frame.bottom, frame.top):
        band = db.Region(db.Box(frame.left, y - reach, frame.right, y + reach))
        own = shapes & band
        mirrored = own.transformed(db.Trans(db.Trans.M0, db.Vector(0, 2 * y)))
        assert (own ^ mirrored).is_empty(), (layer, y)


# layer: half the layer's space, which every shape keeps from the left and right edges
PCELL_EDGES = {"Activ": 0.105, "GatPoly": 0.09, "Cont": 0.09, "Metal1": 0.09, "Via1": 0.11, "Metal2": 0.105}


@pytest.mark.parametrize("layer", sorted(PCELL_EDGES))
def test_sg13g2_shapes_keep_half_their_space_from_the_sides(sg13g2, root, layer):
    layout = db.Layout()
    layout.dbu = 0.001
    core = sram_bitcell.draw_core(sg13g2, layout, sram_bitcell.read_sizes(sg13g2, root / PCELL_BITCELL))
    frame = frame_of(sg13g2, layout, core.cell)
    shapes = region(layout, core.cell, sg13g2, layer)

    # the rails and the word line run on into the next column
    for name in ("vss", "vdd", "wl"):
        if sg13g2.resolve(core.port(name).layer) == layer:
            shapes -= db.Region(core.port(name).box.to_itype(layout.dbu))
    margin = round(PCELL_EDGES[layer] / layout.dbu)
    assert shapes.bbox().left >= frame.left + margin
    assert shapes.bbox().right <= frame.right - margin


def test_sg13g2_area_is_the_boundary(sg13g2, root):
    layout, _, core = pcell_bitcell(sg13g2, root)
    frame = frame_of(sg13g2, layout, core).to_dtype(layout.dbu)
    plan = sram_bitcell.pcell_floorplan(sg13g2, sram_bitcell.read_sizes(sg13g2, root / PCELL_BITCELL))
    assert (frame.left, frame.bottom) == (0, 0)
    assert (frame.width(), frame.height()) == pytest.approx((plan.width, plan.height))
    assert frame.width() * frame.height() < 12.0


def test_sg13g2_cross_couple_and_supplies_are_joined_in_metal(sg13g2, root):
    layout = db.Layout()
    layout.dbu = 0.001
    core = sram_bitcell.draw_core(sg13g2, layout, sram_bitcell.read_sizes(sg13g2, root / PCELL_BITCELL))
    plan = core.plan
    probe = metal_probe(sg13g2, layout, core.cell)
    net = {name: probe(core.port(name).layer, core.port(name).box.center()) for name in core.ports}
    assert len(set(net.values())) == len(net)

    # each storage node reaches the gate column of the other inverter through Metal2
    assert probe("Metal1", db.DPoint(plan.width - plan.column, plan.cross_low)) == net["q"]
    assert probe("Metal1", db.DPoint(plan.column, plan.cross_high)) == net["qb"]

    # the shared pull-down strap reaches the vss rail over the word line
    assert probe("Metal1", db.DPoint(plan.middle, plan.nmos + 0.05)) == net["vss"]
    assert probe("Metal1", db.DPoint(plan.middle, plan.pmos + 0.05)) == net["vdd"]


@pytest.mark.parametrize("pair, w, l, words", [
    (["pgl", "pgr"], 0.295, None, ["sg13_lv_nmos", "0.295", "10 nm step"]),
    (["pul", "pur"], 0.29,  None, ["pull_up width 0.29 um", "under 0.3"]),
    (["pdl", "pdr"], None,  0.125, ["sg13_lv_nmos", "0.13"]),
], ids=["off_step", "under_contacted_width", "under_least_length"])
def test_sg13g2_size_just_past_a_limit_is_refused(sg13g2, root, tmp_path, pair, w, l, words):
    with pytest.raises(KitError) as error:
        sram_bitcell.build(sg13g2, resized(root, tmp_path, pair, w=w, l=l, source=PCELL_BITCELL))
    for word in words:
        assert word in str(error.value)


def test_sg13g2_garbled_schematic_fails(sg13g2, root, tmp_path):
    text = (root / PCELL_BITCELL).read_text().replace(".ends", "")
    path = tmp_path / "sram_bitcell.spice"
    path.write_text(text)
    with pytest.raises((netlist.SchematicError, KitError)):
        sram_bitcell.build(sg13g2, path)


def test_kit_without_a_bitcell_drawing_is_refused(sg13g2, root, layout):
    class Other:
        name = "nokit"
    sizes = sram_bitcell.read_sizes(sg13g2, root / PCELL_BITCELL)
    with pytest.raises(KitError, match="nokit has no bitcell drawing"):
        sram_bitcell.draw_core(Other(), layout, sizes)
    assert layout.cells() == 0

