# ----------------------------------------------------------------------------
# sizing/diversity.py  Weight and midpoint spread of one neuron sizing
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import json
import math
import pathlib
import re
import shutil
import sys
import time

import numpy as np

from ..analysis import tab_fit
from ..analysis.post import dc_figures
from ..analysis.waveform import AnalysisError
from ..kits import KitError
from ..netlist import SchematicError, read
from . import corners, space, study, trial
from .gm_check import GmCheckError, simulator, transistor
from .paths import ROOT, shown

DC         = ROOT / "benches" / "tab_neuron" / "dc.sp"
POPULATION = ROOT / "benches" / "tab_neuron" / "population.sp"

SAMPLES = 30        # mismatch seeds 1 to 30, the sign-off's samples
DRAWS   = 3         # population draws, seeds 1 to 3
WORKERS = 3         # ngspice processes at once
TAILS   = ("mtx", "mty")
PAIR    = "m1x"
TAIL    = "mtx"
DUT     = "xdut"

# A sample deck runs in about a second and a SKY130 population in under a minute.
RUN_LIMIT = trial.RUN_LIMIT     # s

SETTING = re.compile(r"^([a-z]+)_([wl])=(.+)$")
METER   = "vmeter_{device}"


class DiversityError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Sample:
    number: int
    tail_x: float       # A, drain current of mtx
    tail_y: float       # A, drain current of mty
    ratio: float        # tail_x / tail_y
    midpoint: float     # mV from the mid-supply point


@dataclasses.dataclass(frozen=True)
class Margin:
    row: str
    figure: str
    value: float
    corner: str
    excess: float       # past the row's bound with the study's margin, in the row's scale


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

def ratio(tail_x, tail_y):
    """Weight ratio of the x tail to the y tail; both must be currents into the drains."""
    for name, value in (("x", tail_x), ("y", tail_y)):
        if not math.isfinite(value) or value <= 0:
            raise DiversityError(f"the {name} tail current is {value!r} A, not a positive drain current")
    return tail_x / tail_y


