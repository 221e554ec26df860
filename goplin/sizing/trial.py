# ----------------------------------------------------------------------------
# sizing/trial.py  One trial: layout area and every corner's figures
# ----------------------------------------------------------------------------

import dataclasses
import math
import pathlib
import shutil
import subprocess

from ..analysis import tab_fit
from ..analysis.crosscheck import FAILURE, VALUE
from ..analysis.post import dc_figures, step_figures
from ..analysis.waveform import AnalysisError
from ..cells import tab_neuron
from ..kits import KitError
from ..netlist import SchematicError
from . import corners, space
from .paths import ROOT

DECK       = ROOT / "benches" / "tab_neuron" / "study.sp"
POPULATION = ROOT / "benches" / "tab_neuron" / "population.sp"
CELL       = "tab_neuron"
LIMITS     = "signoff/tab_neuron_{kit}.limits.toml"

# A corner's run takes 1.5 to 3 s; a run still going after this has hung.
RUN_LIMIT = 300

PRINTED = ("supply_current_na", "tail_current_na", "avg_noise_mv")

# Each binding row's margin inside its limit, as a share of the limit (of the band for a range).
# The area is the drawn bounding box, which extraction leaves as it is, so it takes none.
MARGINS = {
    "supply_current_na": 0.10,
    "tail_current_na":   0.10,
    "avg_noise_mv":      0.10,
    "avg_tau_us":        0.20,
    "ihid_swing_ratio":  0.02,
    "area_um2":          0.0,
}
OBJECTIVE = "avg_noise_mv"

# Mismatch draws of the population at the typical corner, the seeds of the sign-off's samples 1 to 3
DRAWS = 3

# The corners carry no mismatch, so the supply is also held on every neuron of every draw, where a
# mismatch sample can carry it past its limit while every corner meets it.
MISMATCH_ROW = "supply_current_mismatch"
DRAWN        = "supply_mismatch_na"     # largest supply current over the draws


class TrialError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str     # name of the figure in a trial's results
    low: float      # bounds with the margin taken off; -inf or inf where the row has none
    high: float
    scale: float    # a violation is divided by this, so rows are comparable
    minimum: float  # the locked limits
    maximum: float


@dataclasses.dataclass
class Result:
    number: int
    sizes: dict
    area: float = math.nan
    figures: dict = dataclasses.field(default_factory=dict)     # corner: {figure: value}
    error: str = ""
    fits: list = dataclasses.field(default_factory=list)        # square fit error of each draw
    supplies: list = dataclasses.field(default_factory=list)    # each draw's supply current of every neuron, nA


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def rows(kit_name, root=ROOT):
    """The binding rows of the kit's limits file, with the study's margins."""
    path = pathlib.Path(root) / LIMITS.format(kit=kit_name)
    table = corners.read_limits(path)
    found = []
    for spec in table.get("spec", []):
        if spec.get("stretch"):
            continue
        bench, _, figure = spec.get("figure", "").partition(".")
        figure = "area_um2" if bench == CELL else figure
        if figure not in MARGINS:
            raise TrialError(f"{path}: binding row {spec.get('name')} holds figure {spec.get('figure')}, "
                             f"which the study does not measure")
        low, high = spec.get("min", -math.inf), spec.get("max", math.inf)
        if math.isinf(low) and math.isinf(high):
            raise TrialError(f"{path}: binding row {spec['name']} has neither min nor max")
        band = high - low if math.isfinite(low) and math.isfinite(high) else abs(low if math.isfinite(low) else high)
        margin = MARGINS[figure] * band
        found.append(Row(spec["name"], figure, low + margin, high - margin, band, low, high))
    if not found:
        raise TrialError(f"{path} holds no binding row")
    return found


