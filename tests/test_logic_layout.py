# ----------------------------------------------------------------------------
# test_logic_layout.py  Logic rows, the shift stage and the loader
# ----------------------------------------------------------------------------

import collections

import klayout.db as db
import pytest

from goplin.cells import loader, logic
from goplin.kits import KitError

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

INVERTERS = f"""* two inverters
.subckt inv a y vdd vss
xn y a vss vss {NFET} w=0.42 l=0.15 m=1
xp y a vdd vdd {PFET} w=0.84
+ l=0.15 m=1
.ends

.subckt pair a y vdd vss
x1 a mid vdd vss inv
x2 mid y vdd vss inv
xbig y mid vss vss {NFET} w=0.42 l=0.15 m=3
.ends
"""


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def transistor(name, kind, drain, gate, source, w=0.42, unit="u"):
    return logic.Transistor(name, kind, drain, gate, source, "vss" if kind == "nfet" else "vdd", w, 0.15, unit)


# ----------------------------------------------------------------------------
# Schematic reading
# ----------------------------------------------------------------------------

def test_flatten_names_inner_nets_by_path_and_counts_fingers(tmp_path, sky130):
    subcircuits = logic.read_subcircuits([write(tmp_path, INVERTERS)])
    ports, transistors, calls = logic.flatten(subcircuits, "pair", sky130)
    assert ports == ["a", "y", "vdd", "vss"] and calls == []
    names = {t.name: t for t in transistors}
    assert sorted(names) == ["x1/xn", "x1/xp", "x2/xn", "x2/xp", "xbig.0", "xbig.1", "xbig.2"]
    assert names["x2/xn"].gate == "mid" and names["x2/xn"].drain == "y"
    assert names["x1/xp"].w == 0.84 and names["x1/xp"].l == 0.15
    assert {t.unit for t in transistors} == {"x1", "x2", "xbig"}


def test_flatten_keeps_macros_whole(tmp_path, sky130):
    text = INVERTERS + ".subckt top a y vdd vss\nx1 a y vdd vss pair\nxm a y vdd vss big_macro\n.ends\n"
    subcircuits = logic.read_subcircuits([write(tmp_path, text)])
    _, _, calls = logic.flatten(subcircuits, "top", sky130, macros=("big_macro",))
    assert calls == [("xm", "big_macro", ["a", "y", "vdd", "vss"])]


@pytest.mark.parametrize("text, message", [
    (".subckt a x\nx1 x y nothing_known\n.ends\n", "neither defined nor a kit device"),
    (".subckt a x\nx1 x inv\n.ends\n.subckt inv p q\n.ends\n", "joins 1 nets to the 2 ports"),
    (f".subckt a x\nm1 x x x x {NFET} w=1 l=1\n.ends\n", "not a subcircuit call"),
    (f".subckt a x\nx1 x x x {NFET} w=0.42 l=0.15\n.ends\n", "3 terminals"),
    (f".subckt a x\nx1 x x x x {NFET} w=wide l=0.15\n.ends\n", "is not a number"),
])
def test_flatten_refuses_what_it_cannot_draw(tmp_path, sky130, text, message):
    subcircuits = logic.read_subcircuits([write(tmp_path, text)])
    with pytest.raises(KitError, match=message):
        logic.flatten(subcircuits, "a", sky130)


@pytest.mark.parametrize("text, message", [
    (".subckt a x\nx1 x y z\n", "has no .ends"),
    (".ends\n", ".ends without .subckt"),
    ("x1 a b c\n", "outside a subcircuit"),
    ("+ a b\n", "continuation line opens"),
    (".subckt a x\n.subckt b y\n.ends\n", "inside .subckt"),
])
def test_reader_refuses_a_garbled_file(tmp_path, text, message):
    with pytest.raises(KitError, match=message):
        logic.read_subcircuits([write(tmp_path, text)])


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(KitError, match="cannot be read"):
        logic.read_subcircuits([tmp_path / "absent.spice"])


def test_flatten_refuses_a_missing_cell(tmp_path, sky130):
    with pytest.raises(KitError, match="no subcircuit nokit_cell"):
        logic.flatten(logic.read_subcircuits([write(tmp_path, INVERTERS)]), "nokit_cell", sky130)


# ----------------------------------------------------------------------------
# Placement and routing
# ----------------------------------------------------------------------------

def test_chain_shares_diffusion_where_a_net_continues():
    fingers = [transistor("a", "nfet", "y", "g1", "vss"), transistor("b", "nfet", "z", "g2", "vss"),
               transistor("c", "nfet", "p", "g3", "q")]
    islands = logic.chain(fingers)
    assert [[f.transistor.name for f in island] for island in islands] in ([["a", "b"], ["c"]], [["b", "a"], ["c"]],
                                                                             [["c"], ["a", "b"]], [["c"], ["b", "a"]])
    for island in islands:
        for left, right in zip(island, island[1:]):
            assert left.right == right.left


def test_chain_breaks_diffusion_between_widths():
    islands = logic.chain([transistor("a", "nfet", "y", "g", "vss"), transistor("b", "nfet", "z", "g", "vss", w=0.84)])
    assert len(islands) == 2


