# ----------------------------------------------------------------------------
# test_sizing.py  Sizing study: corners, space, rows, runs and trial table
# ----------------------------------------------------------------------------

import dataclasses
import json
import math
import os
import pathlib
import re
import subprocess

import optuna
import pytest

from conftest import fake_ngspice

from goplin import netlist
from goplin.analysis.post import dc_figures, step_figures
from goplin.sizing import apply, corners, space, study, trial

ROOT     = pathlib.Path(__file__).resolve().parent.parent
HEADERS  = ROOT / "tests" / "fixtures" / "signoff_headers"
TABLES   = ROOT / "tests" / "cases" / "sizing"
KITS     = ("sky130", "sg13g2")

# Each kit's short-study seed gives a ranking unlike the trial order.
SHORT_SEEDS = {"sky130": 4, "sg13g2": 3}


def limits(kit_name):
    return ROOT / "signoff" / f"tab_neuron_{kit_name}.limits.toml"


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The fixtures are the heads of decks that a sign-off run wrote, with the kit root as $PDK_ROOT.
@pytest.mark.parametrize("kit_name, name", [("sky130", "ss_low"), ("sg13g2", "ff_high")])
def test_header_is_the_sign_off_header(kit_name, name):
    corner = {corner.name: corner for corner in corners.read_corners(limits(kit_name), kit_name)}[name]
    expected = (HEADERS / f"{kit_name}_{name}.sp").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    assert corners.header(kit_name, corner) == [line.rstrip() for line in expected.splitlines()[1:]]


def test_crossings_are_cold_and_hot_at_low_supply():
    found = study.study_corners("sg13g2")
    assert [corner.name for corner in found] == ["tt", "ss_low", "ff_high", "sf", "fs", "ss_cold", "ff_hot"]
    cold, hot = found[-2:]
    assert (cold.process, cold.temp, cold.vdd, cold.res) == ("ss", -40, 1.08, "wcs")
    assert (hot.process, hot.temp, hot.vdd, hot.res) == ("ff", 85, 1.08, "bcs")


