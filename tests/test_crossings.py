# ----------------------------------------------------------------------------
# test_crossings.py  Corner crossings of the neuron outside CI
# ----------------------------------------------------------------------------

import math
import pathlib
import re

import pytest

from conftest import fake_ngspice

from goplin.sizing import corners, crossings, space, trial

ROOT      = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "schematics" / "sky130" / "tab_neuron.spice"

# name, process, temperature, supply, passives
EXPECTED = {
    "sky130": [
        ("ss_cold",          "ss", -40, 1.62, "high"),
        ("ff_hot",           "ff",  85, 1.62, "low"),
        ("ss_low_passives",  "ss",  27, 1.62, "low"),
        ("ff_high_passives", "ff",  27, 1.98, "high"),
    ],
    "sg13g2": [
        ("ss_cold",          "ss", -40, 1.08, "wcs"),
        ("ff_hot",           "ff",  85, 1.08, "bcs"),
        ("ss_low_passives",  "ss",  27, 1.08, "bcs"),
        ("ff_high_passives", "ff",  27, 1.32, "wcs"),
    ],
}

FIGURES = {"supply_current_na": 20.0, "tail_current_na": 5.0, "avg_noise_mv": 0.15, "avg_tau_us": 5.0,
           "ihid_swing_ratio": 1.02}


def rows(kit_name="sky130"):
    return {row.name: row for row in trial.rows(kit_name)}


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kit_name", list(EXPECTED))
def test_crossings_of_each_kit(kit_name):
    found = crossings.crossing_corners(kit_name)
    assert [(c.name, c.process, c.temp, c.vdd, c.res, c.cap) for c in found] == \
           [(name, process, temp, pytest.approx(vdd), passives, passives) for name, process, temp, vdd, passives in EXPECTED[kit_name]]


@pytest.mark.parametrize("kit_name", list(EXPECTED))
def test_cold_and_hot_are_the_studys_crossings(kit_name):
    signoff = corners.read_corners(ROOT / trial.LIMITS.format(kit=kit_name), kit_name)
    assert crossings.crossing_corners(kit_name)[:2] == corners.crossings(signoff, space.kit(kit_name).vdd)


@pytest.mark.parametrize("process", ["ss", "ff"])
def test_limits_without_a_slow_or_fast_corner_fail(tmp_path, process):
    (tmp_path / "signoff").mkdir()
    text = "".join(f"[[corner]]\nname = '{name}'\nprocess = '{name}'\nvdd = 1.8\ntemp = 27\n\n"
                   for name in ("tt", "ss", "ff") if name != process)
    (tmp_path / "signoff" / "tab_neuron_sky130.limits.toml").write_text(text)
    with pytest.raises(corners.CornerError, match=f"process {process}"):
        crossings.crossing_corners("sky130", tmp_path)


def test_unknown_kit_is_refused(capsys):
    with pytest.raises(crossings.CrossingError, match="nokit"):
        crossings.crossing_corners("nokit")
    assert crossings.main(["--kit", "nokit"]) == 1
    assert "known kits are sky130, sg13g2" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_missing_netlist_fails_with_its_path(tmp_path, capsys):
    absent = tmp_path / "absent.spice"
    with pytest.raises(crossings.CrossingError, match=re.escape(str(absent))):
        crossings.netlist_file("sky130", absent)
    assert crossings.main(["--kit", "sky130", "--netlist", str(absent), "--folder", str(tmp_path / "runs")]) == 1
    assert str(absent) in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_missing_extracted_netlist_fails_with_its_path(tmp_path):
    with pytest.raises(crossings.CrossingError, match="build/signoff/tab_neuron_sg13g2/netlists/tab_neuron.spice"):
        crossings.netlist_file("sg13g2", None, tmp_path)


