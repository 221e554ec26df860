# ----------------------------------------------------------------------------
# snm.py  Static noise margins from bitcell butterfly curves
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import pathlib
import sys

import numpy as np

from .waveform import AnalysisError, read_columns

HEADER      = ["v-sweep", "force", "sense"]
MODES       = ("hold", "read")
NODES       = ("q", "qb")
SNM_POINTS  = 50        # least rows of a sweep
SPAN        = 0.01      # of the supply, largest start of a sweep and largest spread of the ends
BOTH_LOBES  = 3         # crossings of a butterfly that keeps both lobes
TOUCH       = 1e-4      # V of q + qb, within which the curves meet


@dataclasses.dataclass(frozen=True, eq=False)
class Curve:
    force: np.ndarray   # V, the forced node
    sense: np.ndarray   # V, the other node
    path: pathlib.Path


@dataclasses.dataclass(frozen=True)
class Lobe:
    side: float         # V, side of the largest square, zero or less when the lobe is gone
    corner: tuple       # (q, qb) of the square's lower-left corner, V


@dataclasses.dataclass(frozen=True, eq=False)
class Butterfly:
    upper: Lobe         # q low, qb high
    lower: Lobe         # q high, qb low
    crossings: int
    margin: float       # V
    first: tuple        # (q, qb) of qb = f(q)
    second: tuple       # (q, qb) of q = g(qb)


# ----------------------------------------------------------------------------
# Run files
# ----------------------------------------------------------------------------

