# ----------------------------------------------------------------------------
# stage_timing.py  Setup, hold and clock-to-q of the shift stage
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import shutil
import subprocess
import sys
import time

import numpy as np

from .. import kits
from ..netlist import read
from ..sizing import corners as kit_corners
from .crosscheck import BRANCH_CAPACITANCES, FAILURE, TERMINALS, VALUE, intrinsic_capacitances
from .waveform import AnalysisError, check_increasing, crossings, read_columns

ROOT       = pathlib.Path(__file__).resolve().parents[2]
KIT        = "sky130"
DECK       = ROOT / "benches" / "tab_row" / "stage_timing.sp"
SCHEMATICS = [ROOT / "schematics" / "sky130" / name for name in ("shift_stage.spice", "loader.spice")]
LIMITS     = ROOT / "signoff" / "tab_row_sky130.limits.toml"
CORNERS    = ("tt", "ss_cold", "ff_hot")
WAVEFORM   = "stage.dat"

TIME   = "time"
CLOCK  = "v(ck)"
DATA   = "v(d)"
OUTPUT = "v(q)"
DRIVER = "v(qprev)"
LEAST_POINTS = 50
LN2 = math.log(2)

PUSHOUT = 0.10      # largest clock-to-q rise over the settled value that still counts as a capture
RAIL    = 0.10      # share of the supply within which a node counts as at its rail

# search, source times about the measured clock edge's midpoint, s
CLOCK_EDGE   = 1e-9
SETTLED_LEAD = 4.5e-9
NEVER        = 1.0
SETUP_RANGE  = (-2e-9, 4e-9)    # lead of the arriving data edge, failing end first
HOLD_RANGE   = (-3e-9, 3e-9)    # lag of the departing data edge, failing end first
STEPS        = 12

# Each run takes about 3 s; one still going after this has hung.
RUN_LIMIT = 300
WORKERS   = 3

# cross-check sweep, lead or lag in s
SWEEP_RANGE = (-300e-12, 500e-12)
SWEEP_STEP  = 25e-12

EDGES = ("rising", "falling")
KINDS = ("setup", "hold")

# hand estimate of clock-to-q: the probe and the nodes of the path, as (instance, cell, node)
PROBE      = ROOT / "benches" / "tab_row" / "stage_probe.sp"
# q is lumped with the next stage's input, behind the selector's open gate.
CLOCK_NODE  = [("xdut", "shift_stage", ("clkb",))]
SLAVE_NODE  = [("xdut", "shift_stage", ("s1",))]
OUTPUT_NODE = [("xdut", "shift_stage", ("q",)), ("xnext", "select2", ("a0", "y")), ("xcol", "column", ("q",)),
               ("xstage", "shift_stage", ("d",))]
CELLS      = {"shift_stage": 0, "select2": 1, "column": 1}     # schematic of each cell
DRIVES     = ("n_full", "n_half", "p_full", "p_half")
HAND_CORNER = "tt"
AGREEMENT  = 0.35       # largest |simulated / estimate - 1| of the hand check
RAMP_SHARE = 1 / 6      # share of an input's 10 to 90 percent time added to a gate's step delay
RC_RAMP    = math.log(9)    # 10 to 90 percent time of an RC node over its time constant


class TimingError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Capture:
    clock: float        # s, midpoint of the measured clock edge at the stage
    data: tuple         # s, midpoints of every data edge at the stage
    directions: tuple   # "rising" or "falling" for each data edge
    captured: bool
    clock_to_q: float   # s, nan unless captured
    select: float       # s, driver output to d, first data edge
    clock_slope: float  # s, 10 to 90 percent of the measured clock edge


@dataclasses.dataclass(frozen=True)
class Search:
    kind: str
    edge: str
    value: float        # s, data-to-clock (setup) or clock-to-data (hold) at the stage's pins
    failing: float      # s, the same at the nearest failing run
    resolution: float   # s, source-time step of the last halving
    runs: int