# ----------------------------------------------------------------------------
# Judging against the locked limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, inside, past", [
    ("supply_current", 29.999, 30.001),
    ("ihid_swing",     0.9001, 0.8999),
    ("tail_current",   5.4999, 5.5001),
    ("tail_current",   4.5001, 4.4999),
], ids=["max_row", "min_row", "band_top", "band_bottom"])
def test_value_just_past_a_locked_limit_is_missed(name, inside, past):
    row = rows()[name]
    assert crossings.met(row, inside)
    assert not crossings.met(row, past)


def test_study_margin_is_not_applied():
    row = rows()["supply_current"]
    assert trial.excess(row, 28.0) > 0
    assert crossings.met(row, 28.0)


@pytest.mark.parametrize("value", [math.nan, math.inf, "8.5", None])
def test_value_that_is_not_a_finite_number_is_refused(value):
    with pytest.raises(crossings.CrossingError, match="not a finite number"):
        crossings.met(rows()["tail_current"], value)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def finished(kit_name, hot=None, error=""):
    chosen = crossings.crossing_corners(kit_name)
    outcomes = [crossings.Outcome(corner, dict(FIGURES), seconds=2.0) for corner in chosen]
    if hot:
        outcomes[1].figures |= hot
    if error:
        outcomes[2] = crossings.Outcome(chosen[2], error=error, seconds=1.0)
    return chosen, crossings.Run(ROOT / crossings.SCHEMATIC.format(kit=kit_name), outcomes, 4.0)


def test_report_marks_each_miss_with_a_line():
    chosen, run = finished("sg13g2", {"tail_current_na": 8.485, "supply_current_na": 30.456})
    text = crossings.report("sg13g2", [run], "python -m goplin.sizing.crossings --kit sg13g2", chosen)
    assert "generated by `python -m goplin.sizing.crossings --kit sg13g2`" in text
    assert "| tail_current (nA) | 4.5 to 5.5 | 5 | **8.485 missed** | 5 | 5 |" in text
    assert "- tail_current at ff_hot (ff, 85 °C, 1.08 V) reads 8.485 nA, above its maximum of 5.5." in text
    assert "- supply_current at ff_hot (ff, 85 °C, 1.08 V) reads 30.456 nA, above its maximum of 30." in text
    assert [(row.name, corner.name) for row, corner, _ in crossings.misses(run, trial.rows("sg13g2"))] == \
           [("supply_current", "ff_hot"), ("tail_current", "ff_hot")]


def test_report_of_a_min_row_miss():
    chosen, run = finished("sky130", {"ihid_swing_ratio": 0.8999})
    text = crossings.report("sky130", [run], "command", chosen)
    assert "reads 0.8999, below its minimum of 0.9." in text


def test_report_of_a_failed_run_judges_nothing_there():
    chosen, run = finished("sky130", error="run.sp: ngspice exit 1")
    text = crossings.report("sky130", [run], "command", chosen)
    assert "| supply_current (nA) | max 30 | 20 | 20 | failed | 20 |" in text
    assert "- ss_low_passives: run.sp: ngspice exit 1" in text
    assert "Every row is met" not in text


# ----------------------------------------------------------------------------
# Runs that fail
# ----------------------------------------------------------------------------

def test_garbled_run_fails_and_is_reported_failed(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, "echo 'supply_current_na = 2.0e+01'\necho 'tail_current_na = junk'\n")
    report = tmp_path / "crossings.md"
    assert crossings.main(["--kit", "sky130", "--netlist", str(SCHEMATIC), "--folder", str(tmp_path / "runs"),
                           "--report", str(report)]) == 1
    assert "4 runs failed" in capsys.readouterr().err
    text = report.read_text()
    assert "'tail_current_na = junk' is not a number" in text
    assert "| supply_current (nA) | max 30 | failed | failed | failed | failed |" in text
    assert "Every row is met" not in text


def test_run_past_its_limit_fails_with_the_deck(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exec sleep 30\n")
    chosen = crossings.crossing_corners("sky130")[:1]
    run = crossings.run("sky130", SCHEMATIC, tmp_path / "runs", chosen, limit=1)
    assert re.search(r"ss_cold/run\.sp ran past its limit of 1 s", run.outcomes[0].error)
