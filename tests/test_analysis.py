# ----------------------------------------------------------------------------
# test_analysis.py  Extraction of the neuron figures from run data
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import printed

from goplin.analysis import post
from goplin.analysis.neuron import SETTLED, SMALLEST_STEP, STEP_POINTS, SWEEP_POINTS, FOLLOWS
from goplin.analysis.neuron import settling, sigmoid, slope_factor, thermal_voltage
from goplin.analysis.waveform import AnalysisError, crossing, crossings, read_columns

CASES     = pathlib.Path(__file__).resolve().parent / "cases" / "analysis"
ROOT      = pathlib.Path(__file__).resolve().parent.parent
THERMAL   = thermal_voltage(27)
TAIL      = 5e-9
STEP_AT   = 1e-6        # the step bench's edge and run length
RUN_END   = 201e-6


def write_columns(path, columns):
    """A file laid out as ngspice's wrdata writes it, with the scale as the first column."""
    rows = np.column_stack(list(columns.values()))
    lines = [" " + "  ".join(f"{name:<16}" for name in columns)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def logistic(vin, width_voltage, midpoint, rising=True):
    """ihid and ihidb of an ideal pair whose slope voltage n U_T is width_voltage."""
    share = 1 / (1 + np.exp(-(vin - midpoint) / width_voltage))
    if not rising:
        share = 1 - share
    return TAIL * share, TAIL * (1 - share)


def exponential_step(tau, before=0.9, step=10e-3, points=40001, edge=1e-9, end=RUN_END):
    """Input edge at STEP_AT and an output that follows it exactly as one pole of time constant tau."""
    time = np.unique(np.concatenate((np.linspace(0, end, points), [STEP_AT, STEP_AT + edge])))
    vin = before + step * np.clip((time - STEP_AT) / edge, 0, 1)
    middle = STEP_AT + edge / 2
    vout = before + step * (1 - np.exp(-np.clip(time - middle, 0, None) / tau))
    return time, vin, vout


# ----------------------------------------------------------------------------
# Reading wrdata files
# ----------------------------------------------------------------------------

def test_reads_the_columns_of_an_ngspice_sweep():
    columns = read_columns(CASES / "sweep_tt.dat", ["v_in", "i_hid", "i_hidb"], SWEEP_POINTS)
    assert len(columns["v_in"]) == 241
    assert columns["v_in"][0] == pytest.approx(-0.3)
    assert columns["v_in"][-1] == pytest.approx(0.3)
    assert columns["i_hidb"][0] == pytest.approx(5.02038143e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(AnalysisError, match="no such file"):
        read_columns(tmp_path / "sweep.dat", ["v_in"], 2)


def test_empty_file_fails(tmp_path):
    (tmp_path / "sweep.dat").write_text("\n")
    with pytest.raises(AnalysisError, match="empty"):
        read_columns(tmp_path / "sweep.dat", ["v_in"], 2)


def test_missing_column_fails(tmp_path):
    path = write_columns(tmp_path / "sweep.dat", {"v-sweep": np.arange(4.0), "v_in": np.arange(4.0)})
    with pytest.raises(AnalysisError, match="no column i_hid"):
        read_columns(path, ["v_in", "i_hid"], 2)


def test_column_named_twice_fails(tmp_path):
    (tmp_path / "sweep.dat").write_text("v_in v_in\n1 2\n3 4\n")
    with pytest.raises(AnalysisError, match="twice"):
        read_columns(tmp_path / "sweep.dat", ["v_in"], 2)


@pytest.mark.parametrize("row, words", [
    ("0.1 abc 0.3", "not a row of numbers"),
    ("0.1 0.2", "2 fields"),
    ("0.1 0.2 0.3 0.4", "4 fields"),
    ("0.1 nan 0.3", "not finite"),
    ("0.1 0.2 -inf", "not finite"),
])
def test_garbled_row_fails(tmp_path, row, words):
    (tmp_path / "sweep.dat").write_text(f"v_in i_hid i_hidb\n0 1 2\n{row}\n0.2 1 2\n")
    with pytest.raises(AnalysisError, match=words):
        read_columns(tmp_path / "sweep.dat", ["v_in", "i_hid"], 2)


def test_point_count_just_below_the_least_fails(tmp_path):
    path = write_columns(tmp_path / "sweep.dat", {"v-sweep": np.arange(15.0), "v_in": np.arange(15.0)})
    with pytest.raises(AnalysisError, match="15 points"):
        read_columns(path, ["v_in"], 16)
    path = write_columns(tmp_path / "sweep.dat", {"v-sweep": np.arange(16.0), "v_in": np.arange(16.0)})
    assert len(read_columns(path, ["v_in"], 16)["v_in"]) == 16


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossing_is_interpolated_between_samples():
    assert crossing([0, 1, 2], [0, 10, 20], 5, "y") == pytest.approx(0.5)
    assert crossing([0, 1, 2], [20, 10, 0], 15, "y") == pytest.approx(0.5)


def test_crossing_on_a_sample_is_counted_once():
    assert list(crossings([0, 1, 2], [0, 5, 10], 5)) == [1.0]
    assert list(crossings([0, 1, 2], [5, 6, 7], 5)) == [0.0]


def test_level_never_reached_fails():
    with pytest.raises(AnalysisError, match="never reaches"):
        crossing([0, 1, 2], [0, 1, 2], 3, "y")


def test_level_reached_twice_fails():
    with pytest.raises(AnalysisError, match="2 times"):
        crossing([0, 1, 2], [0, 2, 0], 1, "y")


# ----------------------------------------------------------------------------
# Sigmoid
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rising", [True, False])
def test_logistic_width_is_2_ln9_n_ut(rising):
    vin = np.linspace(-0.3, 0.3, 601)
    slope_voltage = 1.4 * THERMAL
    ihid, ihidb = logistic(vin, slope_voltage, 0.02, rising)
    found = sigmoid(vin, ihid, ihidb)
    assert found.width == pytest.approx(2 * math.log(9) * slope_voltage, rel=2e-3)
    assert found.width == pytest.approx(0.15911, rel=2e-3)
    assert found.midpoint == pytest.approx(0.02, abs=5e-5)
    assert found.swing_ratio == pytest.approx(1.0, abs=1e-3)
    assert found.tail == pytest.approx(TAIL)


def test_midpoints_of_unequal_sigmoids_keep_their_sign():
    vin = np.linspace(-0.3, 0.3, 601)
    left = sigmoid(vin, *logistic(vin, 0.03, -0.05)).midpoint
    right = sigmoid(vin, *logistic(vin, 0.03, 0.07)).midpoint
    assert left == pytest.approx(-0.05, abs=5e-5)
    assert right == pytest.approx(0.07, abs=5e-5)


def test_swing_is_divided_by_the_sigmoid_tail():
    vin = np.linspace(-0.3, 0.3, 601)
    share = 1 / (1 + np.exp(-vin / 0.02))
    ihid = 0.62 * TAIL * share
    found = sigmoid(vin, ihid, TAIL - ihid)
    assert found.swing_ratio == pytest.approx(0.62, rel=1e-5)
    assert found.swing_ratio < 0.9


def test_sweep_point_count_just_below_the_least_fails():
    vin = np.linspace(-0.3, 0.3, SWEEP_POINTS - 1)
    with pytest.raises(AnalysisError, match=f"{SWEEP_POINTS - 1} points"):
        sigmoid(vin, *logistic(vin, 0.05, 0))
    vin = np.linspace(-0.3, 0.3, SWEEP_POINTS)
    assert sigmoid(vin, *logistic(vin, 0.05, 0)).width > 0


def test_sweep_must_span_the_mid_supply_point():
    vin = np.linspace(0.01, 0.3, 100)
    with pytest.raises(AnalysisError, match="outside the data"):
        sigmoid(vin, *logistic(vin, 0.03, 0.1))


def test_flat_current_fails():
    vin = np.linspace(-0.3, 0.3, 61)
    with pytest.raises(AnalysisError, match="does not change"):
        sigmoid(vin, np.full(61, 2.5e-9), np.full(61, 2.5e-9))


def test_sigmoid_that_turns_back_fails():
    vin = np.linspace(-0.3, 0.3, 61)
    ihid = TAIL * np.exp(-(vin / 0.1) ** 2)
    with pytest.raises(AnalysisError, match="2 times"):
        sigmoid(vin, ihid, TAIL - ihid)


def test_sweep_that_does_not_increase_fails():
    vin = np.linspace(-0.3, 0.3, 61)
    ihid, ihidb = logistic(vin, 0.03, 0)
    vin[30] = vin[29]
    with pytest.raises(AnalysisError, match="does not increase"):
        sigmoid(vin, ihid, ihidb)


def test_sourced_currents_fail():
    vin = np.linspace(-0.3, 0.3, 61)
    ihid, ihidb = logistic(vin, 0.03, 0)
    with pytest.raises(AnalysisError, match="not a sunk current"):
        sigmoid(vin, -ihid, -ihidb)


def test_nan_in_the_sweep_fails():
    vin = np.linspace(-0.3, 0.3, 61)
    ihid, ihidb = logistic(vin, 0.03, 0)
    ihid[10] = np.nan
    with pytest.raises(AnalysisError, match="not finite"):
        sigmoid(vin, ihid, ihidb)


def test_real_sweep_gives_the_printed_figures():
    columns = read_columns(CASES / "sweep_tt.dat", ["v_in", "i_hid", "i_hidb"], SWEEP_POINTS)
    found = sigmoid(columns["v_in"], columns["i_hid"], columns["i_hidb"])
    assert found.swing_ratio == pytest.approx(1.04644, rel=1e-5)
    assert found.width * 1e3 == pytest.approx(162.586, rel=1e-5)
    assert found.midpoint * 1e3 == pytest.approx(2.13916, rel=1e-4)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("before, step", [(0.9, 10e-3), (0.91, -10e-3)])
def test_exponential_tau(before, step):
    found = settling(*exponential_step(2e-6, before, step))
    assert found.tau == pytest.approx(2e-6, rel=1e-3)
    assert found.start == pytest.approx(STEP_AT + 0.5e-9)
    assert found.step == pytest.approx(step, rel=1e-6)


def test_unequal_time_constants_in_both_orders():
    short, long = (settling(*exponential_step(tau)).tau for tau in (0.5e-6, 5e-6))
    assert short == pytest.approx(0.5e-6, rel=2e-3)
    assert long == pytest.approx(5e-6, rel=1e-3)


def test_ringing_output_takes_the_first_crossing():
    time, vin, vout = exponential_step(1e-6, points=200001)
    after = np.clip(time - (STEP_AT + 0.5e-9), 0, None)
    vout = 0.9 + 10e-3 * (1 - np.exp(-after / 2e-6) * np.cos(after * 5e6))
    low, high = 0.0, math.pi / 5e6
    for _ in range(60):
        middle = (low + high) / 2
        if math.exp(-middle / 2e-6) * math.cos(middle * 5e6) > math.exp(-1):
            low = middle
        else:
            high = middle
    assert len(crossings(time, vout, 0.9 + 10e-3 * (1 - math.exp(-1)))) > 1
    assert settling(time, vin, vout).tau == pytest.approx(low, rel=1e-3)


def test_twice_the_limit_settles_within_the_bench_run():
    assert settling(*exponential_step(20e-6)).tau == pytest.approx(20e-6, rel=1e-3)


def test_long_time_constant_has_not_settled():
    with pytest.raises(AnalysisError, match="not settled"):
        settling(*exponential_step(60e-6))


@pytest.mark.parametrize("share, settles", [(SETTLED * 0.95, True), (SETTLED * 1.05, False)])
def test_drift_at_the_end_just_either_side_of_the_limit(share, settles):
    time, vin, vout = exponential_step(1e-6)
    drift = share * 10e-3 / (1 - share)
    late = STEP_AT + 0.8 * (RUN_END - STEP_AT)
    vout = vout + drift * np.clip((time - late) / (RUN_END - late), 0, 1)
    if settles:
        assert settling(time, vin, vout).tau == pytest.approx(1e-6, rel=2e-2)
    else:
        with pytest.raises(AnalysisError, match="not settled"):
            settling(time, vin, vout)


@pytest.mark.parametrize("size, found", [(SMALLEST_STEP * 1.1, True), (SMALLEST_STEP * 0.9, False)])
def test_input_step_just_either_side_of_the_smallest(size, found):
    waveform = exponential_step(1e-6, step=size)
    if found:
        assert settling(*waveform).tau == pytest.approx(1e-6, rel=1e-3)
    else:
        with pytest.raises(AnalysisError, match="step is missing"):
            settling(*waveform)


def test_constant_input_has_no_step():
    time, vin, vout = exponential_step(1e-6)
    with pytest.raises(AnalysisError, match="step is missing"):
        settling(time, np.full(len(time), 0.9), vout)


def test_pulse_that_returns_has_no_step():
    time, vin, vout = exponential_step(1e-6)
    vin = np.where(time > 100e-6, 0.9, vin)
    with pytest.raises(AnalysisError, match="step is missing"):
        settling(time, vin, vout)


@pytest.mark.parametrize("gain, found", [(FOLLOWS * 1.1, True), (FOLLOWS * 0.9, False), (-1.0, False)])
def test_output_that_barely_follows_or_moves_against_the_input(gain, found):
    time, vin, vout = exponential_step(1e-6)
    vout = 0.9 + gain * (vout - 0.9)
    if found:
        assert settling(time, vin, vout).tau == pytest.approx(1e-6, rel=1e-3)
    else:
        with pytest.raises(AnalysisError, match="output moves"):
            settling(time, vin, vout)


def test_step_point_count_just_below_the_least_fails():
    time = np.linspace(0, 10e-6, STEP_POINTS - 1)
    vin = np.where(time > 2e-6, 0.91, 0.9)
    with pytest.raises(AnalysisError, match=f"{STEP_POINTS - 1} points"):
        settling(time, vin, vin)
    time = np.linspace(0, 10e-6, STEP_POINTS)
    vin = np.where(time > 2e-6, 0.91, 0.9)
    vout = np.where(time > 2e-6, 0.9 + 0.01 * (1 - np.exp(-(time - 2e-6) / 1e-6)), 0.9)
    assert settling(time, vin, vout).tau > 0


def test_step_at_the_end_of_the_run_fails():
    time = np.linspace(0, 10e-6, 101)
    vin = np.where(time >= 10e-6, 0.91, 0.9)
    with pytest.raises(AnalysisError, match="ends too soon"):
        settling(time, vin, vin)


def test_output_ahead_of_the_input_edge_fails():
    time = np.linspace(0, 100e-6, 10001)
    vin = 0.9 + 0.01 * np.clip((time - 1e-6) / 20e-6, 0, 1)
    vout = 0.9 + 0.01 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 0.1e-6))
    with pytest.raises(AnalysisError, match="before the middle"):
        settling(time, vin, vout)