@dataclasses.dataclass(frozen=True)
class Timing:
    corner: str
    clock_to_q: dict    # q edge: s
    select: dict        # d edge: s
    clock_slope: float
    searches: dict      # (kind, edge): Search
    runs: int
    seconds: float

    def worst(self, kind):
        return worst({edge: self.searches[kind, edge].value for edge in EDGES})

    def hold_margin(self, skew=0.0):
        """Least of clock-to-q, selector and skew less the hold time, each data edge through the chain."""
        return worst({edge: self.clock_to_q[edge] + self.select[edge] + skew - self.searches["hold", edge].value
                      for edge in EDGES}, negate=True)


# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------

def directed(time, values, level, first_low):
    """Crossings of level with their directions, which alternate from the start value."""
    found = crossings(time, values, level)
    names = EDGES if first_low else EDGES[::-1]
    return list(found), [names[k % 2] for k in range(len(found))]


def read_capture(path, level, vdd):
    """The measured edge of one run; level is the value that the edge should capture."""
    if level not in (0, 1):
        raise AnalysisError(f"level {level} is neither 0 nor 1")
    columns = read_columns(path, [TIME, CLOCK, DATA, OUTPUT, DRIVER], LEAST_POINTS)
    time_, clock, data, output, driver = (columns[name] for name in (TIME, CLOCK, DATA, OUTPUT, DRIVER))
    check_increasing(time_, f"{path}: time")
    half, band = vdd / 2, RAIL * vdd

    # clock: first edge, fall, measured edge
    if abs(clock[0]) > band:
        raise AnalysisError(f"{path}: the clock starts at {clock[0]:.4g} V, not low")
    edges = crossings(time_, clock, half)
    if len(edges) != 3:
        raise AnalysisError(f"{path}: the clock crosses mid-supply {len(edges)} times, 3 are needed")
    measured = float(edges[2])
    slope = _ramp(time_, clock, vdd, measured, path)

    # q from the opposite value
    before = float(np.interp(measured, time_, output))
    opposite = (1 - level) * vdd
    if abs(before - opposite) > band:
        raise AnalysisError(f"{path}: q sits at {before:.4g} V at the measured clock edge, not at {opposite:.4g} V")
    after = [float(x) for x in crossings(time_, output, half) if x > measured]
    settled = abs(output[-1] - level * vdd) <= band
    captured = len(after) == 1 and settled
    clock_to_q = after[0] - measured if captured else math.nan

    # data edges at the stage and the driver
    data_times, directions = directed(time_, data, half, data[0] < half)
    if not data_times:
        raise AnalysisError(f"{path}: d never crosses mid-supply")
    driver_times = crossings(time_, driver, half)
    if len(driver_times) != len(data_times):
        raise AnalysisError(f"{path}: the driver crosses mid-supply {len(driver_times)} times and d "
                            f"{len(data_times)} times")
    return Capture(measured, tuple(float(x) for x in data_times), tuple(directions), bool(captured),
                   float(clock_to_q), float(data_times[0] - driver_times[0]), float(slope))


def _ramp(time_, values, vdd, middle, path):
    """10 to 90 percent time of the rising edge whose midpoint is middle."""
    low = [x for x in crossings(time_, values, RAIL * vdd) if x <= middle]
    high = [x for x in crossings(time_, values, (1 - RAIL) * vdd) if x >= middle]
    if not low or not high:
        raise AnalysisError(f"{path}: the measured clock edge does not span 10 to 90 percent")
    return float(high[0] - low[-1])


def settled_clock_to_q(capture, where):
    if not capture.captured:
        raise AnalysisError(f"{where}: q never switches cleanly to the captured value, so there is no settled "
                            "clock-to-q")
    return capture.clock_to_q


def passes(capture, settled):
    """Captured, with a clock-to-q at most PUSHOUT above the settled value."""
    if not settled > 0:
        raise AnalysisError(f"settled clock-to-q {settled:.4g} s is not positive")
    return capture.captured and capture.clock_to_q <= (1 + PUSHOUT) * settled


def data_to_clock(capture, kind, where):
    """Setup: clock less the arriving data edge. Hold: the departing data edge less the clock."""
    wanted = 1 if kind == "setup" else 2
    if len(capture.data) != wanted:
        raise AnalysisError(f"{where}: d crosses mid-supply {len(capture.data)} times, a {kind} run needs {wanted}")
    if kind == "setup":
        return capture.clock - capture.data[0]
    return capture.data[1] - capture.clock


