# ----------------------------------------------------------------------------
# test_schematics.py  Neuron schematics of both kits agree
# ----------------------------------------------------------------------------

import random

import pytest

from goplin import kits, netlist
from goplin.cells import tab_neuron

KITS = ("sky130", "sg13g2")
CELL = "tab_neuron"


def schematic(root, kit_name):
    return root / "schematics" / kit_name / f"{CELL}.spice"


def read(root, kit_name):
    """Devices as (polarity, drain, gate, source, bulk) by name, and the ports in order."""
    kit = kits.load(kit_name)
    polarity = {model: kind for kind, model in (kit.models | kit.capacitors).items()}
    devices, ports = netlist.read(schematic(root, kit_name), CELL, kit.models.values(), kit.capacitors.values())
    wiring = {}
    for name, device in devices.items():
        if isinstance(device, netlist.Mos):
            wiring[name] = (polarity[device.model], device.drain, device.gate, device.source, device.bulk)
        else:
            wiring[name] = (polarity[device.model], device.top, device.bottom)
    return wiring, ports


# ----------------------------------------------------------------------------
# Both kits
# ----------------------------------------------------------------------------

def test_neuron_ports_are_the_same_in_both_kits(root):
    ports = [read(root, kit_name)[1] for kit_name in KITS]
    assert ports[0] == ports[1]
    assert ports[0] == tab_neuron.PORTS


def test_neuron_devices_are_wired_alike_in_both_kits(root):
    wiring = [read(root, kit_name)[0] for kit_name in KITS]
    assert sorted(wiring[0]) == sorted(wiring[1])
    assert len(wiring[0]) == 13
    for name in wiring[0]:
        assert wiring[0][name] == wiring[1][name], name


def test_neuron_bulks_follow_polarity(root):
    for kit_name in KITS:
        for name, (kind, *terminals) in read(root, kit_name)[0].items():
            if kind == "mim":
                assert terminals == ["avg", "vss"], (kit_name, name)
                continue
            bulk = terminals[-1]
            assert bulk == ("vss" if kind == "nfet" else "vdd"), (kit_name, name)


# ----------------------------------------------------------------------------
# Inputs that cannot be read
# ----------------------------------------------------------------------------

DECK = """* pair
.subckt pair vdd vss inp out
xm1  out  inp  vss  vss  sg13_lv_nmos w=1u l=0.5u m=2
xm2  out  out  vdd  vdd  sg13_lv_pmos w=1u l=0.5u m=2
.ends
"""


def models():
    return kits.load("sg13g2").models.values()


def write(tmp_path, text, name="pair.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_deck_is_read(tmp_path):
    devices, ports = netlist.read(write(tmp_path, DECK), "pair", models())
    assert ports == ["vdd", "vss", "inp", "out"]
    assert devices["m2"] == netlist.Mos("m2", "sg13_lv_pmos", "out", "out", "vdd", "vdd", 1.0, 0.5, 2)


def test_missing_schematic_is_refused(tmp_path):
    with pytest.raises(netlist.SchematicError, match="absent.spice"):
        netlist.read(tmp_path / "absent.spice", "pair", models())


def test_schematic_without_the_cell_is_refused(tmp_path):
    with pytest.raises(netlist.SchematicError, match="no subcircuit other"):
        netlist.read(write(tmp_path, DECK), "other", models())


# An empty value followed by another parameter (l= m=2) makes KLayout's reader allocate until
# it runs out of memory, so the reader's own check must refuse it first.
@pytest.mark.parametrize("old, new, words", [
    ("l=0.5u m=2\n", "l=0.5u m=\n", "no value"),
    ("l=0.5u m=2\n", "l= m=2\n", "no value"),
    ("w=1u l=0.5u", "l=0.5u", "w is missing"),
    ("out  inp  vss  vss", "out  inp  vss", "3 terminals"),
    ("l=0.5u m=2\n", "l=0.5u m=1.5\n", "whole number"),
], ids=["empty_value", "empty_value_before_another", "no_width", "three_terminals", "fractional_m"])
def test_garbled_device_line_is_refused(tmp_path, old, new, words):
    path = write(tmp_path, DECK.replace(old, new, 1))
    with pytest.raises(netlist.SchematicError, match=words):
        netlist.read(path, "pair", models())


def test_binary_schematic_is_refused(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(random.Random(7).randbytes(2048))
    with pytest.raises(netlist.SchematicError, match="binary.spice"):
        netlist.read(path, "pair", models())


def test_truncated_schematic_is_refused(tmp_path):
    path = write(tmp_path, DECK[:DECK.index("xm2")])
    with pytest.raises(netlist.SchematicError):
        netlist.read(path, "pair", models())


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

CAPACITOR = DECK.replace(".ends", "xc1  out  vss  cap_cmim w=20u l=15u\n.ends")


def test_capacitor_is_read_with_its_plates(tmp_path):
    kit = kits.load("sg13g2")
    devices, _ = netlist.read(write(tmp_path, CAPACITOR), "pair", kit.models.values(), kit.capacitors.values())
    assert devices["c1"] == netlist.Capacitor("c1", "cap_cmim", "out", "vss", 20.0, 15.0, 1)
    assert isinstance(devices["m1"], netlist.Mos)


@pytest.mark.parametrize("old, new, words", [
    ("xc1  out  vss", "xc1  out", "1 terminals, not 2"),
    ("w=20u l=15u", "w=20u", "c1 l is missing"),
], ids=["one_terminal", "no_length"])
def test_garbled_capacitor_line_is_refused(tmp_path, old, new, words):
    kit = kits.load("sg13g2")
    with pytest.raises(netlist.SchematicError, match=words):
        netlist.read(write(tmp_path, CAPACITOR.replace(old, new)), "pair", kit.models.values(), kit.capacitors.values())


def test_call_of_another_model_is_refused(tmp_path):
    kit = kits.load("sg13g2")
    path = write(tmp_path, DECK.replace(".ends", "xc1  out  vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=15 m=1\n.ends"))
    with pytest.raises(netlist.SchematicError, match="c1 calls sky130_fd_pr__cap_mim_m3_1"):
        netlist.read(path, "pair", kit.models.values(), kit.capacitors.values())