def read_curve(path):
    """One sweep of a bitcell node and the other node's answer."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise AnalysisError(f"{path}: no such file")
    first = next((line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()), [])
    if first != HEADER:
        raise AnalysisError(f"{path}: the header reads '{' '.join(first)}', not '{' '.join(HEADER)}'")
    columns = read_columns(path, ["force", "sense"], SNM_POINTS)

    force = columns["force"]
    if np.any(np.diff(force) <= 0):
        index = int(np.argmax(np.diff(force) <= 0))
        raise AnalysisError(f"{path}, line {index + 3}: the forced node does not rise "
                            f"({force[index]:.6g} V to {force[index + 1]:.6g} V)")
    return Curve(force, columns["sense"], path)


def check_span(curves):
    """Every sweep starts near 0 V and ends at the one supply."""
    curves = list(curves)
    ends = [curve.force[-1] for curve in curves]
    low, high = curves[int(np.argmin(ends))], curves[int(np.argmax(ends))]
    supply = low.force[-1]
    if not supply > 0:
        raise AnalysisError(f"{low.path}: the sweep ends at {supply:.6g} V, not at a supply")
    for curve in curves:
        if abs(curve.force[0]) > SPAN * supply:
            raise AnalysisError(f"{curve.path}: the sweep starts at {curve.force[0]:.6g} V, more than "
                                f"{SPAN:.0%} of the {supply:.6g} V supply from 0 V")
    if high.force[-1] - supply > SPAN * supply:
        raise AnalysisError(f"{low.path} ends at {supply:.6g} V and {high.path} at {high.force[-1]:.6g} V, "
                            f"more than {SPAN:.0%} apart")


def read_butterflies(folder):
    """Hold and read butterflies of one run folder."""
    folder = pathlib.Path(folder)
    curves = {(mode, node): read_curve(folder / f"{mode}_{node}.dat") for mode in MODES for node in NODES}
    check_span(curves.values())
    found = {}
    for mode in MODES:
        forced_q, forced_qb = curves[mode, "q"], curves[mode, "qb"]
        found[mode] = butterfly(forced_q.force, forced_q.sense, forced_qb.force, forced_qb.sense,
                                (forced_q.path, forced_qb.path))
    return found


def figures(folder):
    found = read_butterflies(folder)
    values = {f"{mode}_snm_mv": found[mode].margin * 1e3 for mode in MODES}
    for mode in MODES:
        values[f"{mode}_lobe_upper_mv"] = found[mode].upper.side * 1e3
        values[f"{mode}_lobe_lower_mv"] = found[mode].lower.side * 1e3
    return values


# ----------------------------------------------------------------------------
# Largest squares
# ----------------------------------------------------------------------------

def _diagonal(forced, sensed, what):
    """The curve in q + qb against q - qb, both in the order of rising forced voltage."""
    forced, sensed = np.asarray(forced, float), np.asarray(sensed, float)
    if forced.shape != sensed.shape or forced.ndim != 1:
        raise AnalysisError(f"{what}: the forced and sensed columns differ in length")
    if len(forced) < SNM_POINTS:
        raise AnalysisError(f"{what}: {len(forced)} points, at least {SNM_POINTS} are needed")
    if not (np.all(np.isfinite(forced)) and np.all(np.isfinite(sensed))):
        raise AnalysisError(f"{what}: a value is not finite")
    rising = np.diff(sensed) >= np.diff(forced)
    if np.any(rising):
        index = int(np.argmax(rising))
        raise AnalysisError(f"{what}: the sensed node rises as fast as the forced one after {forced[index]:.6g} V, "
                            f"so the curve is not an inverter's")
    return forced - sensed, forced + sensed


def butterfly(q_forced, qb_sensed, qb_forced, q_sensed, names=("curve qb = f(q)", "curve q = g(qb)")):
    """Both lobes of the butterfly and the static noise margin, which is the smaller lobe.

    Both curves fall, so each meets every line of slope 1 once. Along such a line the step from q = g(qb) up to
    qb = f(q) is half the difference of q + qb between the two, and it is the side of a square whose lower-left
    corner is on g and upper-right corner on f. The largest positive step is the upper-left lobe, and the largest
    step from f up to g is the lower-right lobe."""
    away, along = _diagonal(q_forced, qb_sensed, names[0])
    back, beside = _diagonal(qb_forced, q_sensed, names[1])
    back, beside = -back[::-1], beside[::-1]

    low, high = max(away[0], back[0]), min(away[-1], back[-1])
    if not high > low:
        raise AnalysisError(f"{names[0]} and {names[1]} share no line of slope 1")
    places = np.unique(np.concatenate((away, back)))
    places = places[(places >= low) & (places <= high)]
    gap = np.interp(places, away, along) - np.interp(places, back, beside)

    # lobes between the outer crossings, past which lie only the tails of the curves
    found = meetings(places, gap)
    inside = np.ones(len(places), bool)
    if len(found) >= BOTH_LOBES:
        inside = (places >= found[0][0]) & (places <= found[-1][1])
    places, gap = places[inside], gap[inside]

    upper, lower = int(np.argmax(gap)), int(np.argmin(gap))
    upper_corner = _point(places[upper], back, beside)
    lower_corner = _point(places[lower], away, along)
    upper_side, lower_side = gap[upper] / 2, -gap[lower] / 2

    # Curves that meet once leave one stable point and an open region past it, which is no lobe, so every figure
    # of such a butterfly reads zero or less. A stable point beyond the end of a sweep hides a crossing and reads
    # as a lost lobe, so the sweeps must reach both rails.
    if len(found) < BOTH_LOBES:
        upper_side, lower_side = min(upper_side, 0.0), min(lower_side, 0.0)
    margin = min(upper_side, lower_side)

    q_first, qb_first = np.asarray(q_forced, float), np.asarray(qb_sensed, float)
    q_second, qb_second = np.asarray(q_sensed, float), np.asarray(qb_forced, float)
    return Butterfly(Lobe(float(upper_side), upper_corner), Lobe(float(lower_side), lower_corner),
                     len(found), float(margin), (q_first, qb_first), (q_second, qb_second))


def meetings(places, gap, touch=TOUCH):
    """Where the curves meet along q - qb, as (first, last) places: each run of points closer than touch, and each
    change of side between two neighbours that are farther apart.

    A stable point on a rail sits on the end of the sweep, where the curves differ only by the simulator's residue
    of either sign, so a plain change of sign would miss it and take the cell for one that lost a lobe."""
    side = np.where(gap > touch, 1, np.where(gap < -touch, -1, 0))
    found = []
    k = 0
    while k < len(side):
        if side[k] == 0:
            last = k
            while last + 1 < len(side) and side[last + 1] == 0:
                last += 1
            found.append((float(places[k]), float(places[last])))
            k = last + 1
            continue
        if k + 1 < len(side) and side[k + 1] == -side[k]:
            fraction = gap[k] / (gap[k] - gap[k + 1])
            place = float(places[k] + fraction * (places[k + 1] - places[k]))
            found.append((place, place))
        k += 1
    return found


def _point(place, differences, sums):
    total = float(np.interp(place, differences, sums))
    return ((total + place) / 2, (total - place) / 2)


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(found, path):
    """Hold and read butterflies side by side, with the largest square of each lobe."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.patches as patches
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(1, len(found), figsize=(5 * len(found), 5))
    for axis, (mode, curves) in zip(np.atleast_1d(axes), found.items()):
        axis.plot(*curves.first, color="tab:blue", label="qb = f(q)")
        axis.plot(*curves.second, color="tab:orange", label="q = g(qb)")
        for lobe in (curves.upper, curves.lower):
            if lobe.side > 0:
                axis.add_patch(patches.Rectangle(lobe.corner, lobe.side, lobe.side, fill=False, color="tab:red"))
        axis.set_title(f"{mode}: SNM {curves.margin * 1e3:.0f} mV "
                       f"(lobes {curves.upper.side * 1e3:.0f} and {curves.lower.side * 1e3:.0f} mV)")
        axis.set_xlabel("q (V)")
        axis.set_ylabel("qb (V)")
        axis.set_aspect("equal")
        axis.grid(True, alpha=0.3)
        axis.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m goplin.analysis.snm",
                                     description="Static noise margins of one run folder of the snm bench")
    parser.add_argument("folder")
    parser.add_argument("--plot", metavar="PNG", help="draw the butterflies and their largest squares")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        found = read_butterflies(arguments.folder)
    except AnalysisError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    for mode, curves in found.items():
        print(f"{mode}_snm_mv = {curves.margin * 1e3:.6g}")
        print(f"{mode}_lobe_upper_mv = {curves.upper.side * 1e3:.6g}")
        print(f"{mode}_lobe_lower_mv = {curves.lower.side * 1e3:.6g}")
        print(f"{mode}_crossings = {curves.crossings}")
    if arguments.plot:
        plot(found, arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
