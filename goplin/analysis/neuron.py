# ----------------------------------------------------------------------------
# neuron.py  Sigmoid, settling and slope figures of the neuron
# ----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

from .waveform import AnalysisError, check_increasing, crossing, crossings, value_at

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

SWEEP_POINTS  = 16      # least points of a sweep
STEP_POINTS   = 16      # least points of a step waveform
SLOPE_POINTS  = 3       # least points of a slope fit
SMALLEST_STEP = 1e-3    # V, a smaller input step counts as missing
FOLLOWS       = 0.1     # least output step, of the input step
SETTLED       = 0.01    # largest spread in the last part, of the output step
LAST_PART     = 0.2     # of the time after the step
SETTLING      = 1 - math.exp(-1)


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def _columns(names, *columns):
    arrays = [np.asarray(column, float) for column in columns]
    if len({len(array) for array in arrays}) != 1:
        raise AnalysisError(f"{', '.join(names)} differ in length: {', '.join(str(len(array)) for array in arrays)}")
    for name, array in zip(names, arrays):
        if not np.all(np.isfinite(array)):
            raise AnalysisError(f"{name} holds a value that is not finite")
    return arrays


# ----------------------------------------------------------------------------
# Sigmoid
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Sigmoid:
    swing_ratio: float
    width: float        # V, 10 to 90 percent of the swing
    midpoint: float     # V from the mid-supply point
    tail: float         # A, ihid + ihidb at the mid-supply point


def sigmoid(vin, ihid, ihidb):
    """Figures of one sweep of the input about the mid-supply point, which is vin = 0."""
    vin, ihid, ihidb = _columns(("the swept input", "ihid", "ihidb"), vin, ihid, ihidb)
    if len(vin) < SWEEP_POINTS:
        raise AnalysisError(f"the sweep has {len(vin)} points, at least {SWEEP_POINTS} are needed")
    check_increasing(vin, "the swept input")

    tail = value_at(vin, ihid, 0.0, "ihid") + value_at(vin, ihidb, 0.0, "ihidb")
    if tail <= 0:
        raise AnalysisError(f"ihid + ihidb at the mid-supply point is {tail:.6g} A, not a sunk current")
    low, high = float(ihid.min()), float(ihid.max())
    swing = high - low
    if swing <= 0:
        raise AnalysisError("ihid does not change over the sweep")

    edges = {share: crossing(vin, ihid, low + share * swing, f"ihid ({share:.0%} of its swing)") for share in (0.1, 0.5, 0.9)}
    return Sigmoid(swing / tail, abs(edges[0.9] - edges[0.1]), edges[0.5], tail)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Settling:
    tau: float          # s, from the middle of the input edge to 63 percent of the output step
    start: float        # s, middle of the input edge
    step: float         # V, output step


def settling(time, vin, vout):
    """Time constant of vout after the one step of vin."""
    time, vin, vout = _columns(("time", "the input", "the output"), time, vin, vout)
    if len(time) < STEP_POINTS:
        raise AnalysisError(f"the waveform has {len(time)} points, at least {STEP_POINTS} are needed")
    check_increasing(time, "time")

    # input edge
    step = vin[-1] - vin[0]
    if abs(step) < SMALLEST_STEP:
        raise AnalysisError(f"the input step is missing: the input ends {step * 1e3:.4g} mV from where it starts")
    first = int(np.argmax(np.abs(vin - vin[0]) > 0.01 * abs(step)))
    start = float(crossings(time, vin, vin[0] + step / 2)[0])

    # output step and its end
    before, after = vout[first - 1], vout[-1]
    moved = after - before
    if moved / step < FOLLOWS:
        raise AnalysisError(f"the output moves {moved * 1e3:.4g} mV after an input step of {step * 1e3:.4g} mV")
    last = time >= start + (1 - LAST_PART) * (time[-1] - start)
    if np.count_nonzero(last) < 2:
        raise AnalysisError("the run ends too soon after the step to tell whether the output has settled")
    spread = float(np.ptp(vout[last]))
    if spread > SETTLED * abs(moved):
        raise AnalysisError(f"the output has not settled by the end of the run: it still moves {spread / abs(moved):.2%} "
                            f"of its step in the last {LAST_PART:.0%} of the time after the step")

    # 63 percent point
    level = before + SETTLING * moved
    reached = float(crossings(time[first - 1:], vout[first - 1:], level)[0])
    if reached <= start:
        raise AnalysisError(f"the output reaches 63 percent of its step {(start - reached) * 1e9:.4g} ns before the middle of the input edge")
    return Settling(reached - start, start, moved)


# ----------------------------------------------------------------------------
# Subthreshold slope
# ----------------------------------------------------------------------------

def slope_factor(vgate, current, around, celsius):
    """n from the slope of ln I against the gate voltage, fitted within a factor of two of the current around."""
    vgate, current = _columns(("the gate voltage", "the drain current"), vgate, current)
    current = np.abs(current)
    if not around > 0:
        raise AnalysisError(f"the slope is wanted at {around:.4g} A, not a positive current")
    check_increasing(vgate, "the gate voltage")
    near = (current >= around / 2) & (current <= around * 2)
    if np.count_nonzero(near) < SLOPE_POINTS:
        raise AnalysisError(f"{np.count_nonzero(near)} points of the gate sweep lie within a factor of two of "
                            f"{around:.4g} A, at least {SLOPE_POINTS} are needed")
    slope = np.polyfit(vgate[near], np.log(current[near]), 1)[0]
    if slope <= 0:
        raise AnalysisError(f"the drain current falls as the gate rises (slope {slope:.4g} per V)")
    return 1 / (slope * thermal_voltage(celsius))
