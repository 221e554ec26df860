# ----------------------------------------------------------------------------
# write_pulse.py  Shortest we pulse that writes the sign cell
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from goplin.analysis.stage_timing import bisect, run_deck, worst, TimingError        # noqa: E402
from goplin.analysis.waveform import AnalysisError, check_increasing, crossings, read_columns  # noqa: E402
from goplin.sizing import corners as kit_corners                                      # noqa: E402

KIT        = "sky130"
DECK       = ROOT / "benches" / "tab_row" / "write_pulse.sp"
SCHEMATICS = [ROOT / "schematics" / "sky130" / f"{name}.spice"
              for name in ("shift_stage", "loader", "sram_bitcell", "sram_array_8x8", "weight_store")]
LIMITS     = ROOT / "signoff" / "tab_row_sky130.limits.toml"
WAVEFORM   = "write.dat"

# bench timing, s, as in the deck
CYCLE    = 20e-9
WE_START = 12 * CYCLE
SHIFTED  = WE_START - 1e-9      # the word is checked in the chain here

# word 0, shift order a2 a1 a0 d7 ... d0; bit 7 is set to the value written
STAGES    = 11
SIGN      = 3                   # shift position of d7
REST_DATA = (0, 1, 0, 1, 0, 1, 0)

RAIL       = 0.10               # share of the supply within which a node counts as at its rail
WIDTHS     = (0.15e-9, 16.15e-9)  # we pulse, failing end first
STEPS      = 10
STEP       = "5n"
CLOCK_RISE = 1e-9
WORKERS    = 3

TIME  = "time"
WE    = "v(we)"
WORD  = "v(xdut.wl0)"
LINES = {0: "v(xdut.bl7)", 1: "v(xdut.blb7)"}   # the line driven low to write the value
CELL  = "v(xdut.xarray.xr0.xc7.q)"
CELLB = "v(xdut.xarray.xr0.xc7.qb)"
CHAIN = [f"v(xdut.xloader.q{k})" for k in range(STAGES)]
LEAST_POINTS = 20

LOADS  = {"unloaded": 0.0, "75fF": 75e-15, "114fF": 114e-15}
EVENTS = ("wl_rise", "line_fall", "cell_flip", "we_fall", "line_rise", "wl_fall")


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    corner: str
    load: str
    clock_rise: float   # s


CASES = [
    *(Case(f"{corner}_{load}", corner, load, CLOCK_RISE) for corner in ("ss_cold", "tt", "ff_hot") for load in LOADS),
    *(Case(f"ss_cold_114fF_rise{rise}n", "ss_cold", "114fF", rise * 1e-9) for rise in (2, 4, 8)),
]


@dataclasses.dataclass(frozen=True)
class Write:
    written: bool
    events: dict        # name: s from the 50 percent point of we rising, nan where absent


@dataclasses.dataclass(frozen=True)
class Shortest:
    value: int          # written
    width: float        # s, shortest pulse that wrote
    failing: float      # s, longest that did not
    events: dict
    runs: int


# ----------------------------------------------------------------------------
# Word and deck
# ----------------------------------------------------------------------------

def word(value):
    """The bits in shift order that write value into bit 7 of word 0."""
    if value not in (0, 1):
        raise AnalysisError(f"value {value} is neither 0 nor 1")
    return [0, 0, 0, value, *REST_DATA]


def stage_values(bits):
    """What each stage holds after the word is shifted in: the first bit reaches the last stage."""
    if len(bits) != STAGES:
        raise AnalysisError(f"{len(bits)} bits, the chain holds {STAGES}")
    return [bits[STAGES - 1 - k] for k in range(STAGES)]


