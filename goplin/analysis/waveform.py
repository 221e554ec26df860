# ----------------------------------------------------------------------------
# waveform.py  Columns of wrdata files and level crossings
# ----------------------------------------------------------------------------

import math
import pathlib

import numpy as np


class AnalysisError(ValueError):
    pass


def read_columns(path, names, least):
    """The named columns of a file that ngspice's wrdata wrote with wr_vecnames and wr_singlescale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise AnalysisError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise AnalysisError(f"{path}: empty")

    header = lines[0]
    if len(set(header)) != len(header):
        raise AnalysisError(f"{path}: the header names a column twice: {' '.join(header)}")
    missing = [name for name in names if name not in header]
    if missing:
        raise AnalysisError(f"{path}: no column {', '.join(missing)} in the header ({' '.join(header)})")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise AnalysisError(f"{path}, line {number}: {len(words)} fields under a header of {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise AnalysisError(f"{path}, line {number}: not a row of numbers: {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise AnalysisError(f"{path}, line {number}: a value is not finite: {' '.join(words)}")
        rows.append(values)
    if len(rows) < least:
        raise AnalysisError(f"{path}: {len(rows)} points, at least {least} are needed")

    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def check_increasing(x, name):
    if np.any(np.diff(x) <= 0):
        index = int(np.argmax(np.diff(x) <= 0))
        raise AnalysisError(f"{name} does not increase at point {index + 1} ({x[index]:.6g} to {x[index + 1]:.6g})")


def crossings(x, y, level):
    """Every x where the piecewise-linear y meets level, in order."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    above = y - level
    places = np.flatnonzero(((above[:-1] < 0) & (above[1:] >= 0)) | ((above[:-1] > 0) & (above[1:] <= 0)))

    found = [x[0]] if above[0] == 0 else []
    for index in places:
        fraction = above[index] / (above[index] - above[index + 1])
        found.append(x[index] + fraction * (x[index + 1] - x[index]))
    return np.array(found)


def crossing(x, y, level, what):
    """The one x where y meets level."""
    found = crossings(x, y, level)
    if len(found) == 0:
        raise AnalysisError(f"{what} never reaches {level:.6g} between {x[0]:.6g} and {x[-1]:.6g}")
    if len(found) > 1:
        raise AnalysisError(f"{what} meets {level:.6g} {len(found)} times (at {', '.join(f'{value:.6g}' for value in found)})")
    return float(found[0])


def value_at(x, y, place, what):
    """y at place, linearly interpolated, inside the range of x."""
    if not x[0] <= place <= x[-1]:
        raise AnalysisError(f"{what} is wanted at {place:.6g}, outside the data ({x[0]:.6g} to {x[-1]:.6g})")
    return float(np.interp(place, x, y))