@pytest.mark.parametrize("text, words", [
    ("[[corner]]\nname = 'a'\nprocess = 'tt'\n", "lacks or garbles 'vdd'"),
    ("[[corner]]\nname = 'a'\nprocess = 'xx'\nvdd = 1.8\ntemp = 27\n", "process 'xx'"),
    ("[[corner]]\nname = 'a'\nprocess = 'tt'\nvdd = 1.8\ntemp = 27\nres = 'wcs'\n", "not a passive corner of sky130"),
    ("[[corner\n", "limits.toml"),
    ("kind = 'analog'\n", "names no corner"),
], ids=["no_supply", "unknown_process", "other_kits_passives", "garbled", "no_corner"])
def test_bad_corner_is_refused(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(corners.CornerError, match=words):
        corners.read_corners(path, "sky130")


def test_missing_limits_file_is_refused(tmp_path):
    with pytest.raises(corners.CornerError, match="cannot be read"):
        corners.read_corners(tmp_path / "absent.toml", "sky130")


def test_unknown_kit_has_no_header():
    with pytest.raises(corners.CornerError, match="nokit"):
        corners.header("nokit", corners.Corner("tt", "tt", 1.8, 27))


# ----------------------------------------------------------------------------
# Space and rendering
# ----------------------------------------------------------------------------

def middle(kit_name):
    ranges, choices = space.parameters(kit_name)
    sizes = {name: r.low + round((r.high - r.low) / 2 / r.step) * r.step for name, r in ranges.items()}
    return space.normalise(kit_name, sizes | {name: options[-1] for name, options in choices.items()})


@pytest.mark.parametrize("kit_name", KITS)
def test_render_sets_every_group_and_the_capacitor(tmp_path, kit_name):
    base = (ROOT / "schematics" / kit_name / "tab_neuron.spice").read_text()
    sizes = middle(kit_name)
    text = space.render(base, kit_name, sizes)
    assert space.render(text, kit_name, sizes) == text
    path = tmp_path / "tab_neuron.spice"
    path.write_text(text)
    kit = space.kit(kit_name)
    devices, _ = netlist.read(path, "tab_neuron", kit.models.values(), kit.capacitors.values())
    for group, names in space.groups(kit_name).items():
        for name in names:
            assert (devices[name].w, devices[name].l, devices[name].m) == \
                (sizes[f"{group}_w"], sizes[f"{group}_l"], sizes[f"{group}_fingers"]), name
    capacitor = devices[space.CAPACITOR]
    assert (capacitor.top, capacitor.bottom, capacitor.w, capacitor.l) == ("avg", "vss", sizes["cap_w"], sizes["cap_l"])


@pytest.mark.parametrize("kit_name", KITS)
def test_earlier_schematic_with_one_diode_is_resized(kit_name):
    base = (ROOT / "sizing" / kit_name / "earlier.spice").read_text()
    assert "xmb " in base and "xmb1" not in base
    text = space.resize(base, kit_name, {"tail": {"w": 0.33, "l": 0.77, "m": 2}})
    resized = [line for line in text.splitlines() if line.startswith(("xmb", "xmt"))]
    assert len(resized) == 4 and all("w=0.33" in line and "l=0.77" in line for line in resized)


def test_schematic_with_part_of_the_diode_group_is_refused():
    base = (ROOT / "schematics" / "sky130" / "tab_neuron.spice").read_text()
    text = "\n".join(line for line in base.splitlines() if not line.startswith(("xmb3", "xmb4")))
    with pytest.raises(space.SpaceError, match="mb3, mb4"):
        space.resize(text, "sky130", {"tail": {"w": 0.33, "l": 0.77, "m": 2}})


@pytest.mark.parametrize("edge", ["low", "high"])
def test_size_just_past_the_range_is_refused(edge):
    sizes = middle("sky130")
    r = space.SPACES["sky130"]["pair_l"]
    inside = r.low if edge == "low" else r.high
    past = inside - r.step if edge == "low" else inside + r.step
    assert space.normalise("sky130", sizes | {"pair_l": inside})["pair_l"] == pytest.approx(inside)
    with pytest.raises(space.SpaceError, match="pair_l"):
        space.normalise("sky130", sizes | {"pair_l": past})


def test_finger_count_off_the_choices_is_refused():
    with pytest.raises(space.SpaceError, match="tail_fingers = 3"):
        space.normalise("sg13g2", middle("sg13g2") | {"tail_fingers": 3})


def test_missing_and_unknown_sizes_are_refused():
    sizes = middle("sky130")
    del sizes["cap_w"]
    with pytest.raises(space.SpaceError, match="cap_w"):
        space.normalise("sky130", sizes | {"other": 1})


@pytest.mark.parametrize("kit_name", KITS)
def test_cascode_group_is_sg13g2_only(kit_name):
    assert ("cascode" in space.groups(kit_name)) is (kit_name == "sg13g2")
    assert space.groups("sg13g2")["cascode"] == ("mcb", "mcx", "mcy", "mcs")
    assert space.groups("sky130")["tail"] == space.groups("sg13g2")["tail"] == ("mb1", "mb2", "mb3", "mb4", "mtx", "mty", "mts")


def test_sky130_sizes_naming_the_cascode_are_refused():
    for extra in ({"cascode_w": 0.5}, {"cascode_l": 1.0}, {"cascode_fingers": 2}):
        with pytest.raises(space.SpaceError, match="cascode"):
            space.normalise("sky130", middle("sky130") | extra)


@pytest.mark.parametrize("name", ["cascode_w", "cascode_l", "cascode_fingers"])
def test_sg13g2_sizes_without_the_cascode_are_refused(name):
    sizes = middle("sg13g2")
    del sizes[name]
    with pytest.raises(space.SpaceError, match=name):
        space.normalise("sg13g2", sizes)


@pytest.mark.parametrize("edge", ["low", "high"])
def test_cascode_length_just_past_the_range_is_refused(edge):
    r = space.SPACES["sg13g2"]["cascode_l"]
    inside = r.low if edge == "low" else r.high
    past = inside - r.step if edge == "low" else inside + r.step
    assert space.normalise("sg13g2", middle("sg13g2") | {"cascode_l": inside})["cascode_l"] == pytest.approx(inside)
    with pytest.raises(space.SpaceError, match="cascode_l"):
        space.normalise("sg13g2", middle("sg13g2") | {"cascode_l": past})


def test_cascode_range_is_on_the_sg13g2_grid():
    width, length = space.SPACES["sg13g2"]["cascode_w"], space.SPACES["sg13g2"]["cascode_l"]
    assert (width.low, width.step) == (0.15, 0.01) and length.low == 0.45
    assert space.SPACES["sg13g2"]["tail_l"].low == 0.45
    assert space.FINGERS["sg13g2"]["cascode_fingers"] == (2, 4)


def test_sg13g2_schematic_without_its_cascode_is_refused():
    base = (ROOT / "schematics" / "sg13g2" / "tab_neuron.spice").read_text()
    with pytest.raises(space.SpaceError, match="mcs"):
        space.render("\n".join(line for line in base.splitlines() if not line.startswith("xmcs")), "sg13g2",
                     middle("sg13g2"))


@pytest.mark.parametrize("kit_name", KITS)
def test_hand_sizes_are_the_groups_of_the_kit(kit_name):
    found = study.hand_sizes(kit_name, ROOT / "sizing" / kit_name / "hand_sized.spice")
    assert sorted(found) == sorted(f"{group}_{what}" for group in space.groups(kit_name) for what in ("w", "l", "fingers"))
    if kit_name == "sg13g2":
        assert (found["cascode_w"], found["cascode_l"], found["cascode_fingers"]) == (0.15, 1.0, 2)
        assert (found["tail_w"], found["tail_l"], found["tail_fingers"]) == (0.15, 1.0, 2)


def test_start_is_the_hand_sized_point_with_a_capacitor():
    start = apply.chosen_sizes(ROOT / "sizing" / "sg13g2" / "start.json", "sg13g2")
    hand = study.hand_sizes("sg13g2", ROOT / "sizing" / "sg13g2" / "hand_sized.spice")
    assert {name: start[name] for name in hand} == hand
    assert start["cap_w"] > 0 and start["cap_l"] > 0


def test_hand_sizes_of_a_schematic_without_a_group_device_are_refused(tmp_path):
    text = (ROOT / "sizing" / "sg13g2" / "hand_sized.spice").read_text()
    path = tmp_path / "tab_neuron.spice"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xmcb")) + "\n")
    with pytest.raises(space.SpaceError, match="mcb"):
        study.hand_sizes("sg13g2", path)


def test_schematic_without_a_group_device_is_refused():
    base = (ROOT / "schematics" / "sky130" / "tab_neuron.spice").read_text()
    with pytest.raises(space.SpaceError, match="mts"):
        space.render("\n".join(line for line in base.splitlines() if not line.startswith("xmts")), "sky130",
                     middle("sky130"))


def test_unknown_kit_has_no_space():
    with pytest.raises(space.SpaceError, match="nokit"):
        space.parameters("nokit")
    with pytest.raises(space.SpaceError, match="nokit"):
        space.groups("nokit")


def test_apply_prints_the_change_and_writes_on_request(tmp_path):
    schematic = tmp_path / "tab_neuron.spice"
    original = (ROOT / "schematics" / "sky130" / "tab_neuron.spice").read_text()
    schematic.write_text(original)
    chosen = tmp_path / "chosen.json"
    chosen.write_text(json.dumps({"kit": "sky130", "trial": 1, "sizes": middle("sky130")}))
    command = [str(ROOT / ".venv" / "bin" / "python"), "-m", "goplin.sizing.apply", "--kit", "sky130",
               "--sizes", str(chosen), "--schematic", str(schematic)]
    shown = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert shown.returncode == 0, shown.stderr
    assert "+xcavg" in shown.stdout and schematic.read_text() == original
    written = subprocess.run([*command, "--write"], cwd=ROOT, capture_output=True, text=True)
    assert written.returncode == 0 and schematic.read_text() != original


def test_apply_resizes_the_sg13g2_cascode(tmp_path):
    schematic = tmp_path / "tab_neuron.spice"
    schematic.write_text((ROOT / "schematics" / "sg13g2" / "tab_neuron.spice").read_text())
    sizes = middle("sg13g2") | {"cascode_w": 0.22, "cascode_l": 2.5, "cascode_fingers": 4}
    chosen = tmp_path / "chosen.json"
    chosen.write_text(json.dumps({"kit": "sg13g2", "trial": 1, "sizes": sizes}))
    done = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "goplin.sizing.apply", "--kit", "sg13g2",
                           "--sizes", str(chosen), "--schematic", str(schematic), "--write"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    added = [line for line in done.stdout.splitlines() if line.startswith("+xmc")]
    assert len(added) == 4 and all("w=0.22u l=2.5u" in line and line.endswith("m=4") for line in added)


def test_apply_refuses_sky130_sizes_naming_the_cascode(tmp_path):
    chosen = tmp_path / "chosen.json"
    chosen.write_text(json.dumps({"kit": "sky130", "trial": 1, "sizes": middle("sky130") | {"cascode_w": 0.5}}))
    done = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "goplin.sizing.apply", "--kit", "sky130",
                           "--sizes", str(chosen), "--schematic", str(tmp_path / "absent.spice")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "cascode_w" in done.stderr


@pytest.mark.parametrize("text, words", [
    ("{", "not JSON"),
    ('{"kit": "sg13g2", "sizes": {}}', "no sizes for kit sky130"),
], ids=["garbled", "other_kit"])
def test_bad_chosen_sizes_are_refused(tmp_path, text, words):
    path = tmp_path / "chosen.json"
    path.write_text(text)
    with pytest.raises(space.SpaceError, match=words):
        apply.chosen_sizes(path, "sky130")


# ----------------------------------------------------------------------------
# Rows and their worst corners
# ----------------------------------------------------------------------------

def table(kit_name="sky130"):
    return {row.name: row for row in trial.study_rows(kit_name)}


def test_rows_take_the_margins():
    assert [row.name for row in trial.rows("sky130")] == ["supply_current", "tail_current", "avg_noise", "avg_tau",
                                                           "ihid_swing", "cell_area"]
    rows = table()
    assert list(rows) == [*(row.name for row in trial.rows("sky130")), "supply_current_mismatch"]
    assert (rows["supply_current"].low, rows["supply_current"].high) == (-math.inf, pytest.approx(27.0))
    assert (rows["tail_current"].low, rows["tail_current"].high) == (pytest.approx(4.6), pytest.approx(5.4))
    assert rows["avg_tau"].high == pytest.approx(8.0)
    assert rows["ihid_swing"].low == pytest.approx(0.918)
    assert rows["cell_area"].high == pytest.approx(600.0)


@pytest.mark.parametrize("kit_name", KITS)
def test_supply_over_the_draws_takes_the_supply_rows_margin(kit_name):
    row, corner_row = table(kit_name)["supply_current_mismatch"], table(kit_name)["supply_current"]
    assert (row.figure, row.low, row.maximum) == (trial.DRAWN, -math.inf, 30)
    assert row.high == pytest.approx(27.0) == pytest.approx(corner_row.high)
    assert row.scale == corner_row.scale and not trial.at_corners(row)


@pytest.mark.parametrize("text, words", [
    ("", "holds 0 rows named supply_current_mismatch"),
    ('[[spec]]\nname = "supply_current_mismatch"\nfigure = "dc.tail_current_na"\nmax = 30\nstretch = true\n',
     "must bound dc.supply_current_na by a max alone"),
    ('[[spec]]\nname = "supply_current_mismatch"\nfigure = "dc.supply_current_na"\nmin = 1\nstretch = true\n',
     "must bound dc.supply_current_na by a max alone"),
], ids=["missing", "other_figure", "no_max"])
def test_bad_supply_mismatch_row_is_refused(tmp_path, text, words):
    (tmp_path / "signoff").mkdir()
    kept = limits("sky130").read_text().split("[[spec]]\nname    = \"supply_current_mismatch\"")
    assert len(kept) == 2
    rest = kept[1].split("[[spec]]", 1)[1]
    (tmp_path / "signoff" / "tab_neuron_sky130.limits.toml").write_text(kept[0] + text + "\n[[spec]]" + rest)
    with pytest.raises(trial.TrialError, match=words):
        trial.study_rows("sky130", tmp_path)


@pytest.mark.parametrize("name, inside, past", [
    ("supply_current", 26.99, 27.01),
    ("avg_tau", 7.99, 8.01),
    ("ihid_swing", 0.9181, 0.9179),
    ("cell_area", 600.0, 600.01),
    ("supply_current_mismatch", 26.99, 27.01),
])
def test_value_just_past_a_margin_violates(name, inside, past):
    row = table()[name]
    assert trial.worst(row, [inside])[1] <= 0
    assert trial.worst(row, [past])[1] > 0


@pytest.mark.parametrize("values", [[4.59, 5.2], [5.2, 4.59]])
def test_worst_corner_is_found_in_either_order(values):
    picked, violation = trial.worst(table()["tail_current"], values)
    assert picked == 4.59 and violation == pytest.approx(0.01)


@pytest.mark.parametrize("values", [[5.41, 4.61], [4.61, 5.41]])
def test_worst_side_of_a_band_is_found_in_either_order(values):
    assert trial.worst(table()["tail_current"], values)[0] == 5.41


def test_value_that_is_not_finite_is_refused():
    with pytest.raises(trial.TrialError, match="not finite"):
        trial.worst(table()["avg_noise"], [1.0, math.nan])


def test_unmeasured_binding_row_is_refused(tmp_path):
    (tmp_path / "signoff").mkdir()
    text = limits("sky130").read_text().replace('figure = "dc.tail_current_na"', 'figure = "dc.other_na"')
    (tmp_path / "signoff" / "tab_neuron_sky130.limits.toml").write_text(text)
    with pytest.raises(trial.TrialError, match="dc.other_na"):
        trial.rows("sky130", tmp_path)


def test_objective_is_the_worst_corner_noise():
    figures = {"supply_current_na": 20, "tail_current_na": 5, "avg_tau_us": 1, "ihid_swing_ratio": 1}
    result = trial.Result(0, {}, 400.0, {"tt": figures | {"avg_noise_mv": 0.5}, "ss": figures | {"avg_noise_mv": 0.7}},
                          fits=[0.5], supplies=[[20.0] * 16])
    objective, violations, worst = trial.judge(result, list(table().values()))
    assert objective == 0.7 and worst["avg_noise"] == 0.7
    assert all(value <= 0 for value in violations)


# ----------------------------------------------------------------------------
# Runs that fail
# ----------------------------------------------------------------------------

def tt(kit_name="sky130"):
    return study.study_corners(kit_name, ["tt"])[0]


@pytest.mark.parametrize("script, words", [
    ("echo 'supply_current_na = 2.0e+01'\necho 'tail_current_na = 5.0e+00'\necho 'avg_noise_mv = junk'\n",
     "'avg_noise_mv = junk' is not a number"),
    ("echo 'supply_current_na = 2.0e+01'\n", "no tail_current_na, avg_noise_mv printed"),
    ("echo 'Error: no such vector v(avg)'\n", "no such vector"),
    ("exit 1\n", "exit 1"),
], ids=["garbled_figure", "missing_figure", "error_line", "exit_code"])
def test_garbled_run_fails(tmp_path, monkeypatch, script, words):
    fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(trial.TrialError, match=words):
        trial.simulate("sky130", tt(), ROOT / "schematics" / "sky130" / "tab_neuron.spice", tmp_path / "run")


def test_run_without_its_sweep_file_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch,
                 "echo 'supply_current_na = 2.0e+01'\necho 'tail_current_na = 5.0e+00'\necho 'avg_noise_mv = 0.5'\n")
    with pytest.raises(trial.TrialError, match="sweep.dat"):
        trial.simulate("sky130", tt(), ROOT / "schematics" / "sky130" / "tab_neuron.spice", tmp_path / "run")


