# ----------------------------------------------------------------------------
# test_gm_check.py  Weak-inversion g_m and averaging time constant
# ----------------------------------------------------------------------------

import pathlib
import re
import shutil
import subprocess

import pytest

from goplin import kits
from goplin.netlist import Mos, read
from goplin.sizing import gm_check
from goplin.sizing.gm_check import GM_TOLERANCE, TAU_TOLERANCE, Comparison, GmCheckError

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gm_check"
KITS  = ("sky130", "sg13g2")

# MIM of the cases, w = 20 um and l = 18 um, from the model files' own coefficients
MIM = {
    "sky130": 2e-15 * (20 + 0.15) * (18 + 0.15),            # sw_cap_mim_ca, sw_cap_mim_dw
    "sg13g2": 1.5e-15 * 20 * 18 + 2 * 40e-18 * (20 + 18),   # cap_carea, CJSW of cmim_core
}


def committed(kit_name):
    return ROOT / "schematics" / kit_name / "tab_neuron.spice"


def hand_sized(kit_name):
    """The schematic before the sizing study, which carries no capacitor at avg."""
    return ROOT / "sizing" / kit_name / "hand_sized.spice"


def with_capacitor(kit_name, folder):
    text = hand_sized(kit_name).read_text()
    line = (CASES / f"avg_mim_{kit_name}.spice").read_text()
    assert text.count("\n.ends") == 1
    path = folder / "tab_neuron.spice"
    path.write_text(text.replace("\n.ends", "\n" + line + ".ends"))
    return path


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """One check of each kit's committed schematic, of the hand-sized one and of that with a MIM at avg."""
    found = {}
    for kit_name in KITS:
        folder = tmp_path_factory.mktemp(f"committed_{kit_name}")
        found[kit_name, "committed"] = gm_check.check(kit_name, committed(kit_name), folder)
        folder = tmp_path_factory.mktemp(f"hand_sized_{kit_name}")
        found[kit_name, "hand_sized"] = gm_check.check(kit_name, hand_sized(kit_name), folder)
        folder = tmp_path_factory.mktemp(f"capacitor_{kit_name}")
        found[kit_name, "capacitor"] = gm_check.check(kit_name, with_capacitor(kit_name, folder), folder)
    for (kit_name, case), result in found.items():
        print(f"{kit_name} {case}")
        for comparison in result.comparisons:
            print(comparison.line())
        for name, value in result.facts().items():
            print(f"{name:<20} {value}")
    return found


def copied_run(runs, tmp_path, kit_name="sg13g2"):
    folder = tmp_path / "run"
    shutil.copytree(runs[kit_name, "committed"].folder, folder)
    return folder


def gm(name, ratio):
    return Comparison(f"gm_{name}", ratio, 1.0, GM_TOLERANCE, "nS", 1e9)


# ----------------------------------------------------------------------------
# Comparison limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, within", [(1.151, False), (0.849, False), (1.149, True), (0.851, True)])
def test_gm_ratio_just_past_the_limit(ratio, within):
    assert Comparison("gm_m1x", ratio * 70e-9, 70e-9, GM_TOLERANCE, "nS", 1e9).holds is within
    assert gm("m1x", ratio).holds is within
    assert gm("m1x", ratio).status == ("ok" if within else "MISS")


@pytest.mark.parametrize("ratio, within", [(1.301, False), (0.699, False), (1.299, True), (0.701, True)])
def test_tau_ratio_just_past_the_limit(ratio, within):
    assert Comparison("tau_avg", ratio * 5e-6, 5e-6, TAU_TOLERANCE, "us", 1e6).holds is within


@pytest.mark.parametrize("measured, expected", [(1.0, 0.0), (float("nan"), 1.0), (1.0, float("inf"))])
def test_comparison_without_a_finite_ratio_fails(measured, expected):
    assert not Comparison("gm_m1x", measured, expected, GM_TOLERANCE, "nS", 1e9).holds


@pytest.mark.parametrize("first, second, named", [(1.08, 0.90, "m1y"), (0.90, 1.08, "m1x")])
def test_worst_device_of_unequal_ratios(first, second, named):
    pair = [gm("m1x", first), gm("m1y", second)]
    assert gm_check.worst(pair).name == f"gm_{named}"
    assert gm_check.worst(pair[::-1]).name == f"gm_{named}"

    tau = Comparison("tau_avg", 2.0, 1.0, TAU_TOLERANCE, "us", 1e6, gated=False)
    result = gm_check.Result(kit="sky130", schematic=committed("sky130"), folder=ROOT, comparisons=[*pair, tau],
                             slope={"m1x": 1.3, "m1y": 1.3}, tail={"m1x": 5e-9, "m1y": 5e-9}, transconductance=1.4e-7,
                             device_capacitance=1.4e-14, capacitors={}, tau=2e-7)
    assert result.facts()["worst g_m"].startswith(f"{named} ")
    assert result.holds


