# ----------------------------------------------------------------------------
# test_stage_timing.py  Setup, hold and clock-to-q of the shift stage
# ----------------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

from goplin.analysis import stage_timing as st
from goplin.analysis.waveform import AnalysisError

from conftest import fake_ngspice

VDD   = 1.8
CLOCK = 12e-9   # midpoint of the measured clock edge
EDGE  = 50e-12  # ramp of every synthetic edge
STEP  = 1e-12


def ramp(time, start, level_from, level_to):
    """A linear edge of EDGE whose midpoint is start."""
    fraction = np.clip((time - start) / EDGE + 0.5, 0, 1)
    return level_from + (level_to - level_from) * fraction


def waveform(path, level=1, q_at=CLOCK + 100e-12, q_end=None, data=(7e-9,), clock=(2e-9, 6e-9, CLOCK),
             q_start=None, header=None):
    """A file as wrdata writes it: the clock, d through its driver, q from the opposite value."""
    time = np.arange(0, 18e-9, STEP)
    clock_wave = np.zeros_like(time)
    for k, edge in enumerate(clock):
        clock_wave = ramp(time, edge, clock_wave, VDD * ((k + 1) % 2)) if k else ramp(time, edge, 0, VDD)
    start = (1 - level) * VDD
    data_wave = np.full_like(time, start)
    for k, edge in enumerate(data):
        data_wave = ramp(time, edge, data_wave, VDD * level if k % 2 == 0 else start)
    driver = np.full_like(time, start)
    for k, edge in enumerate(data):
        driver = ramp(time, edge - 30e-12, driver, VDD * level if k % 2 == 0 else start)
    q = np.full_like(time, start if q_start is None else q_start)
    if q_at is not None:
        q = ramp(time, q_at, q, VDD * level if q_end is None else q_end)
    names = header or ["time", "v(ck)", "v(d)", "v(q)", "v(qprev)"]
    rows = np.column_stack([time, clock_wave, data_wave, q, driver])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows))
    return path


def search(kind, edge, value):
    return st.Search(kind, edge, value, value - 1e-12, 1e-12, 14)


def timing(setup, hold, clock_to_q=None, select=None):
    searches = {("setup", edge): search("setup", edge, value) for edge, value in zip(st.EDGES, setup)}
    searches |= {("hold", edge): search("hold", edge, value) for edge, value in zip(st.EDGES, hold)}
    return st.Timing("tt", dict(zip(st.EDGES, clock_to_q or (100e-12, 100e-12))),
                     dict(zip(st.EDGES, select or (30e-12, 30e-12))), 180e-12, searches, 58, 1.0)


# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------

def test_capture_of_a_rising_edge(tmp_path):
    capture = st.read_capture(waveform(tmp_path / "run.dat"), 1, VDD)
    assert capture.captured
    assert capture.clock == pytest.approx(CLOCK, abs=1e-13)
    assert capture.clock_to_q == pytest.approx(100e-12, abs=1e-13)
    assert capture.directions == ("rising",)
    assert capture.select == pytest.approx(30e-12, abs=1e-13)
    assert capture.clock_slope == pytest.approx(0.8 * EDGE, abs=2e-13)


def test_capture_of_a_falling_edge_with_a_departing_edge(tmp_path):
    capture = st.read_capture(waveform(tmp_path / "run.dat", level=0, data=(7e-9, 12.05e-9)), 0, VDD)
    assert capture.captured
    assert capture.directions == ("falling", "rising")
    assert st.data_to_clock(capture, "hold", "run") == pytest.approx(50e-12, abs=1e-13)


@pytest.mark.parametrize("delay, passed", [(109.8e-12, True), (110.2e-12, False)])
def test_clock_to_q_just_either_side_of_the_pushout(tmp_path, delay, passed):
    capture = st.read_capture(waveform(tmp_path / "run.dat", q_at=CLOCK + delay), 1, VDD)
    assert capture.captured
    assert st.passes(capture, 100e-12) is passed


def test_a_run_whose_q_never_switches_fails(tmp_path):
    capture = st.read_capture(waveform(tmp_path / "run.dat", q_at=None), 1, VDD)
    assert not capture.captured
    assert math.isnan(capture.clock_to_q)
    assert not st.passes(capture, 100e-12)
    with pytest.raises(AnalysisError, match="never switches"):
        st.settled_clock_to_q(capture, "run")


def test_a_q_that_ends_near_mid_supply_is_not_captured(tmp_path):
    capture = st.read_capture(waveform(tmp_path / "run.dat", q_end=0.8 * VDD), 1, VDD)
    assert not capture.captured
    with pytest.raises(AnalysisError, match="never switches"):
        st.settled_clock_to_q(capture, "run")


@pytest.mark.parametrize("share, captured", [(0.099, True), (0.101, False)])
def test_a_q_just_either_side_of_its_rail_band(tmp_path, share, captured):
    capture = st.read_capture(waveform(tmp_path / "run.dat", q_end=VDD * (1 - share)), 1, VDD)
    assert capture.captured is captured