def half_with(spans):
    half = logic.Half("nfet", "vss")
    for net, xs in spans.items():
        for x in xs:
            half.terminals.append((x, net, None, None))
    return half


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_tracks_are_shared_at_the_metal_space_and_not_below_it(order):
    reach = 2 * logic.REACH + 0.14
    xs = {"a": [0.0, 1.0], "b": [1.0 + reach, 3.0]}
    half = half_with({net: xs[net] for net in order})
    logic.pack_tracks(half, [])
    assert half.count == 1
    xs["b"][0] -= 0.005
    half = half_with({net: xs[net] for net in order})
    logic.pack_tracks(half, [])
    assert half.count == 2 and half.tracks["a"] != half.tracks["b"]


def test_rail_net_takes_no_track():
    half = half_with({"vss": [0.0, 5.0], "a": [1.0, 2.0]})
    logic.pack_tracks(half, [])
    assert set(half.tracks) == {"a"}


def test_columns_at_one_place_conflict_only_where_their_halves_overlap():
    placed = [logic.Column("a", 1.0, 2, 4, [])]
    assert not logic.free(placed, 1.0, 4, 6)
    assert not logic.free(placed, 1.0 + logic.TRACK - 0.005, 0, 2)
    assert logic.free(placed, 1.0 + logic.TRACK, 0, 9)
    assert logic.free(placed, 1.0, 5, 9)
    assert logic.free(placed, 1.0, 0, 1)


def test_a_row_refuses_a_body_off_its_rail(sky130, layout):
    cell = layout.create_cell("top")
    wrong = logic.Transistor("x", "pfet", "y", "a", "vdd", "vss", 0.84, 0.15, "u")
    with pytest.raises(KitError, match="body on vss"):
        logic.layout_rows(sky130, layout, cell, [wrong], [["u"]], loader.RAILS, [], 0.0, 0.0, None)


def test_a_row_refuses_a_unit_left_out_of_the_plan(sky130, layout):
    cell = layout.create_cell("top")
    with pytest.raises(KitError, match="units not placed: v"):
        logic.layout_rows(sky130, layout, cell, [transistor("x", "nfet", "y", "a", "vss", unit="v")], [["u"]],
                          loader.RAILS, [], 0.0, 0.0, None)


def test_no_free_column_fails(sky130, layout):
    cell = layout.create_cell("top")
    pair = [transistor("n", "nfet", "y", "a", "vss"), logic.Transistor("p", "pfet", "y", "a", "vdd", "vdd", 0.84, 0.15, "u")]
    blocked = [logic.Column(f"b{k}", round(k * 0.1, 3), -1, 10, []) for k in range(300)]
    with pytest.raises(KitError, match="no free column"):
        logic.layout_rows(sky130, layout, cell, pair, [["u"]], loader.RAILS, blocked, 0.0, 0.0, 20.0)


# ----------------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------------

def devices_drawn(layout, cell):
    """Transistor instances by kind, counted through the hierarchy."""
    found = collections.Counter()
    for inst in cell.begin_instances_rec():
        name = inst.inst_cell().name
        if name.startswith(("nfet_", "pfet_")):
            found[name.split("_")[0]] += 1
    return found


@pytest.mark.parametrize("name, build", [("shift_stage", loader.stage_build), ("loader", loader.loader_build)])
def test_every_schematic_finger_is_drawn_once(root, sky130, name, build):
    schematic = root / "schematics" / "sky130" / f"{name}.spice"
    files = [schematic] if name == "shift_stage" else [schematic.parent / "shift_stage.spice", schematic]
    _, transistors, _ = logic.flatten(logic.read_subcircuits(files), name, sky130)
    layout, cell = build(sky130, schematic)
    assert devices_drawn(layout, cell) == collections.Counter(t.kind for t in transistors)


def labels(layout, cell):
    found = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.add(shape.text.string)
    return found


def test_stage_and_store_label_their_ports_in_the_top_cell(root, sky130):
    layout, cell = loader.stage_build(sky130, root / "schematics/sky130/shift_stage.spice")
    assert labels(layout, cell) == set(loader.STAGE_PORTS)
    layout, cell = loader.store_build(sky130, root / "schematics/sky130/weight_store.spice")
    assert labels(layout, cell) == set(loader.STORE_PORTS)
    layout, cell = loader.loader_build(sky130, root / "schematics/sky130/loader.spice")
    assert labels(layout, cell) == set(loader.LOADER_PORTS)


def test_loader_refuses_a_unit_with_no_place(root, sky130, tmp_path):
    folder = tmp_path / "sky130"
    folder.mkdir()
    for name in ("shift_stage", "sram_bitcell", "sram_array_8x8"):
        (folder / f"{name}.spice").write_text((root / "schematics/sky130" / f"{name}.spice").read_text())
    text = (root / "schematics/sky130/loader.spice").read_text()
    (folder / "loader.spice").write_text(text.replace("xoutb  dn", "xextra dn"))
    layout = db.Layout()
    layout.dbu = 0.001
    with pytest.raises(KitError, match="xextra have no place"):
        loader.draw_loader(sky130, layout, folder)
