# ----------------------------------------------------------------------------
# test_diversity.py  Weight and midpoint spread of a neuron sizing
# ----------------------------------------------------------------------------

import math
import pathlib
import shutil

import pytest

from conftest import fake_ngspice

from goplin.analysis import tab_fit
from goplin.analysis.post import dc_figures
from goplin.sizing import diversity, trial

ROOT  = pathlib.Path(__file__).resolve().parent.parent
SWEEP = ROOT / "tests" / "cases" / "analysis" / "sweep_tt.dat"
KITS  = ("sky130", "sg13g2")


def schematic(kit_name):
    return ROOT / "schematics" / kit_name / "tab_neuron.spice"


def earlier(kit_name):
    """The schematic as signed off before the population study, whose sizes stay as they are."""
    return ROOT / "sizing" / kit_name / "earlier.spice"


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tails, expected", [((6e-9, 4e-9), 1.5), ((4e-9, 6e-9), 2 / 3)])
def test_ratio_is_x_over_y(tails, expected):
    assert diversity.ratio(*tails) == pytest.approx(expected)


@pytest.mark.parametrize("tails", [(0.0, 5e-9), (5e-9, -1e-9), (math.nan, 5e-9)], ids=["zero", "negative", "nan"])
def test_ratio_of_a_current_out_of_a_drain_is_refused(tails):
    with pytest.raises(diversity.DiversityError, match="not a positive drain current"):
        diversity.ratio(*tails)


def test_spread_is_the_mean_and_the_sample_sigma():
    mean, sigma = diversity.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))


def test_spread_of_two_samples_is_taken_and_of_one_refused():
    assert diversity.spread([1.0, 3.0])[1] == pytest.approx(math.sqrt(2))
    with pytest.raises(diversity.DiversityError, match="at least 2 samples, not 1"):
        diversity.spread([1.0])


def test_spread_of_a_value_that_is_not_finite_is_refused():
    with pytest.raises(diversity.DiversityError, match="not finite"):
        diversity.spread([1.0, math.inf])


def margin(name, excess):
    return diversity.Margin(name, name, 1.0, "tt", excess)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_is_found_in_either_order(order):
    found = diversity.least_margin([margin("avg_tau", -0.05), margin("supply_current", -0.2)][::order])
    assert found.row == "avg_tau"


def figures(tail, noise):
    return {"supply_current_na": 20.0, "tail_current_na": tail, "avg_noise_mv": noise, "avg_tau_us": 5.0,
            "ihid_swing_ratio": 1.0}


@pytest.mark.parametrize("order", [1, -1])
def test_corner_margins_name_the_worst_corner_in_either_order(order):
    names = ["tt", "ff_high"][::order]
    tails = [5.0, 5.45][::order]
    result = trial.Result(0, None, 500.0, {name: figures(tail, 0.1) for name, tail in zip(names, tails)})
    margins = {entry.row: entry for entry in diversity.corner_margins(trial.rows("sky130"), result)}
    assert (margins["tail_current"].value, margins["tail_current"].corner) == (5.45, "ff_high")
    assert margins["tail_current"].excess == pytest.approx(0.05)
    assert diversity.least_margin(margins.values()).row == "tail_current"
    assert margins["cell_area"].corner == "layout"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_noise_is_the_largest_in_either_order(order):
    names = ["tt", "ss_low"][::order]
    noises = [0.12, 0.15][::order]
    result = trial.Result(0, None, 500.0, {name: figures(5.0, noise) for name, noise in zip(names, noises)})
    assert diversity.worst_noise(result) == (0.15, "ss_low")


def test_failed_corner_run_fails():
    with pytest.raises(diversity.DiversityError, match="corners: .*run.sp"):
        diversity.corner_margins(trial.rows("sky130"), trial.Result(0, None, error="/x/tt/run.sp: ngspice exit 1"))


def test_corner_without_a_figure_fails():
    partial = figures(5.0, 0.1)
    del partial["avg_tau_us"]
    result = trial.Result(0, None, 500.0, {"tt": figures(5.0, 0.1), "sf": partial})
    with pytest.raises(diversity.DiversityError, match="no avg_tau_us at sf"):
        diversity.corner_margins(trial.rows("sky130"), result)