def worst(values, negate=False):
    """(key, value) of the greatest value, or of the least with negate; ties go to the first key."""
    if not values:
        raise AnalysisError("no values to take the worst of")
    bad = [key for key, value in values.items() if not math.isfinite(value)]
    if bad:
        raise AnalysisError(f"{', '.join(map(str, bad))} is not finite")
    sign = -1 if negate else 1
    key = max(values, key=lambda name: sign * values[name])
    return key, values[key]


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def bisect(judge, failing, passing, steps):
    """Halves the interval between a failing and a passing offset steps times.

    judge(offset) returns (passed, result). Returns the offsets and results nearest the limit on
    either side, the passing one first, and the number of runs."""
    if not (isinstance(steps, int) and steps >= 1):
        raise AnalysisError(f"{steps} halvings is not a positive count")
    failed, failed_result = judge(failing)
    if failed:
        raise AnalysisError(f"the search passes at {failing:.4g}, its failing end")
    passed, passed_result = judge(passing)
    if not passed:
        raise AnalysisError(f"the search fails at {passing:.4g}, its passing end")

    for _ in range(steps):
        middle = (failing + passing) / 2
        ok, result = judge(middle)
        if ok:
            passing, passed_result = middle, result
        else:
            failing, failed_result = middle, result
    return passing, passed_result, failing, failed_result, steps + 2


def level_of(kind, edge):
    """Value captured on the measured edge: a rising arriving edge captures 1, a rising departing edge 0."""
    rising = edge == "rising"
    return int(rising) if kind == "setup" else int(not rising)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def deck(corner, level, lead, lag, clock_edge=CLOCK_EDGE):
    lines = DECK.read_text().splitlines()
    if not lines or lines[0].lstrip().startswith(("*", ".")):
        raise TimingError(f"{DECK} has no title line")
    missing = [str(path) for path in SCHEMATICS if not path.is_file()]
    if missing:
        raise TimingError(f"schematics missing: {', '.join(missing)}")
    settings = f".param level={level} lead={lead:.6g} lag={lag:.6g} clock_edge={clock_edge:.6g}"
    return "\n".join([lines[0], *kit_corners.header(KIT, corner), *(f".include {path}" for path in SCHEMATICS),
                      settings, *lines[1:]]) + "\n"


def run_deck(text, folder, limit=RUN_LIMIT):
    """Runs one deck in its own folder; a failed, erring or hung run raises."""
    if shutil.which("ngspice") is None:
        raise TimingError("ngspice is not on the path")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit_corners.spiceinit(KIT))
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise TimingError(f"{folder / 'run.sp'} ran past its limit of {limit} s") from None
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or errors:
        raise TimingError(f"{folder / 'run.sp'}: ngspice exit {done.returncode}: "
                          f"{'; '.join(errors[:3]) or output[-300:]}")
    return output


def simulate(corner, folder, level, lead, lag, clock_edge=CLOCK_EDGE):
    run_deck(deck(corner, level, lead, lag, clock_edge), folder)
    return read_capture(pathlib.Path(folder) / WAVEFORM, level, corner.vdd)


def characterise(corner, folder, steps=STEPS, clock_edge=CLOCK_EDGE):
    """Settled clock-to-q of both q edges, then setup and hold of both data edges by bisection."""
    started = time.monotonic()
    folder = pathlib.Path(folder)
    runs = 0

    # settled runs
    settled, selects, slopes = {}, {}, []
    for edge in EDGES:
        level = int(edge == "rising")
        where = folder / f"settled_{edge}"
        capture = simulate(corner, where, level, SETTLED_LEAD, NEVER, clock_edge)
        runs += 1
        settled[edge] = settled_clock_to_q(capture, where)
        if capture.directions[0] != edge:
            raise AnalysisError(f"{where}: d moves {capture.directions[0]}, the run wants it {edge}")
        selects[edge] = capture.select
        slopes.append(capture.clock_slope)

    # searches
    searches = {}
    for kind in KINDS:
        bounds = SETUP_RANGE if kind == "setup" else HOLD_RANGE
        for edge in EDGES:
            level = level_of(kind, edge)
            q_edge = "rising" if level else "falling"
            count = iter(range(10 ** 6))

            def judge(offset, kind=kind, edge=edge, level=level, q_edge=q_edge, count=count):
                where = folder / f"{kind}_{edge}" / f"run{next(count):02d}"
                lead, lag = (offset, NEVER) if kind == "setup" else (SETTLED_LEAD, offset)
                capture = simulate(corner, where, level, lead, lag, clock_edge)
                moved = capture.directions[0 if kind == "setup" else 1]
                if moved != edge:
                    raise AnalysisError(f"{where}: the {kind} edge of d is {moved}, the search wants it {edge}")
                return passes(capture, settled[q_edge]), (capture, where)

            passing, (good, good_where), failing, (bad, bad_where), count_runs = bisect(judge, *bounds, steps)
            runs += count_runs
            searches[kind, edge] = Search(kind, edge, data_to_clock(good, kind, good_where),
                                          data_to_clock(bad, kind, bad_where),
                                          abs(bounds[1] - bounds[0]) / 2 ** steps, count_runs)

    return Timing(corner.name, settled, selects, max(slopes), searches, runs, time.monotonic() - started)


