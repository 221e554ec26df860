# ----------------------------------------------------------------------------
# test_schematics.py  Schematics of both kits agree
# ----------------------------------------------------------------------------

import random
import re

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


# The SG13G2 tail mirror carries a cascode on the reference and on each copy; SKY130 has none.
CASCODES = {"sg13g2": ("mcb", "mcx", "mcy", "mcs"), "sky130": ()}


def without_cascodes(wiring, names):
    """The wiring with each named cascode shorted from drain to source and removed.

    Each cascode must be an nfet whose gate is on ibias, which no other device touches, and whose
    source is the drain of one device, or of parallel units wired alike, and no other device's
    drain or source. Gates may sit on it.
    """
    original = dict(wiring)
    wiring = dict(wiring)
    for name in names:
        if name not in original:
            raise AssertionError(f"cascode {name} is not in the schematic")
    for name in names:
        kind, drain, gate, source, bulk = wiring.pop(name)
        if kind != "nfet" or gate != "ibias":
            raise AssertionError(f"cascode {name} is a {kind} with its gate on {gate}, not an nfet on ibias")
        shared = [other for other in names if other != name and original[other][3] == source]
        below = [other for other, (kind, *terminals) in original.items()
                 if other not in names and kind != "mim" and terminals[0] == source]
        beside = [other for other, (kind, *terminals) in original.items() if other not in names
                  and source in (terminals if kind == "mim" else terminals[2:3])]
        parallel = len({original[other] for other in below}) == 1
        if shared or beside or not parallel:
            raise AssertionError(f"cascode {name} stands on {below or 'no device'} beside {shared + beside or 'nothing'}, "
                                 f"not on one device's drain alone")
        for other, terminals in wiring.items():
            wiring[other] = tuple(drain if net == source else net for net in terminals)
    touching = [other for other, terminals in original.items() if other not in names and "ibias" in terminals[1:]]
    if names and touching:
        raise AssertionError(f"ibias, the gate of the cascodes, also reaches {', '.join(touching)}")
    return wiring


def differences(first, second):
    """Names whose wiring differs between two kits' devices, or that only one holds."""
    return sorted(name for name in set(first) | set(second) if first.get(name) != second.get(name))


def test_neuron_devices_are_wired_alike_in_both_kits_but_for_the_cascodes(root):
    wiring = {kit_name: without_cascodes(read(root, kit_name)[0], CASCODES[kit_name]) for kit_name in KITS}
    assert differences(wiring["sky130"], wiring["sg13g2"]) == []
    assert len(wiring["sky130"]) == 16


def test_cascodes_are_the_only_devices_that_one_kit_holds(root):
    names = {kit_name: set(read(root, kit_name)[0]) for kit_name in KITS}
    assert names["sg13g2"] - names["sky130"] == set(CASCODES["sg13g2"])
    assert names["sky130"] <= names["sg13g2"]


# A change to any other device must still show as a difference.
@pytest.mark.parametrize("old, new, changed", [
    ("xm2y  avg   avg     sy", "xm2y  avg   avg     sx", ["m2y"]),
    ("xmcs  ss    ibias   cs ", "xmcs  ihid  ibias   cs ", ["mts"]),
], ids=["buffer_source", "cascode_drain"])
def test_other_differences_are_found(root, tmp_path, old, new, changed):
    text = schematic(root, "sg13g2").read_text()
    assert old in text
    path = schematic(tmp_path, "sg13g2")
    path.parent.mkdir(parents=True)
    path.write_text(text.replace(old, new, 1))
    sky130 = without_cascodes(read(root, "sky130")[0], ())
    sg13g2 = without_cascodes(read(tmp_path, "sg13g2")[0], CASCODES["sg13g2"])
    assert differences(sky130, sg13g2) == changed


@pytest.mark.parametrize("old, new, words", [
    ("xmcx  sx    ibias   cx ", "xmcx  sx    vx      cx ", "gate on vx"),
    ("xmcy  sy    ibias   cy ", "xmcy  sy    ibias   cx ", "not on one device"),
    ("xmb2  nb    nb      nbm", "xmb2  nb    nb      vss", r"stands on \['mb1', 'mb2'\]"),
    ("xmty  cy    nb ", "xmty  cy    ibias ", "also reaches mty"),
    ("xm3b  ihidb vsysoff ss", "xm3b  ihidb vsysoff cs", r"beside \['m3b'\]"),
], ids=["cascode_gate", "two_cascodes_on_one_copy", "reference_on_units_wired_apart", "bottom_gate_on_cascode_gate",
        "sigmoid_on_cascode_source"])
