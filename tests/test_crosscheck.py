# ----------------------------------------------------------------------------
# test_crosscheck.py  Neuron benches against hand calculations at tt
# ----------------------------------------------------------------------------

import pytest

from conftest import fake_ngspice

from goplin.analysis import crosscheck
from goplin.netlist import Mos

NAMES = [
    "supply current, 4 x 5 nA",
    "g_m m1x, I_b/(2 n U_T)",
    "g_m m1y, I_b/(2 n U_T)",
    "tau, C_avg/(g_m1 + g_m2)",
    "tau, with the mirror pole C_n1/g_mp1",
    "tau increase, 1 pF/(g_m1 + g_m2)",
    "sigmoid width, 2 ln 9 n U_T",
]


@pytest.fixture(scope="module")
def comparisons(tmp_path_factory):
    found, facts = crosscheck.compare(tmp_path_factory.mktemp("crosscheck"))
    for comparison in found:
        print(comparison.line())
    for name, value in facts.items():
        print(f"{name:<36} {value}")
    return {comparison.name: comparison for comparison in found}


# ----------------------------------------------------------------------------
# Simulation against hand calculation
# ----------------------------------------------------------------------------

def test_every_comparison_is_made(comparisons):
    assert list(comparisons) == NAMES


@pytest.mark.parametrize("name", NAMES)
def test_comparison_holds(comparisons, name):
    comparison = comparisons[name]
    assert comparison.holds, comparison.line()


# ----------------------------------------------------------------------------
# Hand-calculation helpers
# ----------------------------------------------------------------------------

def test_one_pole_when_the_mirror_is_fast():
    assert crosscheck.follower_tau(1e-7, 1e-12) == pytest.approx(1e-7, rel=1e-3)


def test_two_poles_against_the_closed_form():
    # Ta = 1, Tm = 2 gives 1 - exp(-t/2) cos(t/2), which meets 1 - 1/e at t = 1.43437.
    assert crosscheck.follower_tau(1e-6, 2e-6) == pytest.approx(1.43437e-6, rel=1e-4)
    assert crosscheck.follower_tau(2e-6, 1e-6) > crosscheck.follower_tau(1e-6, 2e-6)


def test_time_constants_must_be_positive():
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.follower_tau(1e-7, 0.0)


def test_node_capacitance_of_a_diode_connected_device():
    device = Mos("m2x", "nfet", "avg", "avg", "sx", "vss", 1.0, 1.0, 2)
    values = {f"c{row}{column}_m2x": 0.0 for row in "dgsb" for column in "dgsb"}
    values |= {"cgg_m2x": 4.0, "cgd_m2x": -0.5, "cdg_m2x": -1.0, "cdd_m2x": 0.7}
    values |= {"cgso_m2x": 0.3, "cgdo_m2x": 0.2, "cgbo_m2x": 0.1, "capbd_m2x": 0.4, "capbs_m2x": 0.6}
    assert crosscheck.node_capacitance(device, values, "avg") == pytest.approx(4.0 - 0.5 - 1.0 + 0.7 + 0.3 + 0.1 + 0.4)
    assert crosscheck.node_capacitance(device, values, "sx") == pytest.approx(0.3 + 0.6)
    assert crosscheck.node_capacitance(device, values, "n1") == 0


# ----------------------------------------------------------------------------
# Runs that cannot start
# ----------------------------------------------------------------------------

def test_missing_models_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(crosscheck.CrosscheckError, match="model library"):
        crosscheck.compare(tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(crosscheck.CrosscheckError, match="ngspice is not on the path"):
        crosscheck.compare(tmp_path)


def test_hung_run_fails_with_its_deck(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, "sleep 5\n")
    monkeypatch.setattr(crosscheck, "RUN_LIMIT", 1)
    with pytest.raises(crosscheck.CrosscheckError, match=r"dc/dc\.sp ran past its limit of 1 s"):
        crosscheck.compare(tmp_path / "run")
    assert crosscheck.main([str(tmp_path / "again")]) == 1
    assert "again/dc/dc.sp ran past its limit of 1 s" in capsys.readouterr().err


def test_main_reports_a_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert crosscheck.main([str(tmp_path / "run")]) == 1
    assert "model library" in capsys.readouterr().err