# ----------------------------------------------------------------------------
# Schematics and decks
# ----------------------------------------------------------------------------

def test_settings_are_read_per_group():
    assert diversity.parse_settings("sg13g2", ["pair_w=0.15", "pair_l=0.45", "cascode_l=1"]) == {
        "pair": {"w": 0.15, "l": 0.45}, "cascode": {"l": 1.0}}


@pytest.mark.parametrize("word, words", [
    ("cascode_l=1", "sky130 has no group 'cascode'"),
    ("pair_x=1", "not of the form"),
    ("pair_w=wide", "'wide' is not a number"),
    ("pair_w=-0.5", "positive number"),
], ids=["other_kit", "side", "number", "negative"])
def test_bad_setting_is_refused(word, words):
    with pytest.raises(diversity.DiversityError, match=words):
        diversity.parse_settings("sky130", [word])


def test_resize_changes_the_set_group_alone():
    text = earlier("sg13g2").read_text()
    resized = diversity.resize(text, "sg13g2", {"pair": {"w": 0.15}})
    changed = [(old, new) for old, new in zip(text.splitlines(), resized.splitlines()) if old != new]
    assert [new.split()[0] for _, new in changed] == ["xm1x", "xm2x", "xm1y", "xm2y"]
    assert all("w=0.15u" in new and "l=0.45u" in new for _, new in changed)
    assert "xcavg avg   vss     cap_cmim w=22.08u l=19.965u" in resized.splitlines()


def test_resize_below_the_study_space_is_written():
    resized = diversity.resize(earlier("sky130").read_text(), "sky130", {"tail": {"w": 0.42, "l": 0.15}})
    assert "xmtx  sx    ibias   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2" in resized.splitlines()


def test_metered_schematic_has_an_ammeter_in_each_tail_drain():
    lines = diversity.metered(earlier("sky130").read_text()).splitlines()
    assert "xmtx sx_mtx ibias vss vss sky130_fd_pr__nfet_01v8 w=0.94 l=0.68 m=2" in lines
    assert "vmeter_mtx sx sx_mtx 0" in lines and "vmeter_mty sy sy_mty 0" in lines


def test_metered_schematic_without_its_tails_is_refused():
    with pytest.raises(diversity.DiversityError, match="no devices mtx, mty"):
        diversity.metered(".subckt tab_neuron a b\n.ends\n")


def test_sample_deck_prints_the_tails_after_its_op():
    expressions = diversity.probes("sky130", schematic("sky130"))
    assert expressions == [f"@m.xdut.x{name}.msky130_fd_pr__nfet_01v8[id]" for name in ("mtx", "mty")]
    lines = diversity.sample_deck("sky130", trial.typical("sky130"), schematic("sky130"), 7, expressions).splitlines()
    assert lines[0] == diversity.DC.read_text().splitlines()[0]
    assert ".param MC_MM_SWITCH=1" in lines and ".option seed=7" in lines
    start = lines.index("op")
    assert lines[start + 1] == f"let tail_x_na = {expressions[0]} * 1e9" and lines[start + 3].startswith("let tail_y_na")


def test_dc_bench_with_two_operating_points_is_refused(tmp_path, monkeypatch):
    bench = tmp_path / "dc.sp"
    bench.write_text("title\n.control\nop\nop\n.endc\n.end\n")
    monkeypatch.setattr(diversity, "DC", bench)
    with pytest.raises(diversity.DiversityError, match="op 2 times"):
        diversity.sample_deck("sky130", trial.typical("sky130"), schematic("sky130"), 1, ["a", "b"])


@pytest.mark.parametrize("kit_name", KITS)
def test_sg13g2_probe_is_the_psp_instance(kit_name):
    expressions = diversity.probes(kit_name, schematic(kit_name))
    if kit_name == "sg13g2":
        assert expressions[0] == "@n.xdut.xmtx.nsg13_lv_nmos[ids]"
    assert diversity.probes(kit_name, schematic(kit_name), ammeters=True) == [
        "i(v.xdut.vmeter_mtx)", "i(v.xdut.vmeter_mty)"]


