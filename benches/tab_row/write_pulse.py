# ----------------------------------------------------------------------------
# write_pulse.py  Shortest we pulse that writes the sign cell
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from goplin.analysis.stage_timing import bisect, run_deck, worst, TimingError        # noqa: E402
from goplin.analysis.waveform import AnalysisError, check_increasing, crossings, read_columns  # noqa: E402
from goplin.sizing import corners as kit_corners                                      # noqa: E402

KIT        = "sky130"
SCHEMATICS = ROOT / "schematics" / "sky130"
CELLS      = ("shift_stage", "loader", "sram_bitcell", "sram_array_8x8", "weight_store")
LIMITS     = ROOT / "signoff" / "tab_row_sky130.limits.toml"
WAVEFORM   = "write.dat"

# word 0, shift order a2 a1 a0 d7 ... d0; bit 7 is set to the value written
STAGES    = 11
SIGN      = 3                   # shift position of d7
REST_DATA = (0, 1, 0, 1, 0, 1, 0)

RAIL       = 0.10               # share of the supply within which a node counts as at its rail
WIDTHS     = (0.15e-9, 16.15e-9)  # we pulse, failing end first
STEPS      = 10
CLOCK_RISE = 1e-9
WORKERS    = 3
LEAST_POINTS = 20

# The path bench replaces these instances of the loader by sources: the chain, its clock buffer and dout.
CHAIN_INSTANCES = re.compile(r"x(mx|st)\d+|xck\d|xout|xoutb")

LOADS  = {"unloaded": 0.0, "75fF": 75e-15, "114fF": 114e-15}
EVENTS = ("wl_rise", "line_fall", "cell_flip", "we_fall", "line_rise", "wl_fall")


@dataclasses.dataclass(frozen=True)
class Bench:
    name: str
    deck: pathlib.Path
    we_start: float     # s, start of the we edge
    step: str           # largest time step
    columns: dict       # role: wrdata column
    chain: tuple        # columns of the stage outputs, checked before the write


CYCLE = 20e-9
STORE = Bench("store", ROOT / "benches" / "tab_row" / "write_pulse.sp", 12 * CYCLE, "5n",
              {"time": "time", "we": "v(we)", "word": "v(xdut.wl0)", "line0": "v(xdut.bl7)", "line1": "v(xdut.blb7)",
               "cell": "v(xdut.xarray.xr0.xc7.q)", "cellb": "v(xdut.xarray.xr0.xc7.qb)"},
              tuple(f"v(xdut.xloader.q{k})" for k in range(STAGES)))
PATH = Bench("path", ROOT / "benches" / "tab_row" / "write_path.sp", 2e-9, "10p",
             {"time": "time", "we": "v(we)", "word": "v(wl0)", "line0": "v(bl7)", "line1": "v(blb7)",
              "cell": "v(xarray.xr0.xc7.q)", "cellb": "v(xarray.xr0.xc7.qb)"}, ())
BENCHES = {bench.name: bench for bench in (STORE, PATH)}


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
    split: float        # V, q - qb toward the new value as the word line falls, nan if it does not
    other_low: float    # V, least voltage of the undriven bit line while we is high


@dataclasses.dataclass(frozen=True)
class Shortest:
    value: int          # written
    width: float        # s, shortest pulse that wrote
    failing: float      # s, longest that did not
    write: Write        # of the shortest pulse
    runs: int


# ----------------------------------------------------------------------------
# Word and decks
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


def schematic_files(folder=SCHEMATICS):
    files = [pathlib.Path(folder) / f"{name}.spice" for name in CELLS]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise TimingError(f"schematics missing: {', '.join(missing)}")
    return files


