# ----------------------------------------------------------------------------
# test_tab_neuron.py  Neuron layout from its schematic
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from goplin import build, kits, netlist
from goplin.cells import tab_neuron
from goplin.kits import KitError

SCHEMATIC = "schematics/sky130/tab_neuron.spice"
KITS      = ["sky130", "sg13g2"]


def gate_areas(layout, cell, kit):
    gates = db.Region(cell.begin_shapes_rec(kit.layer(layout, "poly"))) & \
        db.Region(cell.begin_shapes_rec(kit.layer(layout, "diff")))
    return sorted(round(polygon.area() * layout.dbu ** 2, 4) for polygon in gates.each())


@pytest.mark.parametrize("kit_name", KITS)
def test_build_twice_gives_the_same_bytes(kit_name, root, tmp_path):
    kit = kits.load(kit_name)
    paths = []
    for k in range(2):
        layout, cell = tab_neuron.build(kit, root / f"schematics/{kit_name}/tab_neuron.spice")
        path = tmp_path / f"build{k}" / "tab_neuron.gds"
        build.write_gds(layout, cell, path)
        paths.append(path)
    assert paths[0].read_bytes() == paths[1].read_bytes()


@pytest.mark.parametrize("kit_name", KITS)
def test_every_port_is_labelled_on_metal_in_the_top_cell(kit_name, root):
    kit = kits.load(kit_name)
    layout, cell = tab_neuron.build(kit, root / f"schematics/{kit_name}/tab_neuron.spice")
    found = {}
    for metal in kit.metal_stack():
        drawn = db.Region(cell.begin_shapes_rec(kit.layer(layout, metal)))
        for shape in cell.shapes(kit.layer(layout, metal, "label")).each():
            point = shape.text_trans.disp
            assert drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() > 0, shape.text_string
            found[shape.text_string] = metal
    assert sorted(found) == sorted(tab_neuron.PORTS)


def test_sizes_follow_the_schematic(sky130, root, tmp_path):
    text = (root / SCHEMATIC).read_text()
    devices, _ = netlist.read(root / SCHEMATIC, "tab_neuron", sky130.models.values())
    layout, cell = tab_neuron.build(sky130, root / SCHEMATIC)
    active = sum(d.w * d.l * d.m for d in devices.values())
    drawn = sum(gate_areas(layout, cell, sky130))
    assert drawn > active  # the dummies come on top

    # wider sigmoid fingers in a copy of the schematic
    old = devices["m3a"].w
    changed = tmp_path / "tab_neuron.spice"
    lines = []
    for line in text.splitlines():
        if line.startswith(("xm3a", "xm3b")):
            line = line.replace(f"w={old:g} ", f"w={old + 1:g} ")
        lines.append(line)
    changed.write_text("\n".join(lines) + "\n")
    layout2, cell2 = tab_neuron.build(sky130, changed)
    grown = sum(gate_areas(layout2, cell2, sky130)) - drawn
    # four sigmoid fingers and its two dummies each grow by 1 um of width
    assert grown == pytest.approx(6 * 1.0 * devices["m3a"].l, abs=1e-3)


def test_port_order_is_checked(sky130, root, tmp_path):
    text = (root / SCHEMATIC).read_text().replace(".subckt tab_neuron vdd vss", ".subckt tab_neuron vss vdd")
    path = tmp_path / "tab_neuron.spice"
    path.write_text(text)
    with pytest.raises(KitError, match="ports"):
        tab_neuron.build(sky130, path)


def test_missing_device_is_refused(sky130, root, tmp_path):
    text = "\n".join(line for line in (root / SCHEMATIC).read_text().splitlines() if not line.startswith("xm3b"))
    path = tmp_path / "tab_neuron.spice"
    path.write_text(text + "\n")
    with pytest.raises(KitError, match="m3b"):
        tab_neuron.build(sky130, path)


def test_unequal_pair_is_refused(sky130, root, tmp_path):
    text = (root / SCHEMATIC).read_text().replace("xm1x  n1    vx      sx  vss sky130_fd_pr__nfet_01v8 w=1 ",
                                                  "xm1x  n1    vx      sx  vss sky130_fd_pr__nfet_01v8 w=2 ")
    path = tmp_path / "tab_neuron.spice"
    path.write_text(text)
    with pytest.raises(KitError, match="differ in size"):
        tab_neuron.build(sky130, path)


def test_missing_schematic_fails(sky130, tmp_path):
    with pytest.raises(netlist.SchematicError):
        tab_neuron.build(sky130, tmp_path / "none.spice")


def test_build_command_reports_area(root, tmp_path, capsys):
    assert build.main(["--root", str(root), "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "tab_neuron" in out and "um2" in out
    for kit_name in KITS:
        assert (tmp_path / kit_name / "gds" / "tab_neuron.gds").exists()


def test_build_command_with_unknown_kit(root, tmp_path, capsys):
    assert build.main(["--root", str(root), "--out", str(tmp_path), "--kit", "nokit"]) == 1
    assert "sky130" in capsys.readouterr().err


def test_ringed_device_schematic_must_hold_one_device(sky130, root, tmp_path):
    from goplin.cells import primitive_cells
    text = (root / "schematics/sky130/guard_ring.spice").read_text()
    path = tmp_path / "guard_ring.spice"
    path.write_text(text.replace(".ends", "xm2 d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2\n.ends"))
    with pytest.raises(KitError, match="one device"):
        primitive_cells.guard_ring_cell(sky130, path)