# ----------------------------------------------------------------------------
# Runs that fail
# ----------------------------------------------------------------------------

def run_sample(tmp_path, limit=diversity.RUN_LIMIT):
    return diversity.run_sample("sky130", trial.typical("sky130"), schematic("sky130"), tmp_path / "sample_01", 1,
                                ["a", "b"], limit)


@pytest.mark.parametrize("script, words", [
    ("echo 'tail_x_na = 5.0'\necho 'tail_y_na = junk'\n", "'tail_y_na = junk' is not a number"),
    ("echo 'tail_x_na = 5.0'\n", "no tail_y_na printed"),
    ("echo 'Error: no such vector @m.xdut.xmtx'\n", "no such vector"),
    ("exit 1\n", "exit 1"),
], ids=["garbled", "missing", "error_line", "exit_code"])
def test_garbled_sample_run_fails(tmp_path, monkeypatch, script, words):
    fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(diversity.DiversityError, match=words):
        run_sample(tmp_path)


def test_sample_run_without_its_sweep_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'tail_x_na = 5.0'\necho 'tail_y_na = 4.0'\n")
    with pytest.raises(diversity.DiversityError, match="sweep.dat: no such file"):
        run_sample(tmp_path)


def test_sample_run_out_of_a_drain_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, f"cp {SWEEP} sweep.dat\necho 'tail_x_na = -5.0'\necho 'tail_y_na = 4.0'\n")
    with pytest.raises(diversity.DiversityError, match="x tail current is -5e-09 A, not a positive drain current"):
        run_sample(tmp_path)


def test_sample_run_gives_its_ratio_and_midpoint(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, f"cp {SWEEP} sweep.dat\necho 'tail_x_na = 6.0'\necho 'tail_y_na = 4.0'\n")
    found = run_sample(tmp_path)
    assert (found.number, found.tail_x, found.tail_y, found.ratio) == (1, pytest.approx(6e-9), pytest.approx(4e-9),
                                                                       pytest.approx(1.5))
    (tmp_path / "alone").mkdir()
    shutil.copy(SWEEP, tmp_path / "alone" / "sweep.dat")
    assert found.midpoint == pytest.approx(dc_figures(tmp_path / "alone")["sigmoid_midpoint_mv"])


def test_sample_run_past_its_limit_fails_with_its_deck(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "sleep 30\n")
    with pytest.raises(diversity.DiversityError, match=r"sample_01/run\.sp ran past its limit of 1 s"):
        run_sample(tmp_path, limit=1)


def test_population_run_past_its_limit_fails_with_its_deck(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "sleep 30\n")
    with pytest.raises(diversity.DiversityError, match=r"population_2/run\.sp ran past its limit of 1 s"):
        diversity.run_population("sky130", trial.typical("sky130"), schematic("sky130"), tmp_path / "population_2", 2,
                                 limit=1)


def population_file(path):
    """A square case of 16 sigmoids with spread midpoints on the input grid."""
    steps = [k * tab_fit.STEP - tab_fit.SPAN for k in range(tab_fit.GRID)]
    lines = ["x_in y_in " + " ".join(f"i_hid{k}" for k in range(tab_fit.NEURONS))]
    for y in steps:
        for x in steps:
            currents = [5e-9 / (1 + math.exp(-(x + y - 0.04 * (k - 7.5)) / 0.05)) for k in range(tab_fit.NEURONS)]
            lines.append(" ".join(f"{value:.6e}" for value in (x, y, *currents)))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_population_run_without_its_ladder_fails(tmp_path, monkeypatch):
    square = population_file(tmp_path / "made.dat")
    fake_ngspice(tmp_path, monkeypatch, f"cp {square} square.dat\n")
    with pytest.raises(diversity.DiversityError, match="population_1/run.sp: .*ladder.dat: no such file"):
        diversity.run_population("sky130", trial.typical("sky130"), schematic("sky130"), tmp_path / "population_1", 1)


