# ----------------------------------------------------------------------------
# test_tab_fit.py  Pseudoinverse fit of the population's tuning curves
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import printed

from goplin.analysis import post, tab_fit
from goplin.analysis.waveform import AnalysisError

GRID = tab_fit.GRID


def grid():
    """x, y, i, j of every grid point, x fastest as the nested sweep writes them."""
    j, i = np.meshgrid(np.arange(GRID), np.arange(GRID), indexing="ij")
    i, j = i.ravel(), j.ravel()
    scale = (GRID - 1) / 2
    return i / scale - 1, j / scale - 1, i, j


def sigmoids(x, y, count=16, seed=3):
    """Curves of ideal neurons with random weights and midpoints, in amperes."""
    draw = np.random.default_rng(seed)
    weight = draw.uniform(0.2, 0.8, count)
    middle = draw.normal(0, 0.3, count)
    drive = weight[None, :] * x[:, None] + (1 - weight[None, :]) * y[:, None] - middle[None, :]
    return 5e-9 / (1 + np.exp(-drive / 0.2))


def write_population(path, currents, x, y, volts=tab_fit.SPAN):
    lines = [" v-sweep x_in y_in " + " ".join(f"i_hid{k}" for k in range(currents.shape[1]))]
    for row, (vx, vy) in enumerate(zip(x * volts, y * volts)):
        values = [vx, vx, vy, *currents[row]]
        lines.append(" ".join(f"{value: .10e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_supply(path, currents_na, names=None):
    """A supply file as the population's op writes it, with the supply as its scale column."""
    names = names or [f"i_vss{k}" for k in range(len(currents_na))]
    words = [f"{value * 1e-9: .10e}" if isinstance(value, float) else value for value in currents_na]
    path.write_text(" vdd " + " ".join(names) + "\n" + " 1.8000000000e+00 " + " ".join(words) + "\n")
    return path


def write_run(folder, seed=3, supplies=None):
    folder.mkdir(parents=True, exist_ok=True)
    x, y, _, _ = grid()
    for case in tab_fit.CASES.values():
        write_population(folder / case, sigmoids(x, y, seed=seed), x, y)
    write_supply(folder / tab_fit.SUPPLY, supplies or [19.5] * 16)
    return folder


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_columns_that_span_the_target_fit_it_exactly():
    x, y, i, j = grid()
    hidden = np.column_stack([x**2, y**2, x, y])
    result = tab_fit.fit(hidden, x, y, tab_fit.split(i, j))
    assert result.error < 1e-9
    assert result.rank == 4


def test_a_target_orthogonal_to_every_column_reads_one():
    x, y, i, j = grid()
    train = tab_fit.split(i, j)
    wanted = tab_fit.target(x, y)
    hidden = np.random.default_rng(5).normal(size=(GRID * GRID, 3))
    for column in hidden.T:
        column[train] -= wanted[train] * (column[train] @ wanted[train]) / (wanted[train] @ wanted[train])
    result = tab_fit.fit(hidden, x, y, train)
    assert result.error == pytest.approx(1.0, abs=1e-9)


def test_the_constant_prediction_reads_the_hand_value():
    # x^2 + y^2 on this grid has mean 0.7556 and RMS 1.0069 about zero, 0.5359 about its mean
    x, y, i, j = grid()
    result = tab_fit.fit(sigmoids(x, y), x, y, tab_fit.split(i, j))
    assert result.constant == pytest.approx(0.5323, abs=5e-4)


def test_the_normalised_error_divides_by_the_spread_about_the_mean():
    x, y, i, j = grid()
    result = tab_fit.fit(sigmoids(x, y), x, y, tab_fit.split(i, j))
    assert result.normalised == pytest.approx(result.error / result.constant, rel=1e-9)


@pytest.mark.parametrize("count, rank, rcond", [(8, 8, None), (16, 11, tab_fit.RCOND)])
def test_the_pseudoinverse_agrees_with_least_squares(count, rank, rcond):
    # Sixteen of these curves leave five singular values under the limit, so least squares
    # gets the same limit there; eight keep full rank and take its own default.
    x, y, i, j = grid()
    train = tab_fit.split(i, j)
    hidden = sigmoids(x, y, count) / 5e-9
    result = tab_fit.fit(hidden, x, y, train)
    wanted = tab_fit.target(x, y)
    weights, *_ = np.linalg.lstsq(hidden[train], wanted[train], rcond=rcond)
    residual = hidden[~train] @ weights - wanted[~train]
    second = np.sqrt(np.mean(residual**2)) / np.sqrt(np.mean(wanted[~train]**2))
    assert result.rank == rank
    assert result.error == pytest.approx(second, rel=0.01)


def test_the_split_alternates_like_a_checkerboard():
    _, _, i, j = grid()
    train = tab_fit.split(i, j)
    assert train.sum() == GRID * GRID // 2
    assert train[(i == 0) & (j == 0)].all() and not train[(i == 1) & (j == 0)].any()


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share, kept", [(1.01e-3, 2), (0.99e-3, 1)])
def test_a_singular_value_is_dropped_just_below_its_limit(share, kept):
    hidden = np.diag([1.0, share])
    _, rank = tab_fit.solve(hidden, np.array([1.0, 1.0]))
    assert rank == kept


@pytest.mark.parametrize("first, second", [(2.0, -5.0), (-5.0, 2.0)])
def test_the_largest_weight_is_the_largest_magnitude(first, second):
    x, y, i, j = grid()
    hidden = np.column_stack([x**2 / first, y**2 / second])
    result = tab_fit.fit(hidden, x, y, tab_fit.split(i, j))
    assert result.largest_weight == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("offset, fails", [(0.0019, False), (0.0021, True)])
def test_an_input_just_past_its_place_on_the_grid_fails(offset, fails):
    values = np.linspace(-tab_fit.SPAN, tab_fit.SPAN, GRID)
    values[5] += offset
    if fails:
        with pytest.raises(AnalysisError, match="off the grid"):
            tab_fit.grid_indices(values, "x_in")
    else:
        assert list(tab_fit.grid_indices(values, "x_in")) == list(range(GRID))


def test_an_input_past_the_end_of_the_grid_fails():
    values = np.linspace(-tab_fit.SPAN, tab_fit.SPAN + tab_fit.STEP, GRID + 1)
    with pytest.raises(AnalysisError, match="off the grid"):
        tab_fit.grid_indices(values, "x_in")


@pytest.mark.parametrize("low, high", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_currents_are_scaled_by_the_largest(tmp_path, low, high):
    x, y, _, _ = grid()
    currents = np.full((GRID * GRID, 16), 0.5e-9)
    currents[7, 2], currents[9, 11] = low, high
    hidden, *_ = tab_fit.population(write_population(tmp_path / "square.dat", currents, x, y))
    assert hidden.max() == pytest.approx(1.0) and hidden.min() == pytest.approx(0.5e-9 / 3e-9)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_an_h_with_fewer_rows_than_the_grid_fails():
    x, y, i, j = grid()
    with pytest.raises(AnalysisError, match="one row for each"):
        tab_fit.fit(sigmoids(x, y)[:-1], x, y, tab_fit.split(i, j))


def test_a_missing_grid_point_fails(tmp_path):
    x, y, _, _ = grid()
    currents = sigmoids(x, y)
    x[40], y[40] = x[41], y[41]
    with pytest.raises(AnalysisError, match="1 grid points are missing and 1 appear more than once"):
        tab_fit.population(write_population(tmp_path / "square.dat", currents, x, y))


def test_a_short_file_fails(tmp_path):
    x, y, _, _ = grid()
    path = write_population(tmp_path / "square.dat", sigmoids(x, y)[:-1], x[:-1], y[:-1])
    with pytest.raises(AnalysisError, match="at least 256"):
        tab_fit.population(path)


def test_a_garbled_line_fails(tmp_path):
    x, y, _, _ = grid()
    path = write_population(tmp_path / "square.dat", sigmoids(x, y), x, y)
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(AnalysisError, match="line 31"):
        tab_fit.population(path)


def test_a_missing_neuron_column_fails(tmp_path):
    x, y, _, _ = grid()
    path = write_population(tmp_path / "square.dat", sigmoids(x, y, count=15), x, y)
    with pytest.raises(AnalysisError, match="i_hid15"):
        tab_fit.population(path)


def test_a_population_without_current_fails(tmp_path):
    x, y, _, _ = grid()
    path = write_population(tmp_path / "square.dat", np.zeros((GRID * GRID, 16)), x, y)
    with pytest.raises(AnalysisError, match="positive current"):
        tab_fit.population(path)


# ----------------------------------------------------------------------------
# Supply currents
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(18.0, 26.5), (26.5, 18.0)])
def test_the_supplies_are_read_in_na(tmp_path, first, second):
    values = [20.0] * 16
    values[3], values[12] = first, second
    found = tab_fit.supplies(write_supply(tmp_path / "supply.dat", values))
    assert list(found) == pytest.approx(values, rel=1e-9)
    assert max(found) == pytest.approx(26.5)


@pytest.mark.parametrize("names, words", [
    ([f"i_vss{k}" for k in range(15)], "no column i_vss15"),
    ([f"i_vss{k}" for k in range(17)], "also names i_vss16"),
    ([f"i_vss{k}" for k in range(15)] + ["i_vss16"], "no column i_vss15"),
], ids=["missing_neuron", "extra_neuron", "misnamed_neuron"])
def test_a_supply_file_without_exactly_its_neurons_fails(tmp_path, names, words):
    path = write_supply(tmp_path / "supply.dat", [20.0] * len(names), names)
    with pytest.raises(AnalysisError, match=words):
        tab_fit.supplies(path)


@pytest.mark.parametrize("word, words", [
    ("2.0x-08", "line 2: not a row of numbers"),
    ("nan", "line 2: a value is not finite"),
    ("inf", "line 2: a value is not finite"),
    ("0.0", "neuron 7 draws 0 nA"),
    ("-2.0e-08", "neuron 7 draws -20 nA"),
], ids=["garbled", "nan", "infinite", "zero", "negative"])
def test_a_bad_supply_value_fails(tmp_path, word, words):
    values = [20.0] * 16
    values[7] = word
    with pytest.raises(AnalysisError, match=words):
        tab_fit.supplies(write_supply(tmp_path / "supply.dat", values))


def test_a_supply_file_with_a_short_line_fails(tmp_path):
    path = write_supply(tmp_path / "supply.dat", [20.0] * 16)
    header, row = path.read_text().splitlines()
    path.write_text(f"{header}\n{' '.join(row.split()[:-1])}\n")
    with pytest.raises(AnalysisError, match="line 2: 16 fields under a header of 17"):
        tab_fit.supplies(path)


def test_a_missing_supply_file_fails(tmp_path):
    with pytest.raises(AnalysisError, match="supply.dat: no such file"):
        tab_fit.supplies(tmp_path / "supply.dat")


def test_a_supply_file_of_two_points_fails(tmp_path):
    path = write_supply(tmp_path / "supply.dat", [20.0] * 16)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([*lines, lines[1]]) + "\n")
    with pytest.raises(AnalysisError, match="2 rows, the one operating point is needed"):
        tab_fit.supplies(path)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def test_post_prints_both_cases(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_run(tmp_path)))
    assert post.main(["population"]) == 0
    values = printed(capsys.readouterr().out)
    for name in ("square_fit_error", "ladder_fit_error", "constant_fit_error", "square_normalised_error",
                 "ladder_normalised_error", "square_largest_weight", "ladder_largest_weight"):
        assert name in values
    assert values["constant_fit_error"] == pytest.approx(0.5323, abs=5e-4)
    assert 0 < values["square_fit_error"] < values["constant_fit_error"]
    assert values["supply_current_max_na"] == pytest.approx(19.5)