def test_a_q_that_does_not_start_at_the_opposite_value_is_refused(tmp_path):
    with pytest.raises(AnalysisError, match="not at"):
        st.read_capture(waveform(tmp_path / "run.dat", q_start=0.9), 1, VDD)


def test_a_missing_waveform_is_refused(tmp_path):
    with pytest.raises(AnalysisError, match="no such file"):
        st.read_capture(tmp_path / "absent.dat", 1, VDD)


def test_a_garbled_waveform_is_refused(tmp_path):
    path = waveform(tmp_path / "run.dat")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(AnalysisError, match="not a row of numbers"):
        st.read_capture(path, 1, VDD)


def test_a_waveform_without_q_is_refused(tmp_path):
    path = waveform(tmp_path / "run.dat", header=["time", "v(ck)", "v(d)", "v(qb)", "v(qprev)"])
    with pytest.raises(AnalysisError, match=r"no column v\(q\)"):
        st.read_capture(path, 1, VDD)


def test_a_clock_with_a_missing_edge_is_refused(tmp_path):
    with pytest.raises(AnalysisError, match="3 are needed"):
        st.read_capture(waveform(tmp_path / "run.dat", clock=(2e-9, 6e-9)), 1, VDD)


def test_a_run_with_the_wrong_count_of_data_edges_is_refused(tmp_path):
    capture = st.read_capture(waveform(tmp_path / "run.dat"), 1, VDD)
    assert st.data_to_clock(capture, "setup", "run") == pytest.approx(5e-9, abs=1e-13)
    with pytest.raises(AnalysisError, match="needs 2"):
        st.data_to_clock(capture, "hold", "run")


def test_levels_follow_the_data_edge():
    assert st.level_of("setup", "rising") == 1
    assert st.level_of("setup", "falling") == 0
    assert st.level_of("hold", "rising") == 0
    assert st.level_of("hold", "falling") == 1


# ----------------------------------------------------------------------------
# Worst values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("setup, edge", [((80e-12, 120e-12), "falling"), ((120e-12, 80e-12), "rising")])
def test_the_greater_setup_is_reported_in_either_order(setup, edge):
    assert timing(setup, (0, 0)).worst("setup") == (edge, 120e-12)


@pytest.mark.parametrize("hold, edge", [((-40e-12, 10e-12), "falling"), ((10e-12, -40e-12), "rising")])
def test_the_greater_hold_is_reported_in_either_order(hold, edge):
    assert timing((0, 0), hold).worst("hold") == (edge, 10e-12)


@pytest.mark.parametrize("clock_to_q, edge", [((100e-12, 150e-12), "rising"), ((150e-12, 100e-12), "falling")])
def test_the_least_hold_margin_is_reported_in_either_order(clock_to_q, edge):
    found, margin = timing((0, 0), (20e-12, 20e-12), clock_to_q).hold_margin()
    assert (found, margin) == (edge, pytest.approx(110e-12))


def test_a_worst_of_nothing_or_of_a_nan_fails():
    with pytest.raises(AnalysisError):
        st.worst({})
    with pytest.raises(AnalysisError, match="not finite"):
        st.worst({"rising": 1.0, "falling": math.nan})


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def threshold_judge(limit, calls):
    def judge(offset):
        calls.append(offset)
        return offset >= limit, offset
    return judge


def test_bisection_closes_on_the_limit_within_its_resolution():
    calls = []
    passing, _, failing, _, runs = st.bisect(threshold_judge(0.3137, calls), -1.0, 3.0, 12)
    assert failing < 0.3137 <= passing
    assert passing - failing == pytest.approx(4.0 / 2 ** 12)
    assert runs == len(calls) == 14


def test_bisection_refuses_a_bracket_that_passes_at_its_failing_end():
    with pytest.raises(AnalysisError, match="failing end"):
        st.bisect(threshold_judge(-2.0, []), -1.0, 3.0, 4)


def test_bisection_refuses_a_bracket_that_fails_at_its_passing_end():
    with pytest.raises(AnalysisError, match="passing end"):
        st.bisect(threshold_judge(5.0, []), -1.0, 3.0, 4)


def test_bisection_refuses_a_count_that_is_not_positive():
    with pytest.raises(AnalysisError, match="positive count"):
        st.bisect(threshold_judge(0.0, []), -1.0, 3.0, 0)


def test_a_sweep_brackets_its_limit(tmp_path):
    points = []
    for k, delay in enumerate((300e-12, 112e-12, 104e-12, 101e-12)):
        capture = st.read_capture(waveform(tmp_path / f"run{k}.dat", q_at=CLOCK + delay), 1, VDD)
        points.append((k * 25e-12, capture))
    assert st.sweep_limit(points[::-1], 100e-12) == (25e-12, 50e-12)


def test_a_sweep_that_passes_again_after_a_failure_is_refused(tmp_path):
    delays = (300e-12, 101e-12, 300e-12, 101e-12)
    points = [(k * 25e-12, st.read_capture(waveform(tmp_path / f"run{k}.dat", q_at=CLOCK + delay), 1, VDD))
              for k, delay in enumerate(delays)]
    with pytest.raises(AnalysisError, match="passes, fails and passes again"):
        st.sweep_limit(points, 100e-12)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_an_unknown_corner_is_refused():
    with pytest.raises(st.TimingError, match="no corner nocorner"):
        st.corners_named(["nocorner"])


