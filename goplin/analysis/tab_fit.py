# ----------------------------------------------------------------------------
# tab_fit.py  Pseudoinverse fit of a neuron population's tuning curves
# ----------------------------------------------------------------------------

import dataclasses
import pathlib
import re

import numpy as np

from .waveform import AnalysisError, read_columns

GRID      = 16          # points on each input axis
NEURONS   = 16
SPAN      = 0.3         # V, each side of the mid-supply point
STEP      = 0.04        # V between grid points
RCOND     = 1e-3        # singular values below this share of the largest are dropped
PLACE_TOL = 2e-3        # V, how far a swept input may sit from its grid point

CASES         = {"square": "square.dat", "ladder": "ladder.dat"}
INPUTS        = ("x_in", "y_in")
SUPPLY        = "supply.dat"    # each neuron's current in its vss pin at the mid-supply point
SUPPLY_COLUMN = re.compile(r"i_vss\d+")


@dataclasses.dataclass(frozen=True)
class Fit:
    error: float            # RMS of the test residual over RMS of the test target
    normalised: float       # the same residual over the target's spread about its mean
    constant: float         # error of the best constant, fitted on the training points
    largest_weight: float   # largest |W| with H scaled to its largest current
    rank: int               # singular values kept
    weights: np.ndarray


def target(x, y):
    return x**2 + y**2


def split(i, j):
    """Training points: grid indices whose sum is even; the rest are test points."""
    return (np.asarray(i) + np.asarray(j)) % 2 == 0


def _rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def solve(hidden, wanted, rcond=RCOND):
    """Output weights W = H+ y, with singular values below rcond of the largest dropped."""
    hidden, wanted = np.asarray(hidden, float), np.asarray(wanted, float)
    if hidden.ndim != 2 or wanted.ndim != 1:
        raise AnalysisError(f"H must be a matrix and y a vector, not of shapes {hidden.shape} and {wanted.shape}")
    if hidden.shape[0] != wanted.shape[0]:
        raise AnalysisError(f"H has {hidden.shape[0]} rows and y {wanted.shape[0]} points")
    if not np.all(np.isfinite(hidden)) or not np.all(np.isfinite(wanted)):
        raise AnalysisError("H or y holds a value that is not finite")
    values = np.linalg.svd(hidden, compute_uv=False)
    if values.size == 0 or values[0] <= 0:
        raise AnalysisError("H is zero, so no weight can be solved")
    rank = int(np.sum(values >= rcond * values[0]))
    return np.linalg.pinv(hidden, rcond=rcond) @ wanted, rank


def fit(hidden, x, y, train):
    """Fit x^2 + y^2 on the training points and score it on the others.

    hidden holds one row for each grid point and one column for each neuron, already scaled."""
    hidden = np.asarray(hidden, float)
    x, y, train = np.asarray(x, float), np.asarray(y, float), np.asarray(train, bool)
    points = GRID * GRID
    if hidden.ndim != 2 or hidden.shape[0] != points:
        raise AnalysisError(f"H has shape {hidden.shape}, one row for each of the {points} grid points is needed")
    if not (x.shape == y.shape == train.shape == (points,)):
        raise AnalysisError(f"the inputs hold {x.size} and {y.size} points and the split {train.size}, "
                            f"{points} are needed")
    test = ~train
    if not train.any() or not test.any():
        raise AnalysisError("the split leaves no training or no test point")

    wanted = target(x, y)
    weights, rank = solve(hidden[train], wanted[train])
    residual = hidden[test] @ weights - wanted[test]
    spread = _rms(wanted[test] - wanted[test].mean())
    if spread == 0:
        raise AnalysisError("the target is constant on the test points")
    return Fit(
        error=_rms(residual) / _rms(wanted[test]),
        normalised=_rms(residual) / spread,
        constant=_rms(wanted[test] - wanted[train].mean()) / _rms(wanted[test]),
        largest_weight=float(np.max(np.abs(weights))),
        rank=rank,
        weights=weights,
    )


# ----------------------------------------------------------------------------
# Run data
# ----------------------------------------------------------------------------

def grid_indices(values, what):
    """Index of each swept value on the grid of GRID points over +-SPAN; every point must sit on it."""
    values = np.asarray(values, float)
    index = np.rint((values + SPAN) / STEP).astype(int)
    off = np.abs(values - (index * STEP - SPAN))
    if np.any(index < 0) or np.any(index >= GRID) or np.any(off > PLACE_TOL):
        bad = int(np.argmax((index < 0) | (index >= GRID) | (off > PLACE_TOL)))
        raise AnalysisError(f"{what} = {values[bad]:.6g} V at point {bad + 1} is off the grid of {GRID} points "
                            f"over +-{SPAN} V")
    return index


def population(path, neurons=NEURONS):
    """(H, x, y, i, j) of a population file: H scaled by its largest current, x and y in [-1, 1]."""
    names = [f"i_hid{k}" for k in range(neurons)]
    columns = read_columns(path, [*INPUTS, *names], GRID * GRID)
    i = grid_indices(columns["x_in"], f"{pathlib.Path(path).name}: x_in")
    j = grid_indices(columns["y_in"], f"{pathlib.Path(path).name}: y_in")
    seen = np.zeros((GRID, GRID), int)
    np.add.at(seen, (i, j), 1)
    if np.any(seen != 1):
        missing, twice = int(np.sum(seen == 0)), int(np.sum(seen > 1))
        raise AnalysisError(f"{path}: {missing} grid points are missing and {twice} appear more than once")

    hidden = np.column_stack([columns[name] for name in names])
    largest = float(np.max(hidden))
    if not largest > 0:
        raise AnalysisError(f"{path}: no neuron carries a positive current")
    scale = (GRID - 1) / 2
    return hidden / largest, i / scale - 1, j / scale - 1, i, j


def supplies(path, neurons=NEURONS):
    """Supply current of each neuron of a population run in nA, from its one operating point."""
    path = pathlib.Path(path)
    names = [f"i_vss{k}" for k in range(neurons)]
    columns = read_columns(path, names, 1)
    header = next(line.split() for line in path.read_text(errors="replace").splitlines() if line.strip())
    extra = [name for name in header if SUPPLY_COLUMN.fullmatch(name) and name not in names]
    if extra:
        raise AnalysisError(f"{path}: {neurons} neurons are expected, and the header also names {', '.join(extra)}")
    table = np.column_stack([columns[name] for name in names])
    if table.shape[0] != 1:
        raise AnalysisError(f"{path}: {table.shape[0]} rows, the one operating point is needed")
    currents = table[0] * 1e9
    if np.any(currents <= 0):
        bad = int(np.argmax(currents <= 0))
        raise AnalysisError(f"{path}: neuron {bad} draws {currents[bad]:.6g} nA, a supply current must be positive")
    return currents


def figures(folder):
    """The fit figures of both cases of a population run and its largest supply current."""
    found = {}
    for case, name in CASES.items():
        hidden, x, y, i, j = population(pathlib.Path(folder) / name)
        result = fit(hidden, x, y, split(i, j))
        found[f"{case}_fit_error"] = result.error
        found[f"{case}_normalised_error"] = result.normalised
        found[f"{case}_largest_weight"] = result.largest_weight
        found[f"{case}_rank"] = result.rank
        found["constant_fit_error"] = result.constant
    found["supply_current_max_na"] = float(np.max(supplies(pathlib.Path(folder) / SUPPLY)))
    return found