def corners_named(names):
    known = {corner.name: corner for corner in kit_corners.read_corners(LIMITS, KIT)}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise TimingError(f"no corner {', '.join(unknown)} in {LIMITS.name}; known are {', '.join(known)}")
    return [known[name] for name in names]


def characterise_all(names, folder, workers=WORKERS, steps=STEPS, clock_edge=CLOCK_EDGE):
    chosen = corners_named(names)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(characterise, corner, pathlib.Path(folder) / corner.name, steps, clock_edge)
                for corner in chosen]
        return [job.result() for job in jobs]


# ----------------------------------------------------------------------------
# Cross-check sweep
# ----------------------------------------------------------------------------

def sweep_limit(points, settled):
    """From (pin time, capture) pairs of a sweep, the pin times of the greatest failing and least
    passing points, the limit lying between them."""
    if not points:
        raise AnalysisError("the sweep holds no points")
    ordered = sorted(points, key=lambda pair: pair[0])
    verdicts = [passes(capture, settled) for _, capture in ordered]
    if verdicts[0] or not verdicts[-1]:
        raise AnalysisError("the sweep does not run from a failing to a passing point")
    last_fail = max(k for k, verdict in enumerate(verdicts) if not verdict)
    if any(verdicts[:last_fail]):
        raise AnalysisError("the sweep passes, fails and passes again")
    return ordered[last_fail][0], ordered[last_fail + 1][0]


def sweep(corner, folder, timing, step=SWEEP_STEP, span=SWEEP_RANGE, clock_edge=CLOCK_EDGE, workers=WORKERS):
    """Each search again on a fixed grid, with the data edge's direction read from the waveform."""
    folder = pathlib.Path(folder)
    offsets = np.arange(span[0], span[1] + step / 2, step)

    def one(kind, level):
        q_edge = "rising" if level else "falling"
        points, moved = [], set()
        for k, offset in enumerate(offsets):
            where = folder / f"{kind}_level{level}" / f"run{k:02d}"
            lead, lag = (offset, NEVER) if kind == "setup" else (SETTLED_LEAD, offset)
            capture = simulate(corner, where, level, lead, lag, clock_edge)
            moved.add(capture.directions[0 if kind == "setup" else 1])
            points.append((data_to_clock(capture, kind, where), capture))
        if len(moved) != 1:
            raise AnalysisError(f"{folder}: the {kind} edge changes direction within the sweep")
        return (kind, moved.pop()), sweep_limit(points, timing.clock_to_q[q_edge])

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(one, kind, level) for kind in KINDS for level in (0, 1)]
        return dict(job.result() for job in jobs)


# ----------------------------------------------------------------------------
# Hand estimate
# ----------------------------------------------------------------------------

def drive_resistance(full, half, vdd):
    """Mean of V/I over the first half of a swing, from the currents at V_DS = V_DD and V_DD/2."""
    if not (full > 0 and half > 0):
        raise AnalysisError(f"drive currents {full:.4g} A and {half:.4g} A are not both positive")
    return (vdd / full + vdd / 2 / half) / 2