def test_run_past_its_limit_fails_with_the_deck(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "sleep 30\n")
    with pytest.raises(trial.TrialError, match=r"run\.sp ran past its limit of 1 s"):
        trial.simulate("sky130", tt(), ROOT / "schematics" / "sky130" / "tab_neuron.spice", tmp_path / "run", limit=1)


def test_failed_trial_is_counted_and_not_scored():
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = study._sampler(1, 4)
    run = optuna.create_study(sampler=sampler, directions=["minimize", "minimize"])
    asked = run.ask()
    sizes = space.suggest(asked, "sky130")
    study._tell(run, asked, trial.Result(asked.number, sizes, error="ngspice exit 1"), trial.rows("sky130"),
                study.signoff_names("sky130"))
    records = study.records(run, "sky130")
    assert records[0].state == "failed" and records[0].error == "ngspice exit 1"
    assert math.isnan(records[0].objective)
    assert study.ranking(records)[0].state == "failed"


def test_ranking_puts_the_sign_off_corners_before_the_crossings():
    crossing_only = study.Record(0, "complete", {}, 500, 0.3, [0.5, -0.1], signoff=[-0.1, -0.1])
    signoff_miss = study.Record(1, "complete", {}, 500, 0.3, [0.1, -0.1], signoff=[0.1, -0.1])
    smaller_at_signoff = study.Record(2, "complete", {}, 500, 0.3, [0.9, -0.1], signoff=[0.05, -0.1])
    for records in ([crossing_only, signoff_miss, smaller_at_signoff], [smaller_at_signoff, signoff_miss, crossing_only]):
        assert [entry.number for entry in study.ranking(records)] == [0, 2, 1]