def test_misplaced_cascode_is_refused(root, tmp_path, old, new, words):
    path = schematic(tmp_path, "sg13g2")
    path.parent.mkdir(parents=True)
    path.write_text(schematic(root, "sg13g2").read_text().replace(old, new, 1))
    with pytest.raises(AssertionError, match=words):
        without_cascodes(read(tmp_path, "sg13g2")[0], CASCODES["sg13g2"])


def test_missing_cascode_is_refused(root):
    with pytest.raises(AssertionError, match="cascode mcq is not in the schematic"):
        without_cascodes(read(root, "sg13g2")[0], ("mcq",))


def test_neuron_bulks_follow_polarity(root):
    for kit_name in KITS:
        for name, (kind, *terminals) in read(root, kit_name)[0].items():
            if kind == "mim":
                assert terminals == ["avg", "vss"], (kit_name, name)
                continue
            bulk = terminals[-1]
            assert bulk == ("vss" if kind == "nfet" else "vdd"), (kit_name, name)


# ----------------------------------------------------------------------------
# Weight store
# ----------------------------------------------------------------------------

WEIGHT_STORE = ("sram_bitcell.spice", "sram_array_8x8.spice")
SIZE = re.compile(r"\b([wl])=\S+", re.IGNORECASE)


def generic(path, kit_name):
    """The schematic's lines without comments, each model name replaced by its polarity and each W and L by its key."""
    kit = kits.load(kit_name)
    polarity = {model.lower(): kind for kind, model in (kit.models | kit.capacitors).items()}
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AssertionError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    result = []
    for line in lines:
        words = [polarity.get(word.lower(), word.lower()) for word in SIZE.sub(lambda m: m.group(1).lower() + "=", line).split()]
        result.append(" ".join(words))
    return result


@pytest.mark.parametrize("name", WEIGHT_STORE)
def test_weight_store_kits_differ_only_in_models_and_sizes(root, name):
    sky130 = generic(root / "schematics" / "sky130" / name, "sky130")
    sg13g2 = generic(root / "schematics" / "sg13g2" / name, "sg13g2")
    assert sky130 == sg13g2
    assert any(line.startswith(".subckt") for line in sky130)


def test_weight_store_sizes_are_the_kits_own(root):
    texts = [(root / "schematics" / kit_name / WEIGHT_STORE[0]).read_text() for kit_name in KITS]
    assert SIZE.findall(texts[0]) and texts[0] != texts[1]
    for kit_name, text in zip(KITS, texts):
        other = kits.load(KITS[1 - KITS.index(kit_name)])
        assert not any(model in text for model in other.models.values())


# A change of a net, a multiplier or a device's polarity must still show.
@pytest.mark.parametrize("old, new", [
    ("xpdl  q    qb   vss  vss", "xpdl  q    q    vss  vss"),
    ("xpur  qb   q    vdd  vdd sg13_lv_pmos w=0.3u l=0.13u m=1", "xpur  qb   q    vdd  vdd sg13_lv_pmos w=0.3u l=0.13u m=2"),
    ("xpgr  blb  wl   qb   vss sg13_lv_nmos", "xpgr  blb  wl   qb   vss sg13_lv_pmos"),
    ("xpgl  bl   wl   q    vss sg13_lv_nmos w=0.3u l=0.13u m=1\n", ""),
], ids=["net", "multiplier", "polarity", "device_missing"])
def test_weight_store_other_differences_are_found(root, tmp_path, old, new):
    text = (root / "schematics" / "sg13g2" / WEIGHT_STORE[0]).read_text()
    assert old in text
    path = tmp_path / WEIGHT_STORE[0]
    path.write_text(text.replace(old, new, 1))
    assert generic(root / "schematics" / "sky130" / WEIGHT_STORE[0], "sky130") != generic(path, "sg13g2")


def test_weight_store_array_row_change_is_found(root, tmp_path):
    text = (root / "schematics" / "sg13g2" / WEIGHT_STORE[1]).read_text()
    path = tmp_path / WEIGHT_STORE[1]
    path.write_text(text.replace("wl3 vdd vss sram_row8", "wl4 vdd vss sram_row8", 1))
    assert generic(root / "schematics" / "sky130" / WEIGHT_STORE[1], "sky130") != generic(path, "sg13g2")


def test_weight_store_missing_schematic_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        generic(tmp_path / WEIGHT_STORE[0], "sg13g2")


def test_weight_store_garbled_continuation_is_refused(tmp_path):
    path = tmp_path / WEIGHT_STORE[0]
    path.write_text("+ w=0.3u\n.subckt sram_bitcell bl blb wl vdd vss\n.ends\n")
    with pytest.raises(AssertionError, match="continuation"):
        generic(path, "sg13g2")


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