def step_estimate(n_resistance, p_resistance, slave, output):
    """Clock-to-q of both q edges from a clock step at the stage: the master inverter through the
    slave gate into s1, then the output inverter into q, each ln 2 times its Elmore time constant.
    The gate's two devices conduct in parallel over the first half of the swing."""
    if not all(value > 0 for value in (n_resistance, p_resistance, slave, output)):
        raise AnalysisError("every resistance and capacitance of the estimate must be positive")
    gate = 1 / (1 / n_resistance + 1 / p_resistance)
    return {
        "rising":  LN2 * ((n_resistance + gate) * slave + p_resistance * output),
        "falling": LN2 * ((p_resistance + gate) * slave + n_resistance * output),
    }


def estimate(n_resistance, p_resistance, clock_node, slave, output, clock_ramp):
    """Clock-to-q of both q edges from the clock's midpoint at the stage, with the local clock inverter.

    The slave gate's p device and the feedback gate's n device switch with clkb, so the path runs
    through the clock inverter first. Each of the three gates takes ln 2 RC for a step plus
    RAMP_SHARE of its input's 10 to 90 percent time, which for an RC node is ln 9 RC."""
    if not all(value > 0 for value in (n_resistance, p_resistance, clock_node, slave, output, clock_ramp)):
        raise AnalysisError("every resistance, capacitance and ramp of the estimate must be positive")
    gate = 1 / (1 / n_resistance + 1 / p_resistance)
    inverter = n_resistance * clock_node
    found = {}
    for edge, master, final in (("rising", n_resistance, p_resistance), ("falling", p_resistance, n_resistance)):
        transfer = (master + gate) * slave
        found[edge] = (LN2 * inverter + RAMP_SHARE * clock_ramp
                       + LN2 * transfer + RAMP_SHARE * RC_RAMP * inverter
                       + LN2 * final * output + RAMP_SHARE * RC_RAMP * transfer)
    return found


def path_devices():
    """{(instance, cell, nodes): [Mos]} of the devices with a terminal on each node of the path."""
    kit = kits.load(KIT)
    cells = {cell: read(SCHEMATICS[index], cell, kit.models.values())[0] for cell, index in CELLS.items()}
    return {(instance, cell, nodes): [device for device in cells[cell].values() if on_node(device, nodes)]
            for instance, cell, nodes in [*CLOCK_NODE, *SLAVE_NODE, *OUTPUT_NODE]}


def on_node(device, nodes):
    """Letters of the terminals of device on any of nodes."""
    return {letter for letter, field in TERMINALS.items() if getattr(device, field) in nodes}


def device_capacitance(values, key, at):
    """Capacitance that one device adds at the terminals at, moved together, every other terminal held still.

    BSIM4 reports its intrinsic matrix without the overlap and junction capacitances, which are
    added as branches."""
    total = sum(values[key(f"c{row}{column}")] for row in at for column in at)
    for quantity, (first, second) in BRANCH_CAPACITANCES.items():
        if (first in at) != (second in at):
            total += values[key(quantity)]
    return total


def _key(quantity, instance, device):
    return f"{quantity}_{instance}_{device.name}"


def probe_deck(corner, level, found):
    lines = PROBE.read_text().splitlines()
    if not lines or lines[0].lstrip().startswith(("*", ".")):
        raise TimingError(f"{PROBE} has no title line")
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise TimingError(f"{PROBE} has {len(ends)} .endc lines, one is needed")
    prints, seen = [], set()
    for (instance, _, _), devices in found.items():
        for device in devices:
            for quantity in [*intrinsic_capacitances(), *BRANCH_CAPACITANCES]:
                key = _key(quantity, instance, device)
                if key not in seen:
                    seen.add(key)
                    prints += [f"let {key} = @m.{instance}.x{device.name}.m{device.model}[{quantity}]", f"print {key}"]
    body = [*lines[1:ends[0]], *prints, *lines[ends[0]:]]
    return "\n".join([lines[0], *kit_corners.header(KIT, corner), *(f".include {path}" for path in SCHEMATICS),
                      f".param level={level}", *body]) + "\n"