def mismatch_row(kit_name, root=ROOT):
    """The stretch row of the supply in every mismatch sample, held on the draws with the supply row's margin."""
    path = pathlib.Path(root) / LIMITS.format(kit=kit_name)
    found = [spec for spec in corners.read_limits(path).get("spec", []) if spec.get("name") == MISMATCH_ROW]
    if len(found) != 1:
        raise TrialError(f"{path} holds {len(found)} rows named {MISMATCH_ROW}, one is needed")
    spec = found[0]
    if spec.get("figure") != "dc.supply_current_na" or "max" not in spec or "min" in spec:
        raise TrialError(f"{path}: row {MISMATCH_ROW} must bound dc.supply_current_na by a max alone")
    high = float(spec["max"])
    return Row(MISMATCH_ROW, DRAWN, -math.inf, high - MARGINS["supply_current_na"] * high, high, -math.inf, high)


def study_rows(kit_name, root=ROOT):
    """The rows that the study holds: every binding row at the corners and the supply over the draws."""
    return [*rows(kit_name, root), mismatch_row(kit_name, root)]


def at_corners(row):
    """Whether a row is judged on the figures of each corner, rather than on the layout or the draws."""
    return row.figure not in ("area_um2", DRAWN)


def excess(row, value):
    """How far value lies past the row's bound with margin, in units of the row's scale."""
    return max(value - row.high, row.low - value) / row.scale


def worst(row, values):
    """The corner value of row that lies furthest towards or past its bound, and its excess."""
    if not values:
        raise TrialError(f"row {row.name} has no values")
    if not all(math.isfinite(value) for value in values):
        raise TrialError(f"row {row.name} has a value that is not finite")
    picked = max(values, key=lambda value: excess(row, value))
    return picked, excess(row, picked)


def drawn_supplies(result):
    """The supply current of every neuron of every draw of a trial, in nA."""
    if not result.supplies:
        raise TrialError(f"trial {result.number} has no draw of the population with its supply currents")
    if len(result.supplies) != len(result.fits):
        raise TrialError(f"trial {result.number} has {len(result.fits)} draws and supply currents of "
                         f"{len(result.supplies)}")
    short = [k for k, draw in enumerate(result.supplies, 1) if len(draw) != tab_fit.NEURONS]
    if short:
        raise TrialError(f"trial {result.number}: draw {short[0]} holds {len(result.supplies[short[0] - 1])} supply "
                         f"currents, one for each of the {tab_fit.NEURONS} neurons is needed")
    return [float(value) for draw in result.supplies for value in draw]


def judge(result, table):
    """Objective, constraint violations (positive where a row is missed) and worst values of a trial."""
    if result.error:
        raise TrialError(f"trial {result.number} failed: {result.error}")
    values = {}
    for row in table:
        if row.figure == "area_um2":
            values[row.name] = [result.area]
        elif row.figure == DRAWN:
            values[row.name] = drawn_supplies(result)
        else:
            values[row.name] = [figures[row.figure] for figures in result.figures.values()]
    judged = {row.name: worst(row, values[row.name]) for row in table}
    objective = max(figures[OBJECTIVE] for figures in result.figures.values())
    return objective, [judged[row.name][1] for row in table], {name: value for name, (value, _) in judged.items()}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def bench_lines(path):
    """The lines of a bench deck, whose first line must be its title."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0].lstrip().startswith(("*", ".")):
        raise TrialError(f"{path} has no title line")
    return lines


def bench_deck(lines, kit_name, corner, schematic, sample=0):
    """A bench's lines with the model header of corner and sample and the schematic after its title."""
    return "\n".join([lines[0], *corners.header(kit_name, corner, sample), f".include {schematic}", *lines[1:]]) + "\n"


def deck(kit_name, corner, schematic):
    return bench_deck(bench_lines(DECK), kit_name, corner, schematic)


def run_deck(kit_name, text, folder, limit):
    """ngspice's output of a deck run in folder; a failed or hung run raises."""
    if shutil.which("ngspice") is None:
        raise TrialError("ngspice is not on the path")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(corners.spiceinit(kit_name))
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise TrialError(f"{folder / 'run.sp'} ran past its limit of {limit} s") from None
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or errors:
        raise TrialError(f"{folder / 'run.sp'}: ngspice exit {done.returncode}: {'; '.join(errors[:3]) or output[-300:]}")
    return output