def loader_write(text):
    """The loader subcircuit of the schematic without its chain, clock buffer and dout, the stage
    outputs q0 to q10 and qb0 to qb10 made ports."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "loader"]]
    if len(starts) != 1:
        raise TimingError(f"the loader schematic defines loader {len(starts)} times, once is needed")
    ends = [k for k in range(starts[0], len(lines)) if lines[k].lower().strip() == ".ends"]
    if not ends:
        raise TimingError("the loader subcircuit has no .ends")
    ports = lines[starts[0]].split()[2:]
    if ports[:5] != ["din", "dout", "clk", "we", "re"]:
        raise TimingError(f"the loader's ports begin {' '.join(ports[:5])}, not din dout clk we re")

    body, dropped = [], 0
    for line in lines[starts[0] + 1:ends[0]]:
        words = line.split()
        if words and CHAIN_INSTANCES.fullmatch(words[0].lower()):
            dropped += 1
            continue
        body.append(line)
    if dropped != 2 * STAGES + 4:
        raise TimingError(f"{dropped} chain, clock and dout instances found in the loader, {2 * STAGES + 4} expected")
    stages = [f"q{k}" for k in range(STAGES)] + [f"qb{k}" for k in range(STAGES)]
    header = " ".join([".subckt loader_write", "we", "re", *stages, *ports[5:]])
    return "\n".join([header, *body, ".ends"])


def deck(corner, value, width, load, clock_rise, step=None, options="", bench=STORE, schematics=SCHEMATICS):
    lines = bench.deck.read_text().splitlines()
    if not lines or lines[0].lstrip().startswith(("*", ".")):
        raise TimingError(f"{bench.deck} has no title line")
    files = schematic_files(schematics)
    included = [f".include {path}" for path in files]
    if bench is PATH:
        included.append(loader_write(files[CELLS.index("loader")].read_text()))
    settings = " ".join(f"bit_{k}={bit}" for k, bit in enumerate(word(value)))
    settings += (f" held={1 - value} width={width:.6g} clock_rise={clock_rise:.6g} load={load:.6g} "
                 f"step={step or bench.step}")
    extra = [f".option {options}"] if options else []
    return "\n".join([lines[0], *kit_corners.header(KIT, corner), *included, f".param {settings}", *extra,
                      *lines[1:]]) + "\n"


# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------

def read_write(path, value, vdd, bench=STORE):
    """Whether one run wrote value into the cell, after checking the shifted word and the old value."""
    if value not in (0, 1):
        raise AnalysisError(f"value {value} is neither 0 nor 1")
    names = bench.columns
    columns = read_columns(path, [*names.values(), *bench.chain], LEAST_POINTS)
    time_ = columns[names["time"]]
    check_increasing(time_, f"{path}: time")
    band = RAIL * vdd
    shifted = bench.we_start - 1e-9
    if not time_[0] <= shifted < bench.we_start < time_[-1]:
        raise AnalysisError(f"{path}: the run ends at {time_[-1]:.4g} s, before the write")

    def at(name, place):
        return float(np.interp(place, time_, columns[name]))

    # the word in the chain and the old value in the cell
    if bench.chain:
        for k, bit in enumerate(stage_values(word(value))):
            found = at(bench.chain[k], shifted)
            if abs(found - bit * vdd) > band:
                raise AnalysisError(f"{path}: stage {k} holds {found:.3g} V before the write, the word puts "
                                    f"{bit * vdd:.3g} V there, so the word was not shifted in")
    old = 1 - value
    cell, cellb = names["cell"], names["cellb"]
    if abs(at(cell, bench.we_start) - old * vdd) > band or abs(at(cellb, bench.we_start) - value * vdd) > band:
        raise AnalysisError(f"{path}: the cell does not hold {old} before the write (q "
                            f"{at(cell, bench.we_start):.3g} V, qb {at(cellb, bench.we_start):.3g} V)")

    # the new value at the end of the run
    end = columns[cell][-1], columns[cellb][-1]
    written = bool(abs(end[0] - value * vdd) <= band and abs(end[1] - old * vdd) <= band)
    found = events(columns, names, value, vdd)
    start = first_crossing(time_, columns[names["we"]], vdd / 2, 0, True)
    sign = 1 if value else -1
    split = sign * (at(cell, start + found["wl_fall"]) - at(cellb, start + found["wl_fall"])) \
        if math.isfinite(found["wl_fall"]) else math.nan
    during = (time_ >= start) & (time_ <= start + found["we_fall"])
    other_low = float(np.min(columns[names[f"line{1 - value}"]][during])) if np.any(during) else math.nan
    return Write(written, found, split, other_low)


def first_crossing(time_, values, level, after, rising):
    """The first crossing of level after a time in the given direction, nan if there is none."""
    for place in crossings(time_, values, level):
        slope = np.interp(place + 1e-12, time_, values) - np.interp(place - 1e-12, time_, values)
        if place > after and (slope > 0) == rising:
            return float(place)
    return math.nan


def events(columns, names, value, vdd):
    """Edges of the write, in s from the midpoint of we rising, nan where one does not occur."""
    time_, half = columns[names["time"]], vdd / 2

    def first(role, after, rising):
        return first_crossing(time_, columns[names[role]], half, after, rising)

    start = first("we", 0, True)
    stop = first("we", start, False)
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise AnalysisError("we does not rise and fall in the run")
    line = f"line{value}"
    found = {
        "wl_rise":    first("word", start, True),
        "line_fall":  first(line, start, False),
        "cell_flip":  math.nan,
        "we_fall":    stop,
        "line_rise":  first(line, stop, True),
        "wl_fall":    first("word", stop, False),
    }
    difference = columns[names["cell"]] - columns[names["cellb"]]
    flips = [float(place) for place in crossings(time_, difference, 0.0) if place > start]
    if flips:
        found["cell_flip"] = flips[0]
    return {name: place - start for name, place in found.items()}


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def simulate(corner, folder, value, width, load, clock_rise, step=None, options="", bench=STORE,
             schematics=SCHEMATICS):
    run_deck(deck(corner, value, width, load, clock_rise, step, options, bench, schematics), folder)
    return read_write(pathlib.Path(folder) / WAVEFORM, value, corner.vdd, bench)


def shortest(corner, folder, value, load, clock_rise, steps=STEPS, step=None, options="", bench=STORE,
             schematics=SCHEMATICS):
    count = iter(range(10 ** 6))

    def judge(width):
        write = simulate(corner, pathlib.Path(folder) / f"run{next(count):02d}", value, width, load, clock_rise,
                         step, options, bench, schematics)
        return write.written, write

    width, good, failing, _, runs = bisect(judge, *WIDTHS, steps)
    return Shortest(value, width, failing, good, runs)


def worst_value(found):
    """The value whose shortest pulse is the longer, with that pulse."""
    value, _ = worst({value: result.width for value, result in found.items()})
    return found[value]


def corner_named(name):
    known = {corner.name: corner for corner in kit_corners.read_corners(LIMITS, KIT)}
    if name not in known:
        raise TimingError(f"no corner {name} in {LIMITS.name}; known are {', '.join(known)}")
    return known[name]


def run_width(case, folder, width, step=None, options="", bench=STORE, schematics=SCHEMATICS):
    """Both values written with one pulse, no search."""
    started = time.monotonic()
    corner = corner_named(case.corner)
    found = {value: simulate(corner, pathlib.Path(folder) / case.name / f"width{value}", value, width,
                             LOADS[case.load], case.clock_rise, step, options, bench, schematics)
             for value in (1, 0)}
    return found, time.monotonic() - started


def run_case(case, folder, steps=STEPS, step=None, options="", bench=STORE, schematics=SCHEMATICS):
    started = time.monotonic()
    corner = corner_named(case.corner)
    found = {value: shortest(corner, pathlib.Path(folder) / case.name / f"write{value}", value, LOADS[case.load],
                             case.clock_rise, steps, step, options, bench, schematics)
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
    lines.append(f"{'case':<24} {'value':>5} " + " ".join(f"{name:>9}" for name in EVENTS) +
                 f" {'split_v':>7} {'other_v':>7}")
    for case, (found, _) in results:
        if isinstance(found, Exception):
            continue
        longest = worst_value(found)
        lines.append(f"{case.name:<24} {longest.value:>5} " +
                     " ".join(f"{ns(longest.write.events[name]):>9}" for name in EVENTS) +
                     f" {longest.write.split:>7.3f} {longest.write.other_low:>7.3f}")
    lines.append("edges of the shortest write of the worse value, ns from the 50 percent point of we rising; "
                 "split_v is q - qb toward the new value as the word line falls, other_v the least voltage of "
                 "the undriven bit line while we is high")
    return "\n".join(lines)


def width_report(results, width):
    lines = [f"{'case':<24} {'value':>5} {'written':>7} " + " ".join(f"{name:>9}" for name in EVENTS) +
             f" {'split_v':>7} {'other_v':>7}"]
    for case, (found, _) in results:
        if isinstance(found, Exception):
            lines.append(f"{case.name:<24} ERROR {found}")
            continue
        for value, write in found.items():
            lines.append(f"{case.name:<24} {value:>5} {'yes' if write.written else 'no':>7} " +
                         " ".join(f"{ns(write.events[name]):>9}" for name in EVENTS) +
                         f" {write.split:>7.3f} {write.other_low:>7.3f}")
    lines.append(f"one we pulse of {width * 1e9:.3f} ns; edges in ns from the 50 percent point of we rising")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="write_pulse.py", description="Shortest we pulse that writes the sign "
                                     "cell of the weight store through the loader")
    parser.add_argument("--cases", nargs="+", default=[case.name for case in CASES])
    parser.add_argument("--bench", choices=list(BENCHES), default=STORE.name,
                        help="the whole store with the word shifted in, or its write path with the chain replaced "
                             "by sources")
    parser.add_argument("--folder", default="build/write_pulse")
    parser.add_argument("-j", "--workers", type=int, default=WORKERS)
    parser.add_argument("--steps", type=int, default=STEPS, help="halvings of each search")
    parser.add_argument("--step", help="largest time step of the transient (default 5n for the store, 10p for "
                                       "the path)")
    parser.add_argument("--options", default="", help="more simulator options, as in reltol=1e-2")
    parser.add_argument("--schematics", default=str(SCHEMATICS), help="folder of the five schematics")
    parser.add_argument("--width", type=float, help="one pulse of this width in s for each case, no search")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if not 1 <= arguments.workers <= WORKERS:
        print(f"write_pulse: between 1 and {WORKERS} workers", file=sys.stderr)
        return 2
    known = {case.name: case for case in CASES}
    unknown = [name for name in arguments.cases if name not in known]
    if unknown:
        print(f"write_pulse: no case {', '.join(unknown)}; known are {', '.join(known)}", file=sys.stderr)
        return 2
    bench = BENCHES[arguments.bench]
    chosen = [known[name] for name in arguments.cases]
    if bench is PATH and any(case.clock_rise != CLOCK_RISE for case in chosen):
        print("write_pulse: the path bench has no clock, so its cases take the default clock rise", file=sys.stderr)
        return 2

    if arguments.width is not None and not WIDTHS[0] <= arguments.width <= WIDTHS[1]:
        print(f"write_pulse: a width between {WIDTHS[0]:g} and {WIDTHS[1]:g} s", file=sys.stderr)
        return 2

    def one(case):
        try:
            if arguments.width is not None:
                return run_width(case, arguments.folder, arguments.width, arguments.step, arguments.options, bench,
                                 arguments.schematics)
            return run_case(case, arguments.folder, arguments.steps, arguments.step, arguments.options, bench,
                            arguments.schematics)
        except (AnalysisError, TimingError, kit_corners.CornerError, OSError) as error:
            return error, 0.0

    started = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        results = list(zip(chosen, pool.map(one, chosen)))
    if arguments.width is not None:
        print(width_report(results, arguments.width))
    else:
        print(report(results, arguments.steps))
    print(f"{time.monotonic() - started:.0f} s on {arguments.workers} workers, {bench.name} bench")
    return 1 if any(isinstance(found, Exception) for _, (found, _) in results) else 0


if __name__ == "__main__":
    sys.exit(main())