def printed_values(output, where):
    values = {}
    for line in output.splitlines():
        match = VALUE.fullmatch(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                raise AnalysisError(f"{where}: '{line.strip()}' is not a number") from None
    return values


def node_total(values, found, nodes):
    """Capacitance of a node of the path, summed over the devices of each instance on it."""
    total = 0.0
    for instance, cell, names in nodes:
        for device in found[instance, cell, names]:
            missing = [quantity for quantity in [*intrinsic_capacitances(), *BRANCH_CAPACITANCES]
                       if _key(quantity, instance, device).lower() not in values]
            if missing:
                raise AnalysisError(f"the probe printed no {', '.join(missing[:3])} of {instance}.{device.name}")
            total += device_capacitance(values, lambda quantity: _key(quantity, instance, device).lower(),
                                        on_node(device, names))
    return total


def hand(folder, clock_ramp, corner=None):
    """Drive resistances, node capacitances (mean of the two held levels) and both estimates."""
    corner = corner or corners_named([HAND_CORNER])[0]
    found = path_devices()
    nodes = {"clock": CLOCK_NODE, "slave": SLAVE_NODE, "output": OUTPUT_NODE}
    capacitance = {name: [] for name in nodes}
    drives = None
    for level in (0, 1):
        where = pathlib.Path(folder) / f"probe_level{level}"
        values = printed_values(run_deck(probe_deck(corner, level, found), where), where)
        missing = [name for name in DRIVES if name not in values]
        if missing:
            raise AnalysisError(f"{where}: the probe printed no {', '.join(missing)}")
        drives = drives or values
        for name, node in nodes.items():
            capacitance[name].append(node_total(values, found, node))
    n_resistance = drive_resistance(drives["n_full"], drives["n_half"], corner.vdd)
    p_resistance = drive_resistance(drives["p_full"], drives["p_half"], corner.vdd)
    mean = {name: sum(values) / len(values) for name, values in capacitance.items()}
    return {
        "n_resistance": n_resistance, "p_resistance": p_resistance, "capacitance": mean,
        "clock_ramp": clock_ramp, "drives": {name: drives[name] for name in DRIVES},
        "step": step_estimate(n_resistance, p_resistance, mean["slave"], mean["output"]),
        "estimate": estimate(n_resistance, p_resistance, mean["clock"], mean["slave"], mean["output"], clock_ramp),
    }


def hand_check(folder):
    """Both estimates beside the settled clock-to-q of both q edges at the typical corner, the
    clock's ramp at the stage taken from the settled runs."""
    corner = corners_named([HAND_CORNER])[0]
    simulated, ramps = {}, []
    for edge in EDGES:
        where = pathlib.Path(folder) / "hand" / f"settled_{edge}"
        capture = simulate(corner, where, int(edge == "rising"), SETTLED_LEAD, NEVER)
        simulated[edge] = settled_clock_to_q(capture, where)
        ramps.append(capture.clock_slope)
    return hand(pathlib.Path(folder) / "hand", sum(ramps) / len(ramps), corner), simulated


def agrees(simulated, estimated):
    return estimated > 0 and abs(simulated / estimated - 1) <= AGREEMENT


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def ps(value):
    return f"{value * 1e12:.1f}"


def table(timings, skew=0.0):
    lines = [f"{'corner':<8} {'setup_r':>8} {'setup_f':>8} {'hold_r':>8} {'hold_f':>8} {'cq_r':>8} {'cq_f':>8} "
             f"{'sel_r':>7} {'sel_f':>7} {'ck_10_90':>8} {'margin':>7} {'runs':>5} {'s':>6}"]
    for timing in timings:
        values = [timing.searches[kind, edge].value for kind in KINDS for edge in EDGES]
        values += [timing.clock_to_q[edge] for edge in EDGES]
        lines.append(f"{timing.corner:<8} " + " ".join(f"{ps(value):>8}" for value in values) +
                     f" {ps(timing.select['rising']):>7} {ps(timing.select['falling']):>7}"
                     f" {ps(timing.clock_slope):>8} {ps(timing.hold_margin(skew)[1]):>7} {timing.runs:>5}"
                     f" {timing.seconds:>6.0f}")
    lines.append("")
    lines.append(f"{'corner':<8} {'setup':>8} {'edge':<8} {'hold':>8} {'edge':<8} {'clk_to_q':>8} {'edge':<8} "
                 f"{'resolution':>10}")
    for timing in timings:
        setup_edge, setup = timing.worst("setup")
        hold_edge, hold = timing.worst("hold")
        q_edge, clock_to_q = worst(timing.clock_to_q)
        resolution = max(search.resolution for search in timing.searches.values())
        lines.append(f"{timing.corner:<8} {ps(setup):>8} {setup_edge:<8} {ps(hold):>8} {hold_edge:<8} "
                     f"{ps(clock_to_q):>8} {q_edge:<8} {ps(resolution):>10}")
    lines.append("times in ps; setup and hold named by the data edge, clock-to-q by the q edge")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m goplin.analysis.stage_timing",
                                     description="Setup, hold and clock-to-q of the shift stage's schematic")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--folder", default="build/stage_timing")
    parser.add_argument("-j", "--workers", type=int, default=WORKERS)
    parser.add_argument("--steps", type=int, default=STEPS, help="halvings of each search")
    parser.add_argument("--clock-edge", type=float, default=CLOCK_EDGE, help="ramp of the clock source, s")
    parser.add_argument("--sweep", action="store_true", help="check each search on a fixed grid at the first corner")
    parser.add_argument("--hand", action="store_true", help="only the hand estimate of clock-to-q beside its simulation")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if not 1 <= arguments.workers <= WORKERS:
        print(f"stage_timing: between 1 and {WORKERS} workers", file=sys.stderr)
        return 2

    if arguments.hand:
        return hand_main(arguments.folder)

    try:
        timings = characterise_all(arguments.corners, arguments.folder, arguments.workers, arguments.steps,
                                   arguments.clock_edge)
        print(table(timings))
        if arguments.sweep:
            first = corners_named(arguments.corners[:1])[0]
            started = time.monotonic()
            limits = sweep(first, pathlib.Path(arguments.folder) / f"sweep_{first.name}", timings[0],
                           clock_edge=arguments.clock_edge, workers=arguments.workers)
            print(f"\nsweep at {first.name}, grid {ps(SWEEP_STEP)} ps, {time.monotonic() - started:.0f} s")
            agree = True
            for (kind, edge), (failing, passing) in sorted(limits.items()):
                value = timings[0].searches[kind, edge].value
                inside = failing - SWEEP_STEP <= value <= passing + SWEEP_STEP
                agree &= inside
                print(f"{kind:<6} {edge:<8} bisection {ps(value):>7}  sweep {ps(failing):>7} to {ps(passing):>7}  "
                      f"{'ok' if inside else 'MISS'}")
            if not agree:
                return 1
    except (AnalysisError, TimingError, kit_corners.CornerError, OSError) as error:
        print(f"stage_timing: {error}", file=sys.stderr)
        return 1
    return 0