def test_time_that_does_not_increase_fails():
    time, vin, vout = exponential_step(1e-6)
    time[100] = time[99]
    with pytest.raises(AnalysisError, match="does not increase"):
        settling(time, vin, vout)


# ----------------------------------------------------------------------------
# Subthreshold slope
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_slope_factor_of_an_exact_exponential(sign):
    vgate = np.arange(0.3, 0.6, 1e-3)
    current = sign * 1e-9 * np.exp((vgate - 0.45) / (1.4 * THERMAL))
    assert slope_factor(vgate, current, 2.5e-9, 27) == pytest.approx(1.4, rel=1e-6)


def test_unequal_slope_factors_in_both_orders():
    vgate = np.arange(0.3, 0.6, 1e-3)
    found = [slope_factor(vgate, 1e-9 * np.exp((vgate - 0.45) / (n * THERMAL)), 1e-9, 27) for n in (1.6, 1.2)]
    assert found == pytest.approx([1.6, 1.2], rel=1e-6)


def test_slope_points_just_either_side_of_the_least():
    vgate = np.arange(6.0) * 0.01
    current = np.array([0.1, 0.4, 0.6, 1.5, 3.0, 6.0]) * 1e-9
    with pytest.raises(AnalysisError, match="2 points"):
        slope_factor(vgate, current, 1e-9, 27)
    current = np.array([0.1, 0.4, 0.6, 1.0, 1.5, 3.0]) * 1e-9
    assert slope_factor(vgate, current, 1e-9, 27) > 0