def supply_file(path):
    """The supply currents of 16 neurons, 19 to 20.5 nA."""
    names = [f"i_vss{k}" for k in range(tab_fit.NEURONS)]
    path.write_text(f"vdd {' '.join(names)}\n1.8 " + " ".join(f"{(19 + 0.1 * k) * 1e-9:.6e}" for k in range(16)) + "\n")
    return path


def test_population_run_gives_both_fit_errors(tmp_path, monkeypatch):
    square = population_file(tmp_path / "made.dat")
    supply = supply_file(tmp_path / "supply_made.dat")
    fake_ngspice(tmp_path, monkeypatch, f"cp {square} square.dat\ncp {square} ladder.dat\ncp {supply} supply.dat\n")
    found = diversity.run_population("sky130", trial.typical("sky130"), schematic("sky130"), tmp_path / "population_1", 1)
    assert found["square_fit_error"] == found["ladder_fit_error"]
    assert found["constant_fit_error"] == pytest.approx(0.532, abs=1e-3)
    assert found["supply_current_max_na"] == pytest.approx(20.5)


def test_population_run_without_its_supplies_fails(tmp_path, monkeypatch):
    square = population_file(tmp_path / "made.dat")
    fake_ngspice(tmp_path, monkeypatch, f"cp {square} square.dat\ncp {square} ladder.dat\n")
    with pytest.raises(diversity.DiversityError, match="population_1/run.sp: .*supply.dat: no such file"):
        diversity.run_population("sky130", trial.typical("sky130"), schematic("sky130"), tmp_path / "population_1", 1)


def test_unknown_kit_is_refused(tmp_path, capsys):
    with pytest.raises(diversity.DiversityError, match="known kits are sky130, sg13g2"):
        diversity.measure("nokit", schematic("sky130"), tmp_path)
    code = diversity.main(["--kit", "nokit", "--schematic", str(schematic("sky130")), "--label", "x",
                           "--folder", str(tmp_path / "run")])
    assert code == 1 and "nokit" in capsys.readouterr().err


def test_table_row_holds_every_column():
    result = {"pair_w": 0.42, "pair_l": 0.15, "tail_w": 0.94, "tail_l": 0.68, "weight_ratio_sigma": 0.2543,
              "midpoint_sigma_mv": 51.46, "square_fit_error": [0.4876, 0.4874, 0.4864],
              "ladder_fit_error": [0.132, 0.109, 0.239], "noise_mv": 0.1761,
              "least_margin": {"row": "cell_area", "value": 569.0652, "corner": "layout"}}
    assert diversity.table_row("small pairs", result) == (
        "| small pairs | 0.42/0.15 | 0.94/0.68 | 0.254 | 51.5 | 0.488, 0.487, 0.486 | 0.132, 0.109, 0.239 | "
        "0.176 | cell_area, 569.1 at layout |")


# ----------------------------------------------------------------------------
# Device probes against ammeters
# ----------------------------------------------------------------------------

# Three mismatch samples a kit, a second or two. A probe that read another device, a factor of
# two or the ratio upside down would part from the ammeters in the tails' own drains.
@pytest.mark.parametrize("kit_name", KITS)
def test_device_probes_agree_with_ammeters(tmp_path, kit_name):
    runs = {meter: diversity.measure(kit_name, schematic(kit_name), tmp_path / str(meter), samples=3, draws=0,
                                     corners_too=False, ammeters=meter)
            for meter in (False, True)}
    probed, metered = (runs[meter]["per_sample"] for meter in (False, True))
    assert [entry["sample"] for entry in probed] == [1, 2, 3]
    for device, meter in zip(probed, metered):
        assert 1 < device["tail_x_na"] < 20 and 1 < device["tail_y_na"] < 20
        for name in ("tail_x_na", "tail_y_na", "ratio"):
            assert device[name] == pytest.approx(meter[name], rel=2e-3), name
    assert max(abs(math.log(entry["ratio"])) for entry in probed) > 0.1
    assert runs[False]["weight_ratio_sigma"] == pytest.approx(runs[True]["weight_ratio_sigma"], rel=5e-3)