def supplies(largest=20.0, draw=1, neuron=0):
    """Supply currents of three draws of 16 neurons, 19 to 20.5 nA, with one of them set to largest."""
    found = [[19.0 + 0.1 * k for k in range(16)] for _ in range(3)]
    found[draw][neuron] = largest
    return found


def stored_trial(kit_name, figures, area=500.0, crossing=None, drawn=None):
    """A study of one told trial, with the figures given at every corner of the study.

    crossing, a dict of figures, is laid over those of ff_hot. drawn gives the supply currents of the draws."""
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    run = optuna.create_study(sampler=study._sampler(1, 4), directions=["minimize", "minimize"])
    asked = run.ask()
    sizes = space.suggest(asked, kit_name)
    names = [corner.name for corner in study.study_corners(kit_name)]
    result = trial.Result(asked.number, sizes, area, {name: dict(figures) for name in names}, fits=[0.4, 0.5, 0.6],
                          supplies=supplies() if drawn is None else drawn)
    result.figures["ff_hot"] |= crossing or {}
    study._tell(run, asked, result, trial.study_rows(kit_name), study.signoff_names(kit_name))
    return run


FIGURES = {"supply_current_na": 20.0, "tail_current_na": 5.0, "avg_noise_mv": 0.5, "avg_tau_us": 1.0,
           "ihid_swing_ratio": 1.0}


def test_violations_follow_the_rows_whatever_the_storage_order():
    run = stored_trial("sky130", FIGURES | {"tail_current_na": 5.6})
    entry = study.records(run, "sky130")[0]
    names = [row.name for row in trial.study_rows("sky130")]
    assert len(entry.violations) == len(names)
    assert [name for name, value in zip(names, entry.violations) if value > 0] == ["tail_current"]
    assert entry.signoff == entry.violations and entry.missed == 1


def test_crossing_alone_is_kept_apart_from_the_sign_off_corners():
    run = stored_trial("sky130", FIGURES)
    stored = dict(run.trials[0].user_attrs["figures"])
    stored["ff_hot"] = dict(stored["ff_hot"], supply_current_na=31.0)
    names = [corner.name for corner in corners.read_corners(limits("sky130"), "sky130")]
    entry = study.judged(trial.Result(0, {}, 500.0, stored), trial.rows("sky130"), names)
    assert entry.missed == 1 and entry.signoff_missed == 0


def feasible_pair(meets_objective, open_objective):
    """A feasible trial that meets the crossings and one open at a crossing."""
    meets = study.Record(0, "complete", {}, 500, meets_objective, [-0.1, -0.1])
    open_ = study.Record(1, "complete", {}, 500, open_objective, [0.2, -0.1], signoff=[-0.1, -0.1])
    return meets, open_


@pytest.mark.parametrize("objectives", [(0.3, 0.3), (0.3, 0.5), (0.5, 0.3)], ids=["equal", "meets_lower", "open_lower"])
def test_ranking_puts_crossings_met_ahead_among_feasible_trials(objectives):
    meets, open_ = feasible_pair(*objectives)
    missing = study.Record(2, "complete", {}, 500, 0.1, [0.1, -0.1], signoff=[0.1, -0.1])
    assert meets.feasible and open_.feasible and not missing.feasible
    assert meets.meets_every_corner and not open_.meets_every_corner
    for records in ([meets, open_, missing], [missing, open_, meets], [open_, meets, missing]):
        assert [entry.number for entry in study.ranking(records)] == [0, 1, 2]