def spread(values):
    """(mean, sigma) of values, sigma with n - 1 as the sign-off's statistic takes it."""
    values = np.asarray(values, float)
    if values.size < 2:
        raise DiversityError(f"a sigma needs at least 2 samples, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise DiversityError("a sample is not finite")
    return float(values.mean()), float(values.std(ddof=1))


def least_margin(margins):
    """The binding row whose worst value lies furthest towards or past its bound."""
    if not margins:
        raise DiversityError("no binding row to pick the least margin of")
    return max(margins, key=lambda margin: margin.excess)


def corner_margins(table, result):
    """Each binding row's worst value over the simulated corners, with its corner."""
    if result.error:
        raise DiversityError(f"corners: {result.error}")
    if not result.figures:
        raise DiversityError("corners: no corner was simulated")
    found = []
    for row in table:
        if row.figure == "area_um2":
            values = {"layout": result.area}
        else:
            missing = [name for name, figures in result.figures.items() if row.figure not in figures]
            if missing:
                raise DiversityError(f"corners: no {row.figure} at {', '.join(missing)}")
            values = {name: figures[row.figure] for name, figures in result.figures.items()}
        try:
            value, excess = trial.worst(row, list(values.values()))
        except trial.TrialError as error:
            raise DiversityError(f"corners: {error}") from None
        corner = next(name for name, found_value in values.items() if found_value == value)
        found.append(Margin(row.name, row.figure, value, corner, excess))
    return found


def worst_noise(result):
    """(value, corner) of the largest noise at avg over the simulated corners."""
    corner = max(result.figures, key=lambda name: result.figures[name][trial.OBJECTIVE])
    return result.figures[corner][trial.OBJECTIVE], corner


# ----------------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------------

def parse_settings(kit_name, words):
    """{group: {'w': value, 'l': value}} of --set words such as pair_w=0.42."""
    groups = space.groups(kit_name)
    found = {}
    for word in words:
        match = SETTING.fullmatch(word.strip().lower())
        if not match:
            raise DiversityError(f"--set {word}: not of the form GROUP_w=V or GROUP_l=V")
        group, side, text = match.groups()
        if group not in groups:
            raise DiversityError(f"--set {word}: {kit_name} has no group '{group}'; it has {', '.join(groups)}")
        try:
            value = float(text)
        except ValueError:
            raise DiversityError(f"--set {word}: '{text}' is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise DiversityError(f"--set {word}: a size must be a positive number of um")
        found.setdefault(group, {})[side] = value
    return found


def resize(text, kit_name, settings):
    """The schematic text with the set groups' w and l as given and every other line kept.

    space.render is not used, because it rounds the SG13G2 capacitor to the study's 0.1 um step
    and refuses the sizes under the study's ranges that this probe needs."""
    try:
        return space.resize(text, kit_name, settings)
    except space.SpaceError as error:
        raise DiversityError(str(error)) from None


def metered(text, devices=TAILS):
    """The schematic text with a 0 V ammeter in the drain of each named device."""
    lines, seen = [], set()
    for line in text.splitlines():
        match = space.DEVICE.match(line)
        if match and match[2].lower() in devices:
            name = match[2].lower()
            words = line.split()
            drain = words[1]
            words[1] = f"{drain}_{name}"
            line = " ".join(words)
            lines += [line, f"{METER.format(device=name)} {drain} {drain}_{name} 0"]
            seen.add(name)
            continue
        lines.append(line)
    missing = sorted(set(devices) - seen)
    if missing:
        raise DiversityError(f"the schematic has no devices {', '.join(missing)} to meter")
    return "\n".join(lines) + "\n"


def probes(kit_name, schematic, ammeters=False):
    """ngspice expressions of the two tail currents: device probes, or the ammeters of metered()."""
    if ammeters:
        return [f"i(v.{DUT}.{METER.format(device=name)})" for name in TAILS]
    kit = space.kit(kit_name)
    try:
        devices, _ = read(schematic, trial.CELL, kit.models.values(), kit.capacitors.values())
        current = simulator(kit_name).current
    except (SchematicError, GmCheckError) as error:
        raise DiversityError(str(error)) from None
    missing = [name for name in TAILS if name not in devices]
    if missing:
        raise DiversityError(f"{schematic}: no tail device {', '.join(missing)}")
    return [f"{transistor(kit_name, devices[name])}[{current}]" for name in TAILS]


def sizes_of(kit_name, schematic):
    """(pair W, pair L, tail W, tail L) in um, from the devices m1x and mtx."""
    kit = space.kit(kit_name)
    try:
        devices, _ = read(schematic, trial.CELL, kit.models.values(), kit.capacitors.values())
    except SchematicError as error:
        raise DiversityError(str(error)) from None
    missing = [name for name in (PAIR, TAIL) if name not in devices]
    if missing:
        raise DiversityError(f"{schematic}: no device {', '.join(missing)}")
    return devices[PAIR].w, devices[PAIR].l, devices[TAIL].w, devices[TAIL].l


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _bench(path):
    try:
        return trial.bench_lines(path)
    except trial.TrialError as error:
        raise DiversityError(str(error)) from None


def sample_deck(kit_name, corner, schematic, sample, expressions):
    """The dc bench with mismatch drawn as the sign-off's sample, printing both tails after its op."""
    lines = _bench(DC)
    places = [k for k, line in enumerate(lines) if line.strip().lower() == "op"]
    if len(places) != 1:
        raise DiversityError(f"{DC} runs op {len(places)} times, once is needed")
    tails = []
    for name, expression in zip(("tail_x_na", "tail_y_na"), expressions):
        tails += [f"let {name} = {expression} * 1e9", f"print {name}"]
    return trial.bench_deck([*lines[:places[0] + 1], *tails, *lines[places[0] + 1:]], kit_name, corner, schematic,
                            sample)


def population_deck(kit_name, corner, schematic, sample):
    """The whole population bench, both cases, with mismatch drawn as the sign-off's sample."""
    return trial.bench_deck(_bench(POPULATION), kit_name, corner, schematic, sample)


def printed(output, names, where):
    """The named 'name = value' lines of an ngspice output."""
    try:
        return trial.printed(output, names, where)
    except trial.TrialError as error:
        raise DiversityError(str(error)) from None


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _fresh(folder):
    if folder.exists():
        shutil.rmtree(folder)
    return folder


def run_sample(kit_name, corner, schematic, folder, sample, expressions, limit=RUN_LIMIT):
    """Tail currents and sigmoid midpoint of one mismatch sample."""
    folder = _fresh(pathlib.Path(folder))
    text = sample_deck(kit_name, corner, pathlib.Path(schematic).resolve(), sample, expressions)
    try:
        output = trial.run_deck(kit_name, text, folder, limit)
    except trial.TrialError as error:
        raise DiversityError(str(error)) from None
    tails = printed(output, ("tail_x_na", "tail_y_na"), folder / "run.log")
    try:
        midpoint = dc_figures(folder)["sigmoid_midpoint_mv"]
    except AnalysisError as error:
        raise DiversityError(f"{folder / 'run.sp'}: {error}") from None
    tail_x, tail_y = tails["tail_x_na"] * 1e-9, tails["tail_y_na"] * 1e-9
    return Sample(sample, tail_x, tail_y, ratio(tail_x, tail_y), midpoint)


def run_population(kit_name, corner, schematic, folder, sample, limit=RUN_LIMIT):
    """Fit figures of both cases of one population draw."""
    folder = _fresh(pathlib.Path(folder))
    text = population_deck(kit_name, corner, pathlib.Path(schematic).resolve(), sample)
    try:
        trial.run_deck(kit_name, text, folder, limit)
        figures = tab_fit.figures(folder)
    except trial.TrialError as error:
        raise DiversityError(str(error)) from None
    except AnalysisError as error:
        raise DiversityError(f"{folder / 'run.sp'}: {error}") from None
    return figures


def run_corners(kit_name, schematic, folder):
    """trial.evaluate at the sign-off corners, without population draws."""
    names = study.signoff_names(kit_name)
    chosen = [corner for corner in study.study_corners(kit_name) if corner.name in names]
    folder = _fresh(pathlib.Path(folder))
    return trial.evaluate((kit_name, 0, None, str(folder), chosen, 0, str(pathlib.Path(schematic).resolve())))


def check_kit(kit_name):
    try:
        space.groups(kit_name)
        simulator(kit_name)
    except (space.SpaceError, GmCheckError) as error:
        raise DiversityError(str(error)) from None


def measure(kit_name, schematic, folder, samples=SAMPLES, draws=DRAWS, corners_too=True, ammeters=False,
            limit=RUN_LIMIT, workers=WORKERS):
    """Every figure of one schematic; at most workers ngspice processes run at once."""
    check_kit(kit_name)
    if samples < 2:
        raise DiversityError(f"a sigma needs at least 2 samples, not {samples}")
    if not 1 <= workers <= WORKERS:
        raise DiversityError(f"{workers} workers: 1 to {WORKERS} are allowed")
    schematic = pathlib.Path(schematic).resolve()
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    base = trial.typical(kit_name)
    sized = sizes_of(kit_name, schematic)

    deck_schematic = schematic
    if ammeters:
        deck_schematic = folder / "metered.spice"
        deck_schematic.write_text(metered(schematic.read_text()))
    expressions = probes(kit_name, schematic, ammeters)

    started = time.monotonic()
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        if corners_too:
            jobs["corners"] = pool.submit(run_corners, kit_name, schematic, folder / "corners")
        for draw in range(1, draws + 1):
            jobs[f"population {draw}"] = pool.submit(run_population, kit_name, base, schematic,
                                                     folder / f"population_{draw}", draw, limit)
        for number in range(1, samples + 1):
            jobs[f"sample {number}"] = pool.submit(run_sample, kit_name, base, deck_schematic,
                                                   folder / f"sample_{number:02d}", number, expressions, limit)
        failures = []
        for name, job in jobs.items():
            try:
                job.result()
            except (DiversityError, trial.TrialError, corners.CornerError) as error:
                failures.append(f"{name}: {error}")
    if failures:
        raise DiversityError(f"{len(failures)} of {len(jobs)} runs failed; " + "; ".join(failures[:3]))

    found = [jobs[f"sample {number}"].result() for number in range(1, samples + 1)]
    ratio_mean, ratio_sigma = spread([entry.ratio for entry in found])
    midpoint_mean, midpoint_sigma = spread([entry.midpoint for entry in found])
    fits = [jobs[f"population {draw}"].result() for draw in range(1, draws + 1)]
    result = {
        "kit": kit_name,
        "schematic": str(shown(schematic)),
        "corner": base.name,
        "pair_w": sized[0], "pair_l": sized[1], "tail_w": sized[2], "tail_l": sized[3],
        "samples": samples,
        "tail_meter": "ammeter" if ammeters else "device probe",
        "weight_ratio_mean": ratio_mean,
        "weight_ratio_sigma": ratio_sigma,
        "weight_log_ratio_sigma": spread([math.log(entry.ratio) for entry in found])[1],
        "midpoint_mean_mv": midpoint_mean,
        "midpoint_sigma_mv": midpoint_sigma,
        "per_sample": [{"sample": entry.number, "tail_x_na": entry.tail_x * 1e9, "tail_y_na": entry.tail_y * 1e9,
                        "ratio": entry.ratio, "midpoint_mv": entry.midpoint} for entry in found],
        "square_fit_error": [figures["square_fit_error"] for figures in fits],
        "ladder_fit_error": [figures["ladder_fit_error"] for figures in fits],
        "constant_fit_error": fits[0]["constant_fit_error"] if fits else math.nan,
    }
    if corners_too:
        evaluated = jobs["corners"].result()
        margins = corner_margins(trial.rows(kit_name), evaluated)
        noise, noise_corner = worst_noise(evaluated)
        least = least_margin(margins)
        result |= {
            "area_um2": evaluated.area,
            "noise_mv": noise,
            "noise_corner": noise_corner,
            "rows": [dataclasses.asdict(margin) for margin in margins],
            "least_margin": dataclasses.asdict(least),
            "corner_figures": evaluated.figures,
        }
    result["wall_s"] = round(time.monotonic() - started, 1)
    return result


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _list(values, digits=3):
    return ", ".join(f"{value:.{digits}f}" for value in values)


def table_row(label, result):
    least = result["least_margin"]
    return (f"| {label} | {result['pair_w']:g}/{result['pair_l']:g} | {result['tail_w']:g}/{result['tail_l']:g} | "
            f"{result['weight_ratio_sigma']:.3f} | {result['midpoint_sigma_mv']:.1f} | "
            f"{_list(result['square_fit_error'])} | {_list(result['ladder_fit_error'])} | "
            f"{result['noise_mv']:.3f} | {least['row']}, {least['value']:.4g} at {least['corner']} |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="goplin.sizing.diversity",
                                     description="Weight and midpoint spread, fit errors and corner rows of a neuron")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--label", required=True)
    parser.add_argument("--set", action="append", default=[], metavar="GROUP_W=V",
                        help="finger width or length of a device group, in um (repeatable)")
    parser.add_argument("--json", default="", help="write every figure to this file")
    parser.add_argument("--folder", default="", help="run folder (default: build/diversity/KIT/LABEL)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples, seeds 1 to N")
    parser.add_argument("--ammeters", action="store_true",
                        help="read the tails from 0 V ammeters in their drains instead of device probes")
    parser.add_argument("--limit", type=float, default=RUN_LIMIT,
                        help="seconds allowed to each sample and population run; the corner runs keep the study's")
    args = parser.parse_args(argv)

    command = "python -m goplin.sizing.diversity " + " ".join(sys.argv[1:] if argv is None else argv)
    try:
        check_kit(args.kit)
        if not re.fullmatch(r"[\w.-]+", args.label):
            raise DiversityError(f"label '{args.label}' may hold letters, digits, '.', '-' and '_' only")
        folder = pathlib.Path(args.folder or ROOT / "build" / "diversity" / args.kit / args.label)
        source = pathlib.Path(args.schematic)
        text = source.read_text()
        settings = parse_settings(args.kit, args.set)
        folder.mkdir(parents=True, exist_ok=True)
        schematic = folder / "schematic.spice"
        schematic.write_text(resize(text, args.kit, settings) if settings else text)
        trial.area(args.kit, schematic)
        result = measure(args.kit, schematic, folder, samples=args.samples, ammeters=args.ammeters, limit=args.limit)
    except (DiversityError, trial.TrialError, space.SpaceError, corners.CornerError, SchematicError, KitError,
            OSError) as error:
        print(f"diversity: {error}", file=sys.stderr)
        return 1

    result |= {"generated_by": command, "label": args.label, "source": str(shown(source)), "settings": settings}
    if args.json:
        pathlib.Path(args.json).write_text(json.dumps(result, indent=2, sort_keys=True) + "\n")
    print(table_row(args.label, result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
