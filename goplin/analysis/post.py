# ----------------------------------------------------------------------------
# post.py  Figures from the neuron benches' run data
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import sys

from . import load, pattern, snm, tab_fit
from .neuron import STEP_POINTS, SWEEP_POINTS, settling, sigmoid
from .waveform import AnalysisError, read_columns

SWEEP = "sweep.dat"
STEP  = "step.dat"


def dc_figures(folder):
    columns = read_columns(pathlib.Path(folder) / SWEEP, ["v_in", "i_hid", "i_hidb"], SWEEP_POINTS)
    result = sigmoid(columns["v_in"], columns["i_hid"], columns["i_hidb"])
    return {
        "ihid_swing_ratio":    result.swing_ratio,
        "sigmoid_width_mv":    result.width * 1e3,
        "sigmoid_midpoint_mv": result.midpoint * 1e3,
    }


def step_figures(folder):
    columns = read_columns(pathlib.Path(folder) / STEP, ["time", "v_in", "v_avg"], STEP_POINTS)
    result = settling(columns["time"], columns["v_in"], columns["v_avg"])
    return {"avg_tau_us": result.tau * 1e6}


BENCHES = {"dc": dc_figures, "step": step_figures, "snm": snm.figures, "pattern": pattern.figures,
           "population": tab_fit.figures, "load": load.figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m goplin.analysis.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"post {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures = BENCHES[bench](folder)
    except AnalysisError as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        print(f"post {bench}: {', '.join(bad)} is not finite", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