def test_ungated_time_constant_does_not_fail_a_run():
    tau = Comparison("tau_avg", 1.38, 1.0, TAU_TOLERANCE, "us", 1e6, gated=False)
    assert tau.status == "ungated"
    gated = Comparison("tau_avg", 1.38, 1.0, TAU_TOLERANCE, "us", 1e6)
    assert gated.status == "MISS"


def test_psp_node_capacitance_of_a_diode_connected_device():
    device = Mos("m2x", "sg13_lv_nmos", "avg", "avg", "sx", "vss", 0.3, 0.45, 2)
    values = {f"c{row}{column}_m2x": 0.0 for row in "dgsb" for column in "dgsb"}
    values |= {"cgg_m2x": 4.0, "cgd_m2x": 0.5, "cdg_m2x": 1.0, "cdd_m2x": 0.7}
    values |= {"cgsol_m2x": 0.3, "cgdol_m2x": 0.2, "cjs_m2x": 0.6, "cjd_m2x": 0.4}
    at_avg = gm_check.device_capacitance("sg13g2", device, values, "avg")
    assert at_avg == pytest.approx(4.0 - 0.5 - 1.0 + 0.7 + 0.3 + 0.4)
    assert gm_check.device_capacitance("sg13g2", device, values, "sx") == pytest.approx(0.3 + 0.6)
    assert gm_check.device_capacitance("sg13g2", device, values, "n1") == 0


# ----------------------------------------------------------------------------
# Simulation against the weak-inversion equation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_gm_of_the_committed_schematic_holds(runs, kit_name):
    result = runs[kit_name, "committed"]
    for comparison in result.comparisons[:2]:
        assert comparison.name in ("gm_m1x", "gm_m1y")
        assert comparison.holds, comparison.line()
    tau = result.comparisons[2]
    assert tau.name == "tau_avg" and tau.gated and list(result.capacitors) == ["cavg"]
    assert result.holds, tau.line()


@pytest.mark.parametrize("kit_name", KITS)
def test_time_constant_without_a_capacitor_is_not_gated(runs, kit_name):
    result = runs[kit_name, "hand_sized"]
    assert all(comparison.holds for comparison in result.comparisons[:2])
    tau = result.comparisons[2]
    assert tau.name == "tau_avg" and not tau.gated and not result.capacitors
    assert result.holds


@pytest.mark.parametrize("kit_name", KITS)
def test_time_constant_with_a_capacitor_holds(runs, kit_name):
    result = runs[kit_name, "capacitor"]
    tau = result.comparisons[2]
    assert tau.gated and tau.holds, tau.line()
    assert list(result.capacitors) == ["cavg"]
    assert result.holds


@pytest.mark.parametrize("kit_name", KITS)
def test_capacitor_against_the_model_coefficients(runs, kit_name):
    assert runs[kit_name, "capacitor"].capacitors["cavg"] == pytest.approx(MIM[kit_name], rel=1e-3, abs=0)


@pytest.mark.parametrize("kit_name", KITS)
def test_tau_increase_against_the_hand_calculation(runs, kit_name):
    bare, loaded = runs[kit_name, "hand_sized"], runs[kit_name, "capacitor"]
    hand = MIM[kit_name] / bare.transconductance
    assert loaded.tau - bare.tau == pytest.approx(hand, rel=0.10, abs=0)


