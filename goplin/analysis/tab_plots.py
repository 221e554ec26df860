# ----------------------------------------------------------------------------
# tab_plots.py  Tuning curves and fitted surface for the datasheets
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

import numpy as np

from . import tab_fit
from .waveform import AnalysisError, read_columns


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def curves(folder, path, title):
    """ihid of every neuron of the first case along the diagonal x = y, in nA."""
    columns = read_columns(pathlib.Path(folder) / tab_fit.CASES["square"],
                           [*tab_fit.INPUTS, *(f"i_hid{k}" for k in range(tab_fit.NEURONS))], tab_fit.GRID * tab_fit.GRID)
    i = tab_fit.grid_indices(columns["x_in"], "x_in")
    j = tab_fit.grid_indices(columns["y_in"], "y_in")
    diagonal = np.flatnonzero(i == j)
    order = diagonal[np.argsort(i[diagonal])]
    if len(order) != tab_fit.GRID:
        raise AnalysisError(f"{folder}: the diagonal holds {len(order)} points, {tab_fit.GRID} are needed")

    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    for k in range(tab_fit.NEURONS):
        axes.plot(columns["x_in"][order] * 1e3, columns[f"i_hid{k}"][order] * 1e9, linewidth=1)
    axes.set_xlabel("vx - V_cm = vy - V_cm (mV)")
    axes.set_ylabel("ihid (nA)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def surface(folder, path, title):
    """The target x^2 + y^2 beside the surface that the first case's output weights give."""
    hidden, x, y, i, j = tab_fit.population(pathlib.Path(folder) / tab_fit.CASES["square"])
    result = tab_fit.fit(hidden, x, y, tab_fit.split(i, j))
    grid = np.zeros((2, tab_fit.GRID, tab_fit.GRID))
    grid[0, j, i] = tab_fit.target(x, y)
    grid[1, j, i] = hidden @ result.weights

    pyplot = _pyplot()
    figure, axes = pyplot.subplots(1, 2, figsize=(8.5, 3.6), dpi=100, layout="constrained")
    low, high = grid.min(), grid.max()
    for axis, values, name in zip(axes, grid, ("target x^2 + y^2", f"fit, test error {result.error:.3f}")):
        image = axis.imshow(values, origin="lower", extent=(-1, 1, -1, 1), vmin=low, vmax=high, cmap="viridis")
        axis.set_xlabel("x")
        axis.set_ylabel("y")
        axis.set_title(name, fontsize=9)
    figure.colorbar(image, ax=axes, shrink=0.8)
    figure.suptitle(title, fontsize=9)
    figure.savefig(path)
    pyplot.close(figure)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="goplin.analysis.tab_plots")
    parser.add_argument("--run", required=True, help="folder of one population run (square.dat, ladder.dat)")
    parser.add_argument("--curves", required=True, help="PNG of the tuning curves")
    parser.add_argument("--surface", required=True, help="PNG of the target and the fitted surface")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        curves(args.run, args.curves, args.title)
        result = surface(args.run, args.surface, args.title)
    except (AnalysisError, OSError) as error:
        print(f"tab_plots: {error}", file=sys.stderr)
        return 1
    print(f"square_fit_error = {result.error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