def deck(corner, value, width, load, clock_rise, step=STEP, options=""):
    lines = DECK.read_text().splitlines()
    if not lines or lines[0].lstrip().startswith(("*", ".")):
        raise TimingError(f"{DECK} has no title line")
    missing = [str(path) for path in SCHEMATICS if not path.is_file()]
    if missing:
        raise TimingError(f"schematics missing: {', '.join(missing)}")
    settings = " ".join(f"bit_{k}={bit}" for k, bit in enumerate(word(value)))
    settings += f" held={1 - value} width={width:.6g} clock_rise={clock_rise:.6g} load={load:.6g} step={step}"
    extra = [f".option {options}"] if options else []
    return "\n".join([lines[0], *kit_corners.header(KIT, corner), *(f".include {path}" for path in SCHEMATICS),
                      f".param {settings}", *extra, *lines[1:]]) + "\n"


# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------

def read_write(path, value, vdd):
    """Whether one run wrote value into the cell, after checking the shifted word and the old value."""
    if value not in (0, 1):
        raise AnalysisError(f"value {value} is neither 0 nor 1")
    names = [TIME, WE, WORD, LINES[0], LINES[1], CELL, CELLB, *CHAIN]
    columns = read_columns(path, names, LEAST_POINTS)
    time_ = columns[TIME]
    check_increasing(time_, f"{path}: time")
    band = RAIL * vdd
    if not time_[0] <= SHIFTED < WE_START < time_[-1]:
        raise AnalysisError(f"{path}: the run ends at {time_[-1]:.4g} s, before the write")

    def at(name, place):
        return float(np.interp(place, time_, columns[name]))

    # the word in the chain and the old value in the cell
    for k, bit in enumerate(stage_values(word(value))):
        found = at(CHAIN[k], SHIFTED)
        if abs(found - bit * vdd) > band:
            raise AnalysisError(f"{path}: stage {k} holds {found:.3g} V before the write, the word puts "
                                f"{bit * vdd:.3g} V there, so the word was not shifted in")
    old = 1 - value
    if abs(at(CELL, WE_START) - old * vdd) > band or abs(at(CELLB, WE_START) - value * vdd) > band:
        raise AnalysisError(f"{path}: the cell does not hold {old} before the write (q {at(CELL, WE_START):.3g} V, "
                            f"qb {at(CELLB, WE_START):.3g} V)")

    # the new value at the end of the run
    end = columns[CELL][-1], columns[CELLB][-1]
    written = bool(abs(end[0] - value * vdd) <= band and abs(end[1] - old * vdd) <= band)
    return Write(written, events(columns, value, vdd))


def events(columns, value, vdd):
    """Edges of the write, in s from the midpoint of we rising, nan where one does not occur."""
    time_, half = columns[TIME], vdd / 2

    def first(name, after, rising):
        for place in crossings(time_, columns[name], half):
            slope = np.interp(place + 1e-12, time_, columns[name]) - np.interp(place - 1e-12, time_, columns[name])
            if place > after and (slope > 0) == rising:
                return float(place)
        return math.nan

    start = first(WE, 0, True)
    stop = first(WE, start, False)
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise AnalysisError("we does not rise and fall in the run")
    line = LINES[value]
    found = {
        "wl_rise":    first(WORD, start, True),
        "line_fall":  first(line, start, False),
        "cell_flip":  math.nan,
        "we_fall":    stop,
        "line_rise":  first(line, stop, True),
        "wl_fall":    first(WORD, stop, False),
    }
    difference = columns[CELL] - columns[CELLB]
    flips = [float(place) for place in crossings(time_, difference, 0.0) if place > start]
    if flips:
        found["cell_flip"] = flips[0]
    return {name: place - start for name, place in found.items()}


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def simulate(corner, folder, value, width, load, clock_rise, step=STEP, options=""):
    run_deck(deck(corner, value, width, load, clock_rise, step, options), folder)
    return read_write(pathlib.Path(folder) / WAVEFORM, value, corner.vdd)


def shortest(corner, folder, value, load, clock_rise, steps=STEPS, step=STEP, options=""):
    count = iter(range(10 ** 6))

    def judge(width):
        write = simulate(corner, pathlib.Path(folder) / f"run{next(count):02d}", value, width, load, clock_rise,
                         step, options)
        return write.written, write

    width, good, failing, _, runs = bisect(judge, *WIDTHS, steps)
    return Shortest(value, width, failing, good.events, runs)