def printed(output, names, where):
    """The named 'name = value' lines of an ngspice output; each must be there and be a number."""
    figures = {}
    for line in output.splitlines():
        match = VALUE.fullmatch(line)
        if match and match[1] in names:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise TrialError(f"{where}: '{line.strip()}' is not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise TrialError(f"{where}: no {', '.join(missing)} printed")
    return figures


def simulate(kit_name, corner, schematic, folder, limit=RUN_LIMIT):
    """Figures of one corner, from one ngspice process that runs every analysis."""
    output = run_deck(kit_name, deck(kit_name, corner, schematic.resolve()), folder, limit)
    figures = printed(output, PRINTED, folder / "run.log")
    try:
        figures |= dc_figures(folder) | step_figures(folder)
    except AnalysisError as error:
        raise TrialError(f"{folder}: {error}") from None
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise TrialError(f"{folder}: {', '.join(bad)} not finite")
    return figures


def population_deck(kit_name, corner, schematic, sample):
    """The population bench up to its first case, with mismatch drawn as the sign-off's sample."""
    lines = bench_lines(POPULATION)
    first = [k for k, line in enumerate(lines) if line.split()[:2] == ["wrdata", tab_fit.CASES["square"]]]
    if len(first) != 1:
        raise TrialError(f"{POPULATION} writes {tab_fit.CASES['square']} {len(first)} times, once is needed")
    return bench_deck([*lines[:first[0] + 1], ".endc", "", ".end"], kit_name, corner, schematic, sample)


def simulate_population(kit_name, corner, schematic, folder, sample, limit=RUN_LIMIT):
    """The square fit error of one mismatch draw of the population and each neuron's supply current in nA."""
    run_deck(kit_name, population_deck(kit_name, corner, schematic.resolve(), sample), folder, limit)
    try:
        hidden, x, y, i, j = tab_fit.population(folder / tab_fit.CASES["square"])
        fit_error = tab_fit.fit(hidden, x, y, tab_fit.split(i, j)).error
        supplies = [float(value) for value in tab_fit.supplies(folder / tab_fit.SUPPLY)]
    except AnalysisError as error:
        raise TrialError(f"{folder}: {error}") from None
    return fit_error, supplies


def typical(kit_name, root=ROOT):
    """The sign-off corner of the limits file at process tt, where the mismatch samples are drawn."""
    found = [corner for corner in corners.read_corners(pathlib.Path(root) / LIMITS.format(kit=kit_name), kit_name)
             if corner.process == "tt"]
    if not found:
        raise TrialError(f"{LIMITS.format(kit=kit_name)} has no corner at process tt")
    return found[0]


def area(kit_name, schematic):
    _, cell = tab_neuron.build(space.kit(kit_name), schematic)
    box = cell.dbbox()
    return round(box.width() * box.height(), 4)


def evaluate(job):
    """A worker's part: (kit, number, sizes, folder, corners, draws) to a Result; a failure is kept in it.

    With sizes None the schematic is simulated as it stands: the committed one, or the file named
    as a seventh item of the job."""
    kit_name, number, sizes, folder, chosen, draws, *source = job
    folder = pathlib.Path(folder)
    result = Result(number, sizes)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        schematic = folder / f"{CELL}.spice"
        base = pathlib.Path(source[0] if source else ROOT / "schematics" / kit_name / f"{CELL}.spice").read_text()
        schematic.write_text(base if sizes is None else space.render(base, kit_name, sizes))
        result.area = area(kit_name, schematic)
        for corner in chosen:
            result.figures[corner.name] = simulate(kit_name, corner, schematic, folder / corner.name)
        if draws:
            base_corner = typical(kit_name)
            drawn = [simulate_population(kit_name, base_corner, schematic, folder / f"population_{sample}", sample)
                     for sample in range(1, draws + 1)]
            result.fits = [fit for fit, _ in drawn]
            result.supplies = [supplies for _, supplies in drawn]
    except (TrialError, KitError, SchematicError, space.SpaceError, corners.CornerError, OSError) as error:
        result.error = str(error)
    return result