@pytest.mark.parametrize("place", [0, 15])
def test_post_prints_the_largest_supply(tmp_path, monkeypatch, capsys, place):
    supplies = [19.5 + 0.1 * k for k in range(16)]
    supplies[place] = 31.25
    monkeypatch.setenv("SIGNOFF_DIR", str(write_run(tmp_path, supplies=supplies)))
    assert post.main(["population"]) == 0
    assert printed(capsys.readouterr().out)["supply_current_max_na"] == pytest.approx(31.25)


def test_post_fails_without_the_supply_file(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / tab_fit.SUPPLY).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["population"]) == 1
    captured = capsys.readouterr()
    assert "supply.dat: no such file" in captured.err and "supply_current_max_na" not in captured.out


def test_post_fails_without_the_ladder_case(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / tab_fit.CASES["ladder"]).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["population"]) == 1
    assert "ladder.dat: no such file" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------------

def test_plots_are_drawn_from_a_run(tmp_path, capsys):
    from goplin.analysis import tab_plots
    folder = write_run(tmp_path / "run")
    args = ["--run", str(folder), "--curves", str(tmp_path / "curves.png"), "--surface", str(tmp_path / "surface.png")]
    assert tab_plots.main(args) == 0
    assert (tmp_path / "curves.png").stat().st_size > 0 and (tmp_path / "surface.png").stat().st_size > 0
    assert printed(capsys.readouterr().out)["square_fit_error"] > 0


def test_plots_of_a_missing_run_fail(tmp_path, capsys):
    from goplin.analysis import tab_plots
    args = ["--run", str(tmp_path), "--curves", str(tmp_path / "c.png"), "--surface", str(tmp_path / "s.png")]
    assert tab_plots.main(args) == 1
    assert "square.dat: no such file" in capsys.readouterr().err
