# ----------------------------------------------------------------------------
# test_guard_ring_rule.py  Tests of the guard-ring rule command
# ----------------------------------------------------------------------------

import importlib.util
import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from goplin import kits
from goplin.primitives.current_mirror import current_mirror
from goplin.primitives.diff_pair import diff_pair
from goplin.primitives.guard_ring import SIDES, enclose, guard_ring

ROOT      = pathlib.Path(__file__).resolve().parents[1]
RULE_PATH = ROOT / "rules" / "guard_ring.py"
MARGIN    = 0.3      # device cell to ring, um
GRID      = 0.005    # SKY130 grid, um
BAR       = 0.41     # tap bar width, um
KNOWN_KIT = "sky130"
KITS      = ("sky130", "sg13g2")


def load_rule():
    spec = importlib.util.spec_from_file_location("guard_ring_rule", RULE_PATH)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


rule = load_rule()


@pytest.fixture
def kit():
    return kits.load(KNOWN_KIT)


@pytest.fixture(params=KITS)
def each_kit(request):
    return kits.load(request.param)


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def place(parent, child, x=0.0, y=0.0):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))


def group(kit, layout, kind, tap, name, w=1.0, l=0.5):
    """A one-finger device in its own cell, ringed by a guard_ring of tap unless tap is None."""
    device = kit.mosfet(layout, kind, w, l, 1)
    cell = layout.create_cell(name)
    place(cell, device.cell)
    ring = None
    if tap is not None:
        box = device.cell.dbbox().enlarged(MARGIN, MARGIN)
        ring = guard_ring(kit, layout, tap, box, name=f"{name}_ring")
        place(cell, ring.cell)
    return cell, device, ring


def gate_centre(device, x=0.0, y=0.0):
    return x + device.gates[0], y + device.w / 2


def shape(kit, layout, cell, layer, box):
    cell.shapes(kit.layer(layout, layer)).insert(box)


def ring_bars(hole, width=BAR):
    return {
        "bottom": db.DBox(hole.left - width, hole.bottom - width, hole.right + width, hole.bottom),
        "top":    db.DBox(hole.left - width, hole.top, hole.right + width, hole.top + width),
        "left":   db.DBox(hole.left - width, hole.bottom, hole.left, hole.top),
        "right":  db.DBox(hole.right, hole.bottom, hole.right + width, hole.top),
    }


def raw_ring(kit, layout, cell, tap, bars):
    """Tap bars with their implant; an n-tap ring gets n-well under its bars only, so its inside stays p-substrate."""
    implant = "psdm" if tap == "ptap" else "nsdm"
    for bar in bars:
        shape(kit, layout, cell, "tap", bar)
        shape(kit, layout, cell, implant, bar)
        if tap == "ntap":
            shape(kit, layout, cell, "nwell", bar)


def raw_nfet(kit, layout, cell, gate):
    """An nfet whose poly over diff is exactly gate."""
    diffusion = db.DBox(gate.left - 0.3, gate.bottom, gate.right + 0.3, gate.top)
    shape(kit, layout, cell, "diff", diffusion)
    shape(kit, layout, cell, "poly", db.DBox(gate.left, gate.bottom - 0.13, gate.right, gate.top + 0.13))
    shape(kit, layout, cell, "nsdm", diffusion.enlarged(0.125, 0.125))