def test_a_failing_ngspice_is_an_error(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: no such vector q'\nexit 1\n")
    corner = st.corners_named(["tt"])[0]
    with pytest.raises(st.TimingError, match="ngspice exit 1"):
        st.simulate(corner, tmp_path / "run", 1, st.SETTLED_LEAD, st.NEVER)


def test_a_run_that_writes_no_waveform_is_an_error(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 0\n")
    corner = st.corners_named(["tt"])[0]
    with pytest.raises(AnalysisError, match="no such file"):
        st.simulate(corner, tmp_path / "run", 1, st.SETTLED_LEAD, st.NEVER)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on the path")
def test_the_stage_captures_on_its_schematic_and_a_late_data_edge_is_lost(tmp_path):
    corner = st.corners_named(["tt"])[0]
    settled = st.simulate(corner, tmp_path / "settled", 1, st.SETTLED_LEAD, st.NEVER)
    assert settled.captured and settled.directions == ("rising",)
    assert 60e-12 < settled.clock_to_q < 250e-12

    lost = st.simulate(corner, tmp_path / "lost", 1, -1e-9, st.NEVER)
    assert not lost.captured
    assert st.data_to_clock(lost, "setup", "lost") < 0


# ----------------------------------------------------------------------------
# Hand estimate
# ----------------------------------------------------------------------------

def test_drive_resistance_is_the_mean_over_the_half_swing():
    assert st.drive_resistance(200e-6, 150e-6, 1.8) == pytest.approx(7500.0)
    with pytest.raises(AnalysisError, match="not both positive"):
        st.drive_resistance(200e-6, 0.0, 1.8)


def test_the_step_estimate_takes_each_edge_through_its_own_devices():
    found = st.step_estimate(5e3, 10e3, 2e-15, 4e-15)
    assert found["rising"] == pytest.approx(39.278e-12, rel=1e-4)
    assert found["falling"] == pytest.approx(32.347e-12, rel=1e-4)
    swapped = st.step_estimate(10e3, 5e3, 2e-15, 4e-15)
    assert (swapped["rising"], swapped["falling"]) == (pytest.approx(found["falling"]), pytest.approx(found["rising"]))


def test_the_estimate_adds_the_clock_inverter_and_the_ramps():
    found = st.estimate(5e3, 10e3, 1e-15, 2e-15, 4e-15, 60e-12)
    assert found["rising"] == pytest.approx(60.678e-12, rel=1e-4)
    assert found["falling"] == pytest.approx(57.409e-12, rel=1e-4)
    with pytest.raises(AnalysisError, match="must be positive"):
        st.estimate(5e3, 10e3, 1e-15, 2e-15, 4e-15, 0.0)


@pytest.mark.parametrize("simulated, holds", [(1.349, True), (1.351, False), (0.651, True), (0.649, False)])
def test_the_hand_check_just_either_side_of_its_agreement(simulated, holds):
    assert st.agrees(simulated * 100e-12, 100e-12) is holds


def quantities(device, instance, value):
    return {st._key(quantity, instance, device).lower(): value
            for quantity in [*st.intrinsic_capacitances(), *st.BRANCH_CAPACITANCES]}


def test_a_gate_on_a_merged_node_counts_no_capacitance_between_its_own_terminals():
    from goplin.netlist import Mos
    gate = Mos("n0", "nfet", "a0", "selb", "y", "vss", 0.42, 0.15, 1)
    values = quantities(gate, "xnext", 0.0)
    values |= {"cdd_xnext_n0": 2e-15, "css_xnext_n0": 3e-15, "cds_xnext_n0": -1e-15, "csd_xnext_n0": -1e-15,
               "capbd_xnext_n0": 0.5e-15, "capbs_xnext_n0": 0.25e-15}
    found = {("xnext", "select2", ("a0", "y")): [gate], ("xnext", "select2", ("a0",)): [gate]}
    merged = st.node_total(values, found, [("xnext", "select2", ("a0", "y"))])
    alone = st.node_total(values, found, [("xnext", "select2", ("a0",))])
    assert merged == pytest.approx(3.75e-15)
    assert alone == pytest.approx(2.5e-15)


def test_a_probe_without_a_capacitance_is_refused():
    from goplin.netlist import Mos
    gate = Mos("n0", "nfet", "a0", "selb", "y", "vss", 0.42, 0.15, 1)
    values = quantities(gate, "xnext", 1e-16)
    del values["cgdo_xnext_n0"]
    with pytest.raises(AnalysisError, match="printed no cgdo"):
        st.node_total(values, {("xnext", "select2", ("a0",)): [gate]}, [("xnext", "select2", ("a0",))])


def test_a_garbled_probe_print_is_refused():
    with pytest.raises(AnalysisError, match="not a number"):
        st.printed_values("n_full = 1.2e-4\nn_half = 1.1e-4x\n", "probe")