@pytest.mark.parametrize("objectives, expected", [((0.3, 0.5), [0, 1]), ((0.5, 0.3), [1, 0])])
def test_ranking_orders_feasible_trials_open_at_a_crossing_by_objective(objectives, expected):
    first = study.Record(0, "complete", {}, 500, objectives[0], [0.2, -0.1], signoff=[-0.1, -0.1])
    second = study.Record(1, "complete", {}, 500, objectives[1], [-0.1, 0.4], signoff=[-0.1, -0.1])
    for records in ([first, second], [second, first]):
        assert [entry.number for entry in study.ranking(records)] == expected


@pytest.mark.parametrize("value, feasible", [(0.0, True), (1e-6, False)])
def test_feasible_just_past_a_sign_off_margin(value, feasible):
    entry = study.Record(0, "complete", {}, 500, 0.3, [max(value, -0.1), 0.5], signoff=[value, -0.1])
    assert entry.feasible is feasible and not entry.meets_every_corner


def test_constraints_are_the_sign_off_violations():
    run = stored_trial("sky130", FIGURES, crossing={"supply_current_na": 31.0})
    frozen = run.trials[0]
    names = [row.name for row in trial.study_rows("sky130")]
    constraints = {name: frozen.system_attrs[f"constraints:{name}"] for name in names}
    assert all(value <= 0 for value in constraints.values())
    entry = study.records(run, "sky130")[0]
    assert entry.feasible and not entry.meets_every_corner
    assert [constraints[name] for name in names] == pytest.approx(entry.signoff)
    assert entry.violations[names.index("supply_current")] > 0


def test_trial_without_a_sign_off_corner_is_refused():
    result = trial.Result(0, {}, 500.0, {"ff_hot": dict(FIGURES)})
    with pytest.raises(trial.TrialError, match="none of them a sign-off corner"):
        study.judged(result, trial.rows("sky130"), study.signoff_names("sky130"))
    with pytest.raises(study.StudyError, match="no sign-off corner"):
        study.run("sky130", 1, "unused", batch=1, workers=1, corner_names=["ff_hot"], log=lambda line: None)


def report_of(tmp_path, crossing):
    """The report of a study of one trial, with the figures of crossing laid over those of ff_hot."""
    run = stored_trial("sky130", FIGURES, crossing=crossing)
    records = study.records(run, "sky130")
    settings = {"trials": 1, "batch": 1, "seed": 1, "corners": None, "hand_sizes": {}, "draws": 3,
                "hand": ROOT / "sizing" / "sky130" / "hand_sized.spice"}
    best = study.write_report("sky130", records, None, 60.0, 1, settings, tmp_path)
    return best, (tmp_path / "report.md").read_text()


def test_report_names_a_crossing_miss(tmp_path):
    best, text = report_of(tmp_path, {"supply_current_na": 31.0, "ihid_swing_ratio": 0.91})
    assert best.feasible
    assert "| feasible trials, every row met with margin at the sign-off corners and over the draws | 1 |" in text
    assert "| feasible trials that also meet every row at the crossings | 0 |" in text
    assert "| supply_current | ff_hot | 31 | max 27 | max 30 |" in text
    assert "| ihid_swing | ff_hot | 0.91 | min 0.918 | min 0.9 |" in text
    assert "ss_cold |" not in text.split("## 3 Crossings")[1]
    assert "do not bind" in text
    assert [line for line in text.splitlines() if line.startswith("## ")] == [
        "## 1 Study", "## 2 Chosen point", "## 3 Crossings", "## 4 Fit error against noise", "## 5 Noise against area"]
    assert "| 0 (chosen) | 0.5 | 0.5000 | 0.400, 0.500, 0.600 | 500.00 | no |" in text
    assert (tmp_path / "front.png").is_file()


def test_report_of_a_point_meeting_the_crossings(tmp_path):
    best, text = report_of(tmp_path, {})
    assert best.meets_every_corner
    assert "| feasible trials that also meet every row at the crossings | 1 |" in text
    assert "meets every row with margin at the crossings (ss_cold, ff_hot) as well" in text


def test_start_is_the_first_trial(tmp_path):
    start = middle("sky130")
    records, _ = study.run("sky130", 1, tmp_path, batch=1, workers=1, corner_names=["tt"], log=lambda line: None,
                           start=start, draws=1)
    assert records[0].sizes == start


def test_ranking_puts_feasible_first_then_fewest_missed_rows():
    records = [study.Record(0, "complete", {}, 500, 0.3, [0.2, -0.1]), study.Record(1, "complete", {}, 500, 0.9, [-0.1, -0.1]),
               study.Record(2, "failed", {}), study.Record(3, "complete", {}, 500, 0.1, [0.1, -0.1]),
               study.Record(4, "complete", {}, 500, 0.5, [-0.2, -0.1]), study.Record(5, "complete", {}, 500, 0.1, [0.05, 0.05])]
    assert [entry.number for entry in study.ranking(records)] == [4, 1, 3, 0, 5, 2]
    assert [entry.number for entry in study.ranking(records[::-1])] == [4, 1, 3, 0, 5, 2]


# ----------------------------------------------------------------------------
# Study deck against the sign-off benches
# ----------------------------------------------------------------------------

def bench_figures(kit_name, folder):
    """dc, noise and step benches run apart on the committed schematic at tt, as a sign-off run does."""
    schematic = ROOT / "schematics" / kit_name / "tab_neuron.spice"
    header = corners.header(kit_name, tt(kit_name))
    found = {}
    for name in ("dc", "noise", "step"):
        lines = (ROOT / "benches" / "tab_neuron" / f"{name}.sp").read_text().splitlines()
        run = folder / name
        run.mkdir(parents=True)
        (run / ".spiceinit").write_text(corners.spiceinit(kit_name))
        (run / "run.sp").write_text("\n".join([lines[0], *header, f".include {schematic}", *lines[1:]]) + "\n")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True, timeout=300)
        assert done.returncode == 0, done.stdout[-500:]
        for line in done.stdout.splitlines():
            match = trial.VALUE.fullmatch(line)
            if match and match[1] in trial.PRINTED:
                found[match[1]] = float(match[2])
    return found | dc_figures(folder / "dc") | step_figures(folder / "step")