def write(layout, tmp_path, name="top.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(RULE_PATH), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def kinds(result):
    return [miss.kind for miss in result.unringed]


# ----------------------------------------------------------------------------
# Ringed devices
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, tap", [("nfet", "ptap"), ("pfet", "ntap")])
def test_ringed_device_passes(each_kit, tmp_path, kind, tap):
    layout = new_layout()
    group(each_kit, layout, kind, tap, "top")
    path = write(layout, tmp_path)

    result = rule.check(path, each_kit)
    assert result.passed, [miss.line() for miss in result.unringed]
    assert result.devices == 1
    assert result.unringed == []

    process = run(path, "--kit", each_kit.name)
    assert process.returncode == 0, process.stderr
    assert process.stdout.splitlines() == [
        "GUARD RING PASS: 1 devices, each inside a closed ring of the matching tap"]


def test_ringed_rows_pass(kit, tmp_path):
    layout = new_layout()
    pair = diff_pair(kit, layout, "nfet", 1.0, 0.5, 2,
                     {"a": ("tail", "inp", "outn"), "b": ("tail", "inn", "outp")})
    mirror = current_mirror(kit, layout, "pfet", 1.0, 1.0, 2, "vdd", "ref", ["out"])
    pair_group = enclose(kit, layout, pair, "ptap", "vss", "pair_group")
    mirror_group = enclose(kit, layout, mirror, "ntap", "vdd", "mirror_group")
    top = layout.create_cell("top")
    place(top, pair_group.cell)
    place(top, mirror_group.cell, 0.0, 12.0)
    path = write(layout, tmp_path)

    result = rule.check(path, kit)
    assert result.passed, [miss.line() for miss in result.unringed]
    assert result.devices == pair.fingers + mirror.fingers


def test_nested_rings_pass(kit, tmp_path):
    layout = new_layout()
    inner, device, ring = group(kit, layout, "nfet", "ptap", "inner")
    outer = guard_ring(kit, layout, "ptap", ring.diffusion.enlarged(1.0, 1.0), name="outer_ring")
    top = layout.create_cell("top")
    place(top, inner)
    place(top, outer.cell)
    path = write(layout, tmp_path)

    result = rule.check(path, kit)
    assert result.passed
    assert result.devices == 1


# ----------------------------------------------------------------------------
# Missing and broken rings
# ----------------------------------------------------------------------------

def test_unringed_nfet_fails(each_kit, tmp_path):
    layout = new_layout()
    _, device, _ = group(each_kit, layout, "nfet", None, "top")
    path = write(layout, tmp_path)

    result = rule.check(path, each_kit)
    assert not result.passed
    assert result.devices == 1
    x, y = gate_centre(device)
    assert result.unringed == [rule.Miss("nfet", pytest.approx(x), pytest.approx(y))]

    process = run(path, "--kit", each_kit.name)
    assert process.returncode == 1
    assert process.stdout.splitlines() == [
        f"unringed nfet at ({x:.3f}, {y:.3f})",
        "GUARD RING FAIL: 1 of 1 devices are not inside a closed ring of the matching tap"]


@pytest.mark.parametrize("side", SIDES)
def test_ring_with_bar_deleted_fails(each_kit, tmp_path, side):
    layout = new_layout()
    _, _, ring = group(each_kit, layout, "nfet", "ptap", "top")
    bar = layout.cell(f"{ring.cell.name}_{side}")
    layout.delete_cell(bar.cell_index())
    path = write(layout, tmp_path)

    result = rule.check(path, each_kit)
    assert not result.passed
    assert kinds(result) == ["nfet"]


def test_bars_meeting_at_corner_fail(kit, tmp_path):
    layout = new_layout()
    top = layout.create_cell("top")
    raw_ring(kit, layout, top, "ptap", [
        db.DBox(0.0, 0.0, 5.0, BAR),
        db.DBox(5.0 - BAR, BAR, 5.0, 5.0),
        db.DBox(0.0, 5.0 - BAR, 5.0 - BAR, 5.0),
        db.DBox(-BAR, BAR, 0.0, 5.0 - BAR),
    ])
    raw_nfet(kit, layout, top, db.DBox(2.25, 2.0, 2.75, 3.0))
    path = write(layout, tmp_path)

    result = rule.check(path, kit)
    assert kinds(result) == ["nfet"]


def test_nfet_in_ntap_ring_fails(kit, tmp_path):
    layout = new_layout()
    top = layout.create_cell("top")
    hole = db.DBox(0.0, 0.0, 5.0, 5.0)
    raw_ring(kit, layout, top, "ntap", ring_bars(hole).values())
    raw_nfet(kit, layout, top, db.DBox(2.25, 2.0, 2.75, 3.0))
    path = write(layout, tmp_path)

    result = rule.check(path, kit)
    assert result.devices == 1
    assert result.unringed == [rule.Miss("nfet", 2.5, 2.5)]


def test_nfet_under_ntap_ring_well_is_unclassified(each_kit, tmp_path):
    # The primitive fills an n-tap ring with n-well, so the nfet gate sits in n-well.
    layout = new_layout()
    group(each_kit, layout, "nfet", "ntap", "top")
    path = write(layout, tmp_path)

    result = rule.check(path, each_kit)
    assert kinds(result) == ["unclassified"]
    assert result.unringed[0].line().startswith("unclassified gate at (")


def test_pfet_in_ptap_ring_fails(each_kit, tmp_path):
    layout = new_layout()
    _, device, _ = group(each_kit, layout, "pfet", "ptap", "top")
    path = write(layout, tmp_path)

    result = rule.check(path, each_kit)
    x, y = gate_centre(device)
    assert result.unringed == [rule.Miss("pfet", pytest.approx(x), pytest.approx(y))]


@pytest.mark.parametrize("ringed_x, unringed_x", [(0.0, 20.0), (20.0, 0.0)], ids=["ringed_left", "ringed_right"])
def test_one_of_two_groups_unringed(kit, tmp_path, ringed_x, unringed_x):
    layout = new_layout()
    ringed, _, _ = group(kit, layout, "nfet", "ptap", "ringed")
    unringed, device, _ = group(kit, layout, "nfet", None, "unringed")
    top = layout.create_cell("top")
    place(top, ringed, ringed_x)
    place(top, unringed, unringed_x)
    path = write(layout, tmp_path)

    result = rule.check(path, kit)
    assert result.devices == 2
    x, y = gate_centre(device, unringed_x)
    assert result.unringed == [rule.Miss("nfet", pytest.approx(x), pytest.approx(y))]

    process = run(path, "--kit", KNOWN_KIT)
    assert process.returncode == 1
    assert process.stdout.splitlines()[-1] == (
        "GUARD RING FAIL: 1 of 2 devices are not inside a closed ring of the matching tap")


# ----------------------------------------------------------------------------
# Gate at the ring edge
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("overlap, passes", [
    (-GRID, True),      # one grid step inside the hole
    (0.0,   True),      # gate edge on the inner ring edge
    (GRID,  False),     # one grid step over the ring bar
    (0.25,  False),     # gate across the inner ring edge
], ids=["inside", "touching", "outside", "straddling"])
def test_gate_at_ring_edge(kit, tmp_path, overlap, passes):
    layout = new_layout()
    top = layout.create_cell("top")
    hole = db.DBox(0.0, 0.0, 5.0, 5.0)
    raw_ring(kit, layout, top, "ptap", ring_bars(hole).values())
    gate = db.DBox(2.25, 4.0 + overlap, 2.75, hole.top + overlap)
    raw_nfet(kit, layout, top, gate)
    path = write(layout, tmp_path)

    result = rule.check(path, kit)
    assert result.devices == 1
    assert result.passed is passes
    if not passes:
        centre = gate.center()
        assert result.unringed == [rule.Miss("nfet", pytest.approx(centre.x), pytest.approx(centre.y))]


# ----------------------------------------------------------------------------
# Inputs that cannot be judged
# ----------------------------------------------------------------------------

def test_missing_gds_fails(each_kit, tmp_path):
    path = tmp_path / "absent.gds"
    with pytest.raises(rule.GuardRingError, match="no such GDS file"):
        rule.check(path, each_kit)

    process = run(path, "--kit", each_kit.name)
    assert process.returncode == 2
    assert process.stdout == ""
    assert "no such GDS file" in process.stderr


def test_garbled_gds_fails(kit, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(4096))
    with pytest.raises(rule.GuardRingError, match="not a GDS file"):
        rule.check(path, kit)

    process = run(path, "--kit", KNOWN_KIT)
    assert process.returncode == 2
    assert "PASS" not in process.stdout


def test_truncated_gds_fails(kit, tmp_path):
    layout = new_layout()
    group(kit, layout, "nfet", "ptap", "top")
    path = write(layout, tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(rule.GuardRingError, match="unreadable GDS"):
        rule.check(path, kit)


def test_cell_without_devices_fails(kit, tmp_path):
    layout = new_layout()
    guard_ring(kit, layout, "ptap", db.DBox(0.0, 0.0, 5.0, 5.0), name="top")
    path = write(layout, tmp_path)
    with pytest.raises(rule.GuardRingError, match="no MOS devices"):
        rule.check(path, kit)

    process = run(path, "--kit", KNOWN_KIT)
    assert process.returncode == 2
    assert "no MOS devices" in process.stderr


def test_top_cell_ambiguous_or_missing_fails(kit, tmp_path):
    layout = new_layout()
    group(kit, layout, "nfet", "ptap", "first")
    group(kit, layout, "nfet", None, "second")
    path = write(layout, tmp_path)
    with pytest.raises(rule.GuardRingError, match="2 top cells"):
        rule.check(path, kit)
    with pytest.raises(rule.GuardRingError, match="no cell named 'third'"):
        rule.check(path, kit, cell="third")

    assert rule.check(path, kit, cell="first").passed
    process = run(path, "--kit", KNOWN_KIT, "--cell", "second")
    assert process.returncode == 1


def test_unknown_kit_names_known_kits(tmp_path):
    layout = new_layout()
    group(kits.load(KNOWN_KIT), layout, "nfet", "ptap", "top")
    path = write(layout, tmp_path)
    with pytest.raises(kits.UnknownKit, match=f"known kits are {KNOWN_KIT}"):
        rule.check(path, "nokit")

    process = run(path, "--kit", "nokit")
    assert process.returncode == 2
    assert process.stdout == ""
    assert "unknown kit 'nokit'" in process.stderr
    assert KNOWN_KIT in process.stderr


def test_kit_without_tap_layer_fails(kit, tmp_path):
    layout = new_layout()
    group(kit, layout, "nfet", "ptap", "top")
    path = write(layout, tmp_path)
    kit.layers = {name: pair for name, pair in kit.layers.items() if name != "tap"}
    with pytest.raises(rule.GuardRingError, match="no layer 'tap'"):
        rule.check(path, kit)


# The tail's reference diode is four units of two fingers, and SG13G2 adds four cascodes of two
# fingers in two more rows.
FINGERS_AND_ROWS = {"sky130": (30, 6), "sg13g2": (38, 8)}


def test_neuron_counts_every_finger_and_dummy(each_kit, tmp_path):
    """Every finger of the schematic, and two dummies in each row of the neuron."""
    from goplin import build, netlist
    from goplin.cells import tab_neuron
    schematic = ROOT / "schematics" / each_kit.name / "tab_neuron.spice"
    layout, cell = tab_neuron.build(each_kit, schematic)
    path = tmp_path / "tab_neuron.gds"
    build.write_gds(layout, cell, path)
    result = rule.check(str(path), each_kit)
    devices, _ = netlist.read(schematic, "tab_neuron", each_kit.models.values(), each_kit.capacitors.values())
    fingers, rows = FINGERS_AND_ROWS[each_kit.name]
    assert sum(device.m for device in devices.values() if isinstance(device, netlist.Mos)) == fingers
    assert result.devices == fingers + 2 * rows
    assert result.passed, [miss.line() for miss in result.unringed]


# ----------------------------------------------------------------------------
# SG13G2 bodies
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind, tap", [("nfet", "ntap"), ("pfet", "ptap")])
def test_sg13g2_device_in_ring_of_the_other_tap_fails(sg13g2, tmp_path, kind, tap):
    # Kit bars carry their own well, so the inside of an n-tap ring stays p-substrate.
    layout = new_layout()
    top = layout.create_cell("top")
    hole = db.DBox(0.0, 0.0, 5.0, 5.0)
    for side, bar in ring_bars(hole, sg13g2.rules["tap_width"]).items():
        place(top, sg13g2.tap(layout, tap, bar, name=f"bar_{side}").cell)
    device = sg13g2.mosfet(layout, kind, 1.0, 0.5, 1)
    x, y = 2.0, 2.0
    place(top, device.cell, x, y)
    path = write(layout, tmp_path)

    result = rule.check(path, sg13g2)
    assert result.devices == 1
    gx, gy = gate_centre(device, x, y)
    assert result.unringed == [rule.Miss(kind, pytest.approx(gx), pytest.approx(gy))]