def worst_value(found):
    """The value whose shortest pulse is the longer, with that pulse."""
    value, _ = worst({value: result.width for value, result in found.items()})
    return found[value]


def corner_named(name):
    known = {corner.name: corner for corner in kit_corners.read_corners(LIMITS, KIT)}
    if name not in known:
        raise TimingError(f"no corner {name} in {LIMITS.name}; known are {', '.join(known)}")
    return known[name]


def run_case(case, folder, steps=STEPS, step=STEP, options=""):
    started = time.monotonic()
    corner = corner_named(case.corner)
    found = {value: shortest(corner, pathlib.Path(folder) / case.name / f"write{value}", value, LOADS[case.load],
                             case.clock_rise, steps, step, options)
             for value in (1, 0)}
    return found, time.monotonic() - started


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def ns(value):
    return "none" if not math.isfinite(value) else f"{value * 1e9:.3f}"


def report(results, steps):
    resolution = (WIDTHS[1] - WIDTHS[0]) / 2 ** steps
    lines = [f"{'case':<24} {'corner':<8} {'load':<8} {'rise_ns':>7} {'write1_ns':>9} {'write0_ns':>9} "
             f"{'worst_ns':>8} {'runs':>5} {'s':>5}"]
    for case, (found, seconds) in results:
        if isinstance(found, Exception):
            lines.append(f"{case.name:<24} {case.corner:<8} {case.load:<8} {case.clock_rise * 1e9:>7.0f} "
                         f"ERROR {found}")
            continue
        longest = worst_value(found)
        lines.append(f"{case.name:<24} {case.corner:<8} {case.load:<8} {case.clock_rise * 1e9:>7.0f} "
                     f"{ns(found[1].width):>9} {ns(found[0].width):>9} {ns(longest.width):>8} "
                     f"{found[1].runs + found[0].runs:>5} {seconds:>5.0f}")
    lines.append(f"resolution {resolution * 1e12:.1f} ps; widths between the 50 percent points of we")

    lines.append("")
    lines.append(f"{'case':<24} {'value':>5} " + " ".join(f"{name:>9}" for name in EVENTS))
    for case, (found, _) in results:
        if isinstance(found, Exception):
            continue
        longest = worst_value(found)
        lines.append(f"{case.name:<24} {longest.value:>5} " +
                     " ".join(f"{ns(longest.events[name]):>9}" for name in EVENTS))
    lines.append("edges of the shortest write of the worse value, ns from the 50 percent point of we rising")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="write_pulse.py", description="Shortest we pulse that writes the sign "
                                     "cell of the weight store through the loader")
    parser.add_argument("--cases", nargs="+", default=[case.name for case in CASES])
    parser.add_argument("--folder", default="build/write_pulse")
    parser.add_argument("-j", "--workers", type=int, default=WORKERS)
    parser.add_argument("--steps", type=int, default=STEPS, help="halvings of each search")
    parser.add_argument("--step", default=STEP, help="largest time step of the transient")
    parser.add_argument("--options", default="", help="more simulator options, as in reltol=1e-2")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if not 1 <= arguments.workers <= WORKERS:
        print(f"write_pulse: between 1 and {WORKERS} workers", file=sys.stderr)
        return 2
    known = {case.name: case for case in CASES}
    unknown = [name for name in arguments.cases if name not in known]
    if unknown:
        print(f"write_pulse: no case {', '.join(unknown)}; known are {', '.join(known)}", file=sys.stderr)
        return 2

    def one(case):
        try:
            return run_case(case, arguments.folder, arguments.steps, arguments.step, arguments.options)
        except (AnalysisError, TimingError, kit_corners.CornerError, OSError) as error:
            return error, 0.0

    started = time.monotonic()
    chosen = [known[name] for name in arguments.cases]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        results = list(zip(chosen, pool.map(one, chosen)))
    print(report(results, arguments.steps))
    print(f"{time.monotonic() - started:.0f} s on {arguments.workers} workers")
    return 1 if any(isinstance(found, Exception) for _, (found, _) in results) else 0


if __name__ == "__main__":
    sys.exit(main())