def test_psp_capacitance_against_an_ac_simulation(runs, tmp_path):
    """A diode-connected copy of m2x, biased at the neuron's avg and sx, gives its share of C_avg from its AC current.

    The off-diagonal entries are small in weak inversion, so taking them with the wrong sign moves the sum by only
    0.6 percent, and the two are held within 0.1 percent."""
    folder = copied_run(runs, tmp_path)
    kit = kits.load("sg13g2")
    device = read(committed("sg13g2"), "tab_neuron", kit.models.values(), kit.capacitors.values())[0]["m2x"]
    assert (device.drain, device.gate, device.source) == ("avg", "avg", "sx")
    names = [f"{name}_m2x" for name in (*gm_check.intrinsic_capacitances(), *gm_check.SIMULATORS["sg13g2"].branches)]
    values = gm_check.read_figures(folder / "operating_point.log", names)
    share = gm_check.device_capacitance("sg13g2", device, values, "avg")

    lines = (folder / "operating_point.sp").read_text().splitlines()
    lines = lines[:lines.index(".control")] + [
        "e_copy copy_r 0 vol='v(avg)'",
        "v_copy copy copy_r dc 0 ac 1",
        "e_copy_s copy_s 0 vol='v(xdut.sx)'",
        f"x_copy copy copy copy_s 0 {device.model} w={device.w}u l={device.l}u m={device.m}",
        ".control", "ac lin 1 1k 1k", "let c_copy = -imag(i(v_copy)) / (2 * pi * 1k)", "print c_copy", ".endc",
        ".end", ""]
    (folder / "copy.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "copy.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    (folder / "copy.log").write_text(done.stdout)
    assert gm_check.read_figures(folder / "copy.log", ["c_copy"])["c_copy"] == pytest.approx(share, rel=1e-3, abs=0)


# ----------------------------------------------------------------------------
# Garbled and missing run files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("garbled", ["gm_m1x = 8.75e-08x", "gm_m1x 8.75e-08", "gm_m1x = nan", ""])
def test_garbled_operating_point_output_fails(runs, tmp_path, garbled):
    folder = copied_run(runs, tmp_path)
    log = folder / "operating_point.log"
    lines = log.read_text().splitlines()
    at = [index for index, line in enumerate(lines) if line.startswith("gm_m1x =")]
    assert len(at) == 1
    lines[at[0]] = garbled
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(GmCheckError, match=re.escape(str(log))):
        gm_check.evaluate("sg13g2", committed("sg13g2"), folder)


@pytest.mark.parametrize("name", ["probe_m1y.dat", "probe_m1x.dat", "step.dat", "operating_point.log"])
def test_missing_run_file_fails(runs, tmp_path, name):
    folder = copied_run(runs, tmp_path)
    (folder / name).unlink()
    with pytest.raises(GmCheckError, match=re.escape(str(folder / name))):
        gm_check.evaluate("sg13g2", committed("sg13g2"), folder)


def test_timed_out_run_fails_with_its_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(gm_check, "TIMEOUT", 0.01)
    with pytest.raises(GmCheckError, match="timed out.*operating_point.sp"):
        gm_check.check("sg13g2", committed("sg13g2"), tmp_path)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("argv", [[], ["--kit", "nokit"], ["--kit", "sky130", "--corner", "ss"]])
def test_usage_exits_2(argv):
    assert gm_check.main(argv) == 2


def test_command_prints_and_reports(tmp_path, capsys):
    report = tmp_path / "gm_check.md"
    assert gm_check.main(["--kit", "sg13g2", "--folder", str(tmp_path / "run"), "--report", str(report)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in printed[:3]] == ["gm_m1x", "gm_m1y", "tau_avg"]
    assert [line.split()[-1] for line in printed[:3]] == ["ok", "ok", "ok"]
    text = report.read_text()
    assert "schematics/sg13g2/tab_neuron.spice" in text and str(tmp_path / "run") in text
    assert "| gm_m1x |" in text and "| tau_avg |" in text


def test_command_exits_1_on_a_miss(runs, tmp_path, monkeypatch, capsys):
    folder = copied_run(runs, tmp_path)
    monkeypatch.setattr(gm_check, "simulate", lambda *arguments: None)
    monkeypatch.setattr(gm_check, "thermal_voltage", lambda celsius: 0.0517)
    assert gm_check.main(["--kit", "sg13g2", "--folder", str(folder)]) == 1
    assert "MISS" in capsys.readouterr().out


def test_command_exits_1_on_unreadable_output(runs, tmp_path, monkeypatch, capsys):
    folder = copied_run(runs, tmp_path)
    (folder / "probe_m1x.dat").write_text("v_gate i_drain\n0.1 garbled\n")
    monkeypatch.setattr(gm_check, "simulate", lambda *arguments: None)
    assert gm_check.main(["--kit", "sg13g2", "--folder", str(folder)]) == 1
    assert "probe_m1x.dat" in capsys.readouterr().err


def test_command_exits_1_on_a_failed_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gm_check, "TIMEOUT", 0.01)
    assert gm_check.main(["--kit", "sg13g2", "--folder", str(tmp_path)]) == 1
    assert "step.sp" in capsys.readouterr().err


def test_command_exits_1_on_a_schematic_of_another_kit(tmp_path, capsys):
    assert gm_check.main(["--kit", "sky130", "--schematic", str(committed("sg13g2")), "--folder", str(tmp_path)]) == 1
    assert "mb1 calls sg13_lv_nmos" in capsys.readouterr().err