@pytest.mark.parametrize("kit_name", KITS)
def test_study_deck_gives_the_benches_figures(tmp_path, kit_name):
    schematic = ROOT / "schematics" / kit_name / "tab_neuron.spice"
    together = trial.simulate(kit_name, tt(kit_name), schematic, tmp_path / "study")
    apart = bench_figures(kit_name, tmp_path / "benches")
    assert sorted(apart) == sorted(together)
    for name, value in apart.items():
        if name == "sigmoid_midpoint_mv":
            assert together[name] == pytest.approx(value, abs=0.01), name
        else:
            assert together[name] == pytest.approx(value, rel=2e-3), name


# Without mismatch every neuron of the population is the dc bench's neuron, so a supply that parts
# from the dc bench's would be an ammeter in the wrong pin or a neuron on another node.
@pytest.mark.parametrize("kit_name", KITS)
def test_population_supplies_are_the_dc_benchs_supply(tmp_path, kit_name):
    schematic = ROOT / "schematics" / kit_name / "tab_neuron.spice"
    dc = trial.bench_deck(trial.bench_lines(ROOT / "benches" / "tab_neuron" / "dc.sp"), kit_name, tt(kit_name), schematic)
    output = trial.run_deck(kit_name, dc, tmp_path / "dc", trial.RUN_LIMIT)
    wanted = trial.printed(output, ["supply_current_na"], tmp_path / "dc" / "run.log")["supply_current_na"]
    _, found = trial.simulate_population(kit_name, tt(kit_name), schematic, tmp_path / "population", 0)
    assert len(found) == 16 and wanted > 15
    assert found == pytest.approx([wanted] * 16, rel=1e-3)


# ----------------------------------------------------------------------------
# Short study against the committed trial table
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", KITS)
def test_short_study_repeats_the_trial_table(tmp_path, kit_name):
    seed = SHORT_SEEDS[kit_name]
    records, _ = study.run(kit_name, 3, tmp_path, batch=3, workers=2, seed=seed, corner_names=["tt"],
                           log=lambda line: None)
    study.trial_table(records, tmp_path / "trials.csv")
    found = study.read_table(tmp_path / "trials.csv")
    expected = study.read_table(TABLES / f"{kit_name}_trials.csv")
    assert f"--seed {seed} " in (TABLES / f"{kit_name}_trials.csv").read_text().splitlines()[0]
    assert [row["rank"] for row in expected] != ["1", "2", "3"]
    scored = ["noise_mv", "fit_error", trial.DRAWN]
    sized = [name for name in expected[0] if name not in ("rank", "area_um2", "violation", *scored)]
    assert [[row[name] for name in sized] for row in found] == [[row[name] for name in sized] for row in expected]
    assert [row["rank"] for row in found] == [row["rank"] for row in expected]
    for row, wanted in zip(found, expected):
        for name in scored:
            assert float(row[name]) == pytest.approx(float(wanted[name]), rel=0.01), name


def test_missing_trial_table_is_refused(tmp_path):
    with pytest.raises(study.StudyError, match="cannot be read"):
        study.read_table(tmp_path / "absent.csv")


def test_stored_study_goes_on_to_its_trial_count(tmp_path):
    storage = f"sqlite:///{tmp_path / 'study.db'}"
    seed = SHORT_SEEDS["sky130"]
    first, _ = study.run("sky130", 2, tmp_path / "a", batch=2, workers=2, seed=seed, corner_names=["tt"],
                         storage=storage, log=lambda line: None, draws=1)
    both, _ = study.run("sky130", 3, tmp_path / "b", batch=2, workers=2, seed=seed, corner_names=["tt"],
                        storage=storage, log=lambda line: None, draws=1)
    assert [entry.number for entry in both] == [0, 1, 2]
    assert [entry.sizes for entry in both[:2]] == [entry.sizes for entry in first]


# ----------------------------------------------------------------------------
# Fit error, the second objective
# ----------------------------------------------------------------------------

# The fixtures are the heads of a sign-off run's mismatch decks, with the kit root as $PDK_ROOT.
@pytest.mark.parametrize("kit_name, sample", [("sky130", 1), ("sg13g2", 2)])
def test_sample_header_is_the_sign_off_sample_header(kit_name, sample):
    expected = (HEADERS / f"{kit_name}_tt_sample_{sample}.sp").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    assert corners.header(kit_name, tt(kit_name), sample) == [line.rstrip() for line in expected.splitlines()[1:]]


def test_negative_sample_is_refused():
    with pytest.raises(corners.CornerError, match="negative"):
        corners.header("sky130", tt(), -1)


def test_population_deck_stops_after_its_first_case():
    text = trial.population_deck("sky130", tt(), ROOT / "schematics" / "sky130" / "tab_neuron.spice", 2)
    lines = text.splitlines()
    assert lines[0] == (ROOT / "benches" / "tab_neuron" / "population.sp").read_text().splitlines()[0]
    assert ".param MC_MM_SWITCH=1" in lines and ".option seed=2" in lines
    assert "wrdata square.dat" in text and "ladder.dat" not in text and "alter" not in text
    assert lines[-2:] == ["", ".end"] and lines[-3] == ".endc"
    commands = [line.split()[0] for line in lines if line.split() and line.split()[0] in ("op", "dc", "wrdata")]
    assert commands == ["op", "wrdata", "dc", "wrdata"]
    written = next(line for line in lines if line.startswith("wrdata supply.dat")).split()[2:]
    assert written == [f"i_vss{k}" for k in range(16)]
    for k in range(16):
        assert f"let i_vss{k} = i(vmss{k})" in lines
        assert any(line.split()[:3] == [f"x{k}", "vdd", f"vss{k}"] for line in lines if line.strip())
        assert any(line.split() == [f"vmss{k}", f"vss{k}", "0", "0"] for line in lines)