def hand_main(folder):
    try:
        found, simulated = hand_check(folder)
    except (AnalysisError, TimingError, kit_corners.CornerError, OSError) as error:
        print(f"stage_timing: {error}", file=sys.stderr)
        return 1
    drives, capacitance = found["drives"], found["capacitance"]
    print(f"drive at {HAND_CORNER}: nfet 0.42/0.15 {drives['n_full'] * 1e6:.1f} uA (V_DS = V_DD), "
          f"{drives['n_half'] * 1e6:.1f} uA (V_DD/2); pfet 0.84/0.15 {drives['p_full'] * 1e6:.1f} uA, "
          f"{drives['p_half'] * 1e6:.1f} uA")
    print(f"R_n {found['n_resistance'] / 1e3:.2f} kOhm, R_p {found['p_resistance'] / 1e3:.2f} kOhm, "
          f"C_clkb {capacitance['clock'] * 1e15:.2f} fF, C_s1 {capacitance['slave'] * 1e15:.2f} fF, "
          f"C_q {capacitance['output'] * 1e15:.2f} fF, clock 10 to 90 percent {ps(found['clock_ramp'])} ps")
    holds = True
    for edge in EDGES:
        step, estimated = found["step"][edge], found["estimate"][edge]
        ok = agrees(simulated[edge], estimated)
        holds &= ok
        print(f"clock-to-q, q {edge:<8} simulated {ps(simulated[edge]):>7} ps  step estimate {ps(step):>6} ps "
              f"(ratio {simulated[edge] / step:.3f})  estimate {ps(estimated):>6} ps  ratio "
              f"{simulated[edge] / estimated:.3f}  within {AGREEMENT:.0%}  {'ok' if ok else 'MISS'}")
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