def test_falling_current_fails():
    vgate = np.arange(0.3, 0.6, 1e-3)
    current = 1e-9 * np.exp(-(vgate - 0.45) / (1.4 * THERMAL))
    with pytest.raises(AnalysisError, match="falls"):
        slope_factor(vgate, current, 1e-9, 27)


def test_slope_at_no_current_fails():
    vgate = np.arange(0.3, 0.6, 1e-3)
    with pytest.raises(AnalysisError, match="not a positive current"):
        slope_factor(vgate, np.exp(vgate), 0.0, 27)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def test_post_dc_prints_the_figures(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "sweep_tt.dat", tmp_path / "sweep.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["dc"]) == 0
    values = printed(capsys.readouterr().out)
    assert values == pytest.approx({"ihid_swing_ratio": 1.04644, "sigmoid_width_mv": 162.586, "sigmoid_midpoint_mv": 2.13916}, rel=1e-5)


def test_post_step_prints_the_time_constant(tmp_path, monkeypatch, capsys):
    time, vin, vout = exponential_step(3e-6)
    write_columns(tmp_path / "step.dat", {"time": time, "v_in": vin - 0.9, "v_avg": vout})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["step"]) == 0
    assert printed(capsys.readouterr().out) == pytest.approx({"avg_tau_us": 3.0}, rel=1e-3)


@pytest.mark.parametrize("bench", ["dc", "step"])
def test_post_without_its_file_fails(tmp_path, monkeypatch, capsys, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([bench]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err


def test_post_with_a_garbled_file_fails(tmp_path, monkeypatch, capsys):
    text = (CASES / "sweep_tt.dat").read_text().splitlines()
    text[100] = text[100].replace("e-09", "e-0?")
    (tmp_path / "sweep.dat").write_text("\n".join(text))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["dc"]) != 0
    assert capsys.readouterr().out == ""


def test_post_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["dc"]) != 0
    assert capsys.readouterr().out == ""


def test_post_of_an_unknown_bench_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["noise"]) != 0
    assert capsys.readouterr().out == ""


def test_post_module_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, "-m", "goplin.analysis.post", "step"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert done.stdout == ""
    assert "step.dat" in done.stderr