def population_files(folder, supplies):
    """square.dat of 16 sigmoids with spread midpoints and supply.dat of the given currents in nA."""
    folder.mkdir(parents=True, exist_ok=True)
    steps = [k * 0.04 - 0.3 for k in range(16)]
    lines = ["x_in y_in " + " ".join(f"i_hid{k}" for k in range(16))]
    for y in steps:
        for x in steps:
            currents = [5e-9 / (1 + math.exp(-(x + y - 0.04 * (k - 7.5)) / 0.05)) for k in range(16)]
            lines.append(" ".join(f"{value:.6e}" for value in (x, y, *currents)))
    (folder / "square.dat").write_text("\n".join(lines) + "\n")
    names = [f"i_vss{k}" for k in range(len(supplies))]
    (folder / "supply.dat").write_text(f"vdd {' '.join(names)}\n1.8 " + " ".join(f"{value * 1e-9:.8e}" for value in supplies)
                                       + "\n")
    return folder


def test_population_run_gives_its_fit_error_and_supplies(tmp_path, monkeypatch):
    made = population_files(tmp_path / "made", [19.0 + 0.25 * k for k in range(16)])
    fake_ngspice(tmp_path, monkeypatch, f"cp {made}/square.dat {made}/supply.dat .\n")
    fit, found = trial.simulate_population("sky130", tt(), ROOT / "schematics" / "sky130" / "tab_neuron.spice",
                                           tmp_path / "population_1", 1)
    assert 0 < fit < 1
    assert found == pytest.approx([19.0 + 0.25 * k for k in range(16)], rel=1e-6)


@pytest.mark.parametrize("script, words", [
    ("cp {made}/square.dat .\n", "supply.dat: no such file"),
    ("cp {made}/square.dat {made}/supply.dat .\nsed -i 's/ [^ ]*$//; 1s/ i_vss15$//' supply.dat\n", "no column i_vss15"),
    ("cp {made}/square.dat {made}/supply.dat .\nsed -i '2s/ [^ ]*$/ nan/' supply.dat\n", "not finite"),
], ids=["missing_file", "missing_neuron", "not_finite"])
def test_population_run_without_its_supplies_fails(tmp_path, monkeypatch, script, words):
    made = population_files(tmp_path / "made", [20.0] * 16)
    fake_ngspice(tmp_path, monkeypatch, script.format(made=made))
    with pytest.raises(trial.TrialError, match=f"population_1: .*{words}"):
        trial.simulate_population("sky130", tt(), ROOT / "schematics" / "sky130" / "tab_neuron.spice",
                                  tmp_path / "population_1", 1)


def test_population_run_past_its_limit_fails_with_the_deck(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "sleep 5")
    with pytest.raises(trial.TrialError, match=r"population_1/run.sp ran past its limit of 1 s"):
        trial.simulate_population("sky130", tt(), ROOT / "schematics" / "sky130" / "tab_neuron.spice",
                                  tmp_path / "population_1", 1, limit=1)


def test_population_run_without_its_data_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo done")
    with pytest.raises(trial.TrialError, match="square.dat: no such file"):
        trial.simulate_population("sky130", tt(), ROOT / "schematics" / "sky130" / "tab_neuron.spice",
                                  tmp_path / "population_1", 1)


def test_trial_without_a_draw_is_failed():
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    run = optuna.create_study(sampler=study._sampler(1, 4), directions=["minimize", "minimize"])
    asked = run.ask()
    names = [corner.name for corner in study.study_corners("sky130")]
    result = trial.Result(asked.number, space.suggest(asked, "sky130"), 500.0, {name: dict(FIGURES) for name in names})
    study._tell(run, asked, result, trial.study_rows("sky130"), study.signoff_names("sky130"))
    entry = study.records(run, "sky130")[0]
    assert entry.state == "failed" and "no draw" in entry.error


def drawn_trial(kit_name="sky130", fits=(0.4, 0.5, 0.6), drawn=None):
    """A Result with the figures of FIGURES at every corner of the study and the given draws."""
    names = [corner.name for corner in study.study_corners(kit_name)]
    return trial.Result(0, {}, 500.0, {name: dict(FIGURES) for name in names}, fits=list(fits),
                        supplies=supplies() if drawn is None else drawn)


@pytest.mark.parametrize("largest, feasible", [(26.99, True), (27.01, False)])
def test_supply_just_past_its_margin_in_one_draw(largest, feasible):
    run = stored_trial("sky130", FIGURES, drawn=supplies(largest, draw=1, neuron=9))
    constraint = run.trials[0].system_attrs["constraints:supply_current_mismatch"]
    entry = study.records(run, "sky130")[0]
    assert (constraint <= 0) is feasible
    assert entry.feasible is feasible and entry.meets_every_corner is feasible
    assert entry.worst["supply_current_mismatch"] == largest and entry.supply_mismatch == largest
    assert entry.signoff_missed == int(not feasible)


@pytest.mark.parametrize("first, last", [(21.5, 26.5), (26.5, 21.5)])
def test_largest_supply_is_found_over_the_draws_in_either_order(first, last):
    drawn = supplies()
    drawn[0][3], drawn[2][14] = first, last
    entry = study.judged(drawn_trial(drawn=drawn), trial.study_rows("sky130"), study.signoff_names("sky130"))
    assert entry.worst["supply_current_mismatch"] == 26.5 and entry.supply_mismatch == 26.5
    assert entry.feasible


@pytest.mark.parametrize("drawn, words", [
    ([], "no draw of the population with its supply currents"),
    (supplies()[:2], "3 draws and supply currents of 2"),
    ([supplies()[0], supplies()[1][:15], supplies()[2]], "draw 2 holds 15 supply currents"),
    ([supplies()[0], supplies()[1], [*supplies()[2][:15], math.nan]], "not finite"),
], ids=["no_supplies", "draw_without_supplies", "missing_neuron", "not_finite"])
def test_trial_without_every_supply_of_its_draws_is_failed(drawn, words):
    with pytest.raises(trial.TrialError, match=words):
        study.judged(drawn_trial(drawn=drawn), trial.study_rows("sky130"), study.signoff_names("sky130"))
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    run = optuna.create_study(sampler=study._sampler(1, 4), directions=["minimize", "minimize"])
    asked = run.ask()
    result = dataclasses.replace(drawn_trial(drawn=drawn), number=asked.number, sizes=space.suggest(asked, "sky130"))
    study._tell(run, asked, result, trial.study_rows("sky130"), study.signoff_names("sky130"))
    entry = study.records(run, "sky130")[0]
    assert entry.state == "failed" and not entry.feasible and re.search(words, entry.error)


def test_stored_trial_without_supplies_is_failed():
    run = stored_trial("sky130", FIGURES)
    frozen = run.trials[0]
    attrs = {name: value for name, value in frozen.user_attrs.items() if name != "supplies"}
    earlier = optuna.trial.create_trial(params=frozen.params, distributions=frozen.distributions, values=frozen.values,
                                        user_attrs=attrs)
    entry = study.record(earlier, "sky130", trial.study_rows("sky130"), study.signoff_names("sky130"))
    assert entry.state == "failed" and not entry.feasible and "no draw" in entry.error


def test_trial_table_and_report_hold_the_largest_supply(tmp_path):
    records = study.records(stored_trial("sky130", FIGURES, drawn=supplies(27.01, draw=2, neuron=4)), "sky130")
    study.trial_table(records, tmp_path / "trials.csv")
    row = study.read_table(tmp_path / "trials.csv")[0]
    assert float(row["supply_mismatch_na"]) == pytest.approx(27.01)
    settings = {"trials": 1, "batch": 1, "seed": 1, "corners": None, "hand_sizes": {}, "draws": 3,
                "hand": ROOT / "sizing" / "sky130" / "hand_sized.spice"}
    best = study.write_report("sky130", records, None, 60.0, 1, settings, tmp_path)
    text = (tmp_path / "report.md").read_text()
    assert not best.feasible and best.signoff_missed == 1
    assert "misses supply_current_mismatch with margin" in text
    assert "| 3 | 19 | 27.01 | +10.0% |" in text and "| 1 | 19 | 20.5 | +31.7% |" in text
    assert "supply_current_mismatch row is a constraint too" in text and "at most 27 nA" in text


def test_evaluation_keeps_the_supplies_of_each_draw(tmp_path, monkeypatch):
    calls = []

    def population(kit_name, corner, schematic, folder, sample, limit=trial.RUN_LIMIT):
        calls.append((corner.name, sample))
        return 0.1 * sample, [20.0 + sample] * 16

    monkeypatch.setattr(trial, "area", lambda kit_name, schematic: 450.0)
    monkeypatch.setattr(trial, "simulate", lambda kit_name, corner, schematic, folder: dict(FIGURES))
    monkeypatch.setattr(trial, "simulate_population", population)
    result = trial.evaluate(("sky130", 0, None, str(tmp_path / "trial"), [tt()], 3))
    assert result.error == ""
    assert calls == [("tt", 1), ("tt", 2), ("tt", 3)]
    assert result.fits == pytest.approx([0.1, 0.2, 0.3]) and result.supplies == [[21.0] * 16, [22.0] * 16, [23.0] * 16]


def test_study_without_draws_is_refused():
    with pytest.raises(study.StudyError, match="0 draws"):
        study.run("sky130", 1, "unused", batch=1, workers=1, corner_names=["tt"], log=lambda line: None, draws=0)


def test_fit_is_the_mean_of_the_draws():
    entry = study.Record(0, "complete", {}, 500, 0.3, [-0.1], fits=[0.2, 0.5, 0.8])
    assert entry.fit == pytest.approx(0.5)
    assert math.isnan(study.Record(1, "complete", {}, 500, 0.3, [-0.1]).fit)


def scored(number, noise, fit, signoff=-0.1):
    return study.Record(number, "complete", {}, 500, noise, [signoff], signoff=[signoff], fits=[fit])


@pytest.mark.parametrize("order", [1, -1])
def test_ranking_orders_feasible_trials_by_fit_error_then_noise(order):
    records = [scored(0, 0.3, 0.40), scored(1, 0.2, 0.45), scored(2, 0.1, 0.40), scored(3, 0.05, 0.30, signoff=0.1)]
    assert [entry.number for entry in study.ranking(records[::order])] == [2, 0, 1, 3]


@pytest.mark.parametrize("order", [1, -1])
def test_front_keeps_the_trials_that_nothing_beats(order):
    records = [scored(0, 0.3, 0.20), scored(1, 0.2, 0.45), scored(2, 0.1, 0.50), scored(3, 0.25, 0.45),
               scored(4, 0.3, 0.20), scored(5, 0.05, 0.10, signoff=0.1), study.Record(6, "failed", {})]
    assert [entry.number for entry in study.front(records[::order])] == [2, 1, 0, 4]


def test_front_is_empty_without_a_feasible_trial():
    assert study.front([scored(0, 0.1, 0.2, signoff=0.1)]) == []


def test_front_and_ranking_agree_on_the_chosen_point():
    records = [scored(0, 0.3, 0.25), scored(1, 0.2, 0.45), scored(2, 0.1, 0.50), scored(3, 0.4, 0.25)]
    assert study.ranking(records)[0].number == 0
    assert study.ranking(records)[0] in study.front(records)


@pytest.mark.parametrize("kit_name", KITS)
def test_device_sizes_are_drawn_on_a_log_scale_and_rounded_to_their_steps(kit_name):
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    run = optuna.create_study(sampler=study._sampler(2, 4), directions=["minimize", "minimize"])
    asked = run.ask()
    sizes = space.suggest(asked, kit_name)
    ranges, _ = space.parameters(kit_name)
    for name, r in ranges.items():
        assert asked.distributions[name].log is (not name.startswith("cap_")), name
        assert round(sizes[name] / r.step, 6) == round(sizes[name] / r.step), name
    assert {"pair_w", "pair_l", "tail_w", "tail_l"} <= space.LOG_SCALE


@pytest.mark.parametrize("order", [1, -1])
def test_chosen_point_is_on_the_front_of_the_trials_that_meet_every_corner(order):
    open_ = scored(0, 0.1, 0.30)
    open_.violations = [0.2]
    beaten = scored(1, 0.2, 0.35)
    low_noise = scored(2, 0.05, 0.50)
    records = [open_, beaten, low_noise][::order]
    assert [entry.number for entry in study.front(records)] == [2, 0]
    assert [entry.number for entry in study.front(records, everywhere=True)] == [2, 1]
    assert [entry.number for entry in study.ranking(records)] == [1, 2, 0]


@pytest.mark.parametrize("order", [1, -1])
def test_chosen_point_is_on_the_feasible_front_where_no_trial_meets_every_corner(order):
    records = [scored(0, 0.1, 0.30), scored(1, 0.2, 0.35), scored(2, 0.05, 0.50)]
    for entry in records:
        entry.violations = [0.2]
    assert [entry.number for entry in study.ranking(records[::order])] == [0, 2, 1]
