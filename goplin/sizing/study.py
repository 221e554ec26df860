# ----------------------------------------------------------------------------
# sizing/study.py  Optuna sizing study of the neuron, batch ngspice
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import dataclasses
import itertools
import json
import math
import multiprocessing
import os
import pathlib
import shutil
import sys
import time
import warnings

import optuna

from ..netlist import SchematicError, read
from . import apply, corners, space, trial
from .paths import ROOT, shown

SEED      = 1
BATCH     = 8
STARTUP   = 16      # random trials before TPE models the results
TRIALS    = 160
STUDY     = "tab_neuron_{kit}"


class StudyError(RuntimeError):
    pass


@dataclasses.dataclass
class Record:
    """One trial as the report shows it."""
    number: int
    state: str                  # complete or failed
    sizes: dict
    area: float = math.nan
    objective: float = math.nan
    violations: list = dataclasses.field(default_factory=list)    # each row's excess at its worst corner
    worst: dict = dataclasses.field(default_factory=dict)
    figures: dict = dataclasses.field(default_factory=dict)
    error: str = ""
    signoff: list = None        # each row's excess over the sign-off corners alone
    fits: list = dataclasses.field(default_factory=list)     # square fit error of each draw
    supplies: list = dataclasses.field(default_factory=list) # each draw's supply current of every neuron, nA

    def __post_init__(self):
        if self.signoff is None:
            self.signoff = list(self.violations)

    @property
    def fit(self):
        """Mean square fit error over the draws, the second objective."""
        return float(sum(self.fits) / len(self.fits)) if self.fits else math.nan

    @property
    def supply_mismatch(self):
        """Largest supply current of any neuron in any draw, in nA."""
        values = [value for draw in self.supplies for value in draw]
        return max(values) if values else math.nan

    @property
    def feasible(self):
        """Every row met with margin at the sign-off corners and over the draws."""
        return self.state == "complete" and all(value <= 0 for value in self.signoff)

    @property
    def meets_every_corner(self):
        """Every row met with margin at the crossings as well."""
        return self.feasible and all(value <= 0 for value in self.violations)

    @property
    def violation(self):
        return sum(max(value, 0.0) for value in self.violations)

    @property
    def missed(self):
        return sum(value > 0 for value in self.violations)

    @property
    def signoff_missed(self):
        return sum(value > 0 for value in self.signoff)

    @property
    def signoff_violation(self):
        return sum(max(value, 0.0) for value in self.signoff)


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def study_corners(kit_name, names=None, root=ROOT):
    """The sign-off corners of the kit's limits file and the study's two crossings, or those named."""
    signoff = corners.read_corners(pathlib.Path(root) / trial.LIMITS.format(kit=kit_name), kit_name)
    found = signoff + corners.crossings(signoff, space.kit(kit_name).vdd)
    if names:
        known = {corner.name: corner for corner in found}
        unknown = [name for name in names if name not in known]
        if unknown:
            raise StudyError(f"unknown corners {unknown}; the study knows {', '.join(known)}")
        found = [known[name] for name in names]
    return found


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def _sampler(seed, startup):
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
        return optuna.samplers.TPESampler(seed=seed, n_startup_trials=startup, multivariate=True)


def _log(line):
    print(line, flush=True)


def run(kit_name, trials, folder, batch=BATCH, workers=None, seed=SEED, corner_names=None, storage=None,
        startup=STARTUP, log=_log, start=None, draws=trial.DRAWS):
    """Ask fixed batches from one seeded sampler, simulate each batch in parallel and tell in trial order.

    start, a dict of sizes, is the first trial when the study is new. Returns the records of every
    trial and the wall time in seconds."""
    if trials < 1 or batch < 1 or draws < 1:
        raise StudyError(f"{trials} trials in batches of {batch} with {draws} draws: each must be at least 1")
    workers = workers or os.cpu_count() or 1
    chosen = study_corners(kit_name, corner_names)
    names = signoff_names(kit_name)
    if not any(corner.name in names for corner in chosen):
        raise StudyError(f"the corners {', '.join(corner.name for corner in chosen)} hold no sign-off corner "
                         f"({', '.join(names)}), so no trial could be judged feasible")
    table = trial.study_rows(kit_name)
    folder = pathlib.Path(folder)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(study_name=STUDY.format(kit=kit_name), storage=storage, sampler=_sampler(seed, startup),
                                directions=["minimize", "minimize"], load_if_exists=storage is not None)
    if start is not None and not study.trials:
        study.enqueue_trial(space.normalise(kit_name, start))

    started = time.monotonic()
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        while _finished(study) < trials:
            asked = [study.ask() for _ in range(min(batch, trials - _finished(study)))]
            jobs = [(kit_name, t.number, space.suggest(t, kit_name), str(folder / f"trial_{t.number:04d}"), chosen, draws)
                    for t in asked]
            for t, result in zip(asked, pool.map(trial.evaluate, jobs)):
                _tell(study, t, result, table, names)
            done = [t for t in study.trials if t.state == optuna.trial.TrialState.COMPLETE]
            log(f"{kit_name}: {_finished(study)} of {trials} trials, {_finished(study) - len(done)} failed, "
                f"{time.monotonic() - started:.0f} s")
    wall = time.monotonic() - started
    study.set_user_attr("wall_s", wall)
    study.set_user_attr("workers", workers)
    return records(study, kit_name), wall


def records(study, kit_name):
    """Records of every trial of a study, judged again from the figures that it stored."""
    table = trial.study_rows(kit_name)
    names = signoff_names(kit_name)
    return [record(frozen, kit_name, table, names) for frozen in study.trials]


def signoff_names(kit_name):
    return [corner.name for corner in corners.read_corners(ROOT / trial.LIMITS.format(kit=kit_name), kit_name)]


def _finished(study):
    """Trials told so far; a trial enqueued and not yet asked does not count."""
    return sum(frozen.state.is_finished() for frozen in study.trials)


def _tell(study, asked, result, table, signoff_names):
    """Tell a trial's noise and fit error, with the violations at the sign-off corners as its constraints."""
    asked.set_user_attr("area", result.area)
    asked.set_user_attr("figures", result.figures)
    asked.set_user_attr("fits", result.fits)
    asked.set_user_attr("supplies", result.supplies)
    if result.error:
        asked.set_user_attr("error", result.error)
        study.tell(asked, state=optuna.trial.TrialState.FAIL)
        return
    try:
        entry = judged(result, table, signoff_names)
    except trial.TrialError as error:
        asked.set_user_attr("error", str(error))
        study.tell(asked, state=optuna.trial.TrialState.FAIL)
        return
    for row, violation in zip(table, entry.signoff):
        asked.set_constraint(row.name, violation)
    asked.set_user_attr("worst", entry.worst)
    if not entry.fits:
        asked.set_user_attr("error", "no draw of the population was simulated")
        study.tell(asked, state=optuna.trial.TrialState.FAIL)
        return
    study.tell(asked, [entry.objective, entry.fit])


def record(frozen, kit_name, table, signoff_names):
    """A Record of a stored trial, its violations in the order of table."""
    sizes = space.normalise(kit_name, frozen.params)
    attrs = frozen.user_attrs
    if frozen.state != optuna.trial.TrialState.COMPLETE:
        return Record(frozen.number, "failed", sizes, attrs.get("area", math.nan),
                      error=attrs.get("error", frozen.state.name))
    result = trial.Result(frozen.number, sizes, attrs.get("area", math.nan), attrs.get("figures", {}),
                          fits=attrs.get("fits", []), supplies=attrs.get("supplies", []))
    try:
        return judged(result, table, signoff_names)
    except trial.TrialError as error:
        return Record(frozen.number, "failed", sizes, result.area, error=str(error))


def judged(result, table, signoff_names):
    """A Record of a finished Result, judged over every corner and over the sign-off corners alone."""
    objective, violations, worst = trial.judge(result, table)
    signoff = {name: figures for name, figures in result.figures.items() if name in signoff_names}
    if not signoff:
        raise trial.TrialError(f"trial {result.number} has figures at {', '.join(result.figures) or 'no corner'}, "
                               f"none of them a sign-off corner")
    _, at_signoff, _ = trial.judge(dataclasses.replace(result, figures=signoff), table)
    return Record(result.number, "complete", result.sizes or {}, result.area, objective, violations, worst,
                  result.figures, signoff=at_signoff, fits=list(result.fits),
                  supplies=[list(draw) for draw in result.supplies])


def ranking(records):
    """Trials best first: feasible, then the rest by what they miss, failed last.

    Feasible trials that also meet every row at the crossings rank ahead of the others, so a
    crossing breaks ties among points that CI would sign off but never makes one of them
    infeasible. The front of noise and fit error is taken over the first of those two sets that
    is not empty, and its trials rank first. The fit error, then the noise, orders the rest, so
    the first trial is that front's point of least fit error, as the neuron is sized for learning
    once its noise row is met with margin. A trial that misses a row at the sign-off corners is
    ranked by the rows it misses there, then by the rows it misses at any corner, then by the
    summed violation at the sign-off corners and at every corner. Counting rows first keeps a
    point that misses only a row out of reach ahead of one that trades that row against the area
    or another row."""
    edge = {entry.number for entry in chosen_front(records)}

    def key(entry):
        if entry.state != "complete":
            return (2, 0, 0, 0.0, 0.0, 0.0, entry.number)
        if entry.feasible:
            fit = entry.fit if math.isfinite(entry.fit) else math.inf
            return (0, int(not entry.meets_every_corner), int(entry.number not in edge), fit, entry.objective, 0.0,
                    entry.number)
        return (1, entry.signoff_missed, entry.missed, entry.signoff_violation, entry.violation, 0.0, entry.number)
    return sorted(records, key=key)


def front(records, everywhere=False):
    """Feasible trials that no other feasible trial beats in both noise and fit error, by noise.

    With everywhere, only trials that also meet every row at the crossings take part."""
    scored = [entry for entry in records if entry.feasible and math.isfinite(entry.fit)
              and (entry.meets_every_corner or not everywhere)]

    def beaten(entry):
        return any(other.objective <= entry.objective and other.fit <= entry.fit
                   and (other.objective < entry.objective or other.fit < entry.fit) for other in scored)
    return sorted((entry for entry in scored if not beaten(entry)), key=lambda entry: (entry.objective, entry.number))


def chosen_front(records):
    """The front that the point is chosen from: over the trials that meet every corner, where any does."""
    return front(records, everywhere=True) or front(records)


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def trial_table(records, path, command=""):
    """A CSV of every trial: number, rank, state, sizes, area, objectives, largest supply and summed violation."""
    ranks = {entry.number: k for k, entry in enumerate(ranking(records), 1)}
    names = sorted({name for entry in records for name in entry.sizes})
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        if command:
            handle.write(f"# generated by {command}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["number", "rank", "state", *names, "area_um2", "noise_mv", "fit_error", trial.DRAWN,
                         "violation"])
        for entry in sorted(records, key=lambda entry: entry.number):
            writer.writerow([entry.number, ranks[entry.number], entry.state, *(entry.sizes.get(name, "") for name in names),
                             f"{entry.area:.2f}", f"{entry.objective:.6g}", f"{entry.fit:.6g}",
                             f"{entry.supply_mismatch:.6g}", f"{entry.violation:.6g}"])


def read_table(path):
    try:
        with pathlib.Path(path).open(newline="") as handle:
            rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    except OSError as error:
        raise StudyError(f"{path}: cannot be read ({error.strerror})") from None
    if not rows or "rank" not in rows[0]:
        raise StudyError(f"{path} holds no trial table")
    return rows


CLASSES = (
    ("x", "misses a row at a sign-off corner", lambda entry: not entry.feasible),
    ("^", "feasible, open at a crossing",      lambda entry: entry.feasible and not entry.meets_every_corner),
    ("o", "meets every row at every corner",   lambda entry: entry.meets_every_corner),
)


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def _scatter(axes, records, best, reference, x, y):
    """Every completed trial by class, the chosen point and the hand-sized one, at (x(entry), y(entry))."""
    done = [entry for entry in records if entry.state == "complete" and math.isfinite(y(entry))]
    for style, name, member in CLASSES:
        chosen = [entry for entry in done if member(entry)]
        axes.scatter([x(entry) for entry in chosen], [y(entry) for entry in chosen], marker=style, s=18,
                     label=f"{name} ({len(chosen)})")
    if best is not None:
        axes.scatter([x(best)], [y(best)], marker="*", s=160, color="black", label=f"chosen, trial {best.number}")
    if reference is not None and reference.state == "complete":
        axes.scatter([x(reference)], [y(reference)], marker="s", s=50, color="red", label="hand-sized")


def _plot(records, best, reference, limit, path):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    _scatter(axes, records, best, reference, lambda entry: entry.area, lambda entry: entry.objective)
    axes.axvline(limit, color="grey", linestyle="--", linewidth=1)
    axes.set_xlabel("cell area (um2)")
    axes.set_ylabel("worst-corner noise at avg (mV rms)")
    axes.set_yscale("log")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def _front_plot(records, edge, everywhere, best, reference, path):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    _scatter(axes, records, best, reference, lambda entry: entry.objective, lambda entry: entry.fit)
    for line, style, name in ((edge, "-", "front of the feasible trials"),
                              (everywhere, "--", "front of the trials that meet every corner")):
        if line:
            axes.plot([entry.objective for entry in line], [entry.fit for entry in line], color="black", linewidth=1,
                      linestyle=style, drawstyle="steps-post", label=f"{name} ({len(line)})")
    axes.set_xlabel("worst-corner noise at avg (mV rms)")
    axes.set_ylabel("square fit error, mean of the draws")
    axes.set_xscale("log")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def _front_table(line, best):
    lines = ["| trial | noise (mV) | fit error | draws | area (um2) | meets every corner |", "|---|---|---|---|---|---|"]
    for entry in line:
        mark = " (chosen)" if best is not None and entry.number == best.number else ""
        draws_text = ", ".join(f"{value:.3f}" for value in entry.fits)
        lines.append(f"| {entry.number}{mark} | {entry.objective:.4g} | {entry.fit:.4f} | {draws_text} | "
                     f"{entry.area:.2f} | {'yes' if entry.meets_every_corner else 'no'} |")
    return lines + [""]


def _front_lines(edge, everywhere, best, reference, draws):
    if not edge:
        return ["No feasible trial has a fit error, so the front is empty.", ""]
    lines = [f"The front of the feasible trials holds {len(edge)} of them. Each fit error is the mean over the "
             f"population's mismatch draws 1 to {draws} at tt on the schematic, with the sign-off's seeds. The front is "
             f"listed below by noise.", "", *_front_table(edge, best)]
    if everywhere:
        lines += [f"The point is chosen from the front of the trials that also meet every row at the crossings, which "
                  f"holds {len(everywhere)} of them, listed below.", "", *_front_table(everywhere, best)]
    else:
        lines += ["No feasible trial meets every row at the crossings, so the point is chosen from the front of the "
                  "feasible trials.", ""]
    if reference is not None and reference.state == "complete":
        lines += [f"The hand-sized schematic gives a noise of {reference.objective:.4g} mV and a fit error of "
                  f"{reference.fit:.4f} ({', '.join(f'{value:.3f}' for value in reference.fits)}).", ""]
    return lines + ["![fit error against noise](front.png)", ""]


def _corner_table(entry, table, names):
    limits = {row.name: row for row in table}
    lines = ["| row | " + " | ".join(names) + " | worst | least margin |", "|---" * (len(names) + 3) + "|"]
    for row in table:
        if row.figure == trial.DRAWN:
            continue
        if row.figure == "area_um2":
            cells = [f"{entry.area:.2f}"] * len(names)
            values = [entry.area]
        else:
            values = [entry.figures[name][row.figure] for name in names]
            cells = [f"{value:.4g}" for value in values]
        picked, _ = trial.worst(row, values)
        margin = _margin(limits[row.name], picked)
        lines.append(f"| {row.name} | " + " | ".join(cells) + f" | {picked:.4g} | {margin} |")
    return lines


def _draw_table(entry, table):
    row = [row for row in table if row.figure == trial.DRAWN][0]
    lines = ["| draw | smallest supply (nA) | largest supply (nA) | least margin |", "|---|---|---|---|"]
    for number, draw in enumerate(entry.supplies, 1):
        lines.append(f"| {number} | {min(draw):.4g} | {max(draw):.4g} | {_margin(row, max(draw))} |")
    return lines


def open_at_crossings(entry, table, signoff_names):
    """(row, crossing, figure) of every row that entry misses with margin at a corner outside signoff_names."""
    found = []
    for name, figures in entry.figures.items():
        if name in signoff_names:
            continue
        for row in table:
            if trial.at_corners(row) and trial.excess(row, figures[row.figure]) > 0:
                found.append((row, name, figures[row.figure]))
    return found


def _bounds(row, value):
    """The bound with margin that value lies past, and the locked limit on that side."""
    if value > row.high:
        return f"max {row.high:.4g}", f"max {row.maximum:g}"
    return f"min {row.low:.4g}", f"min {row.minimum:g}"


def _crossing_lines(entry, table, signoff, crossings):
    if not crossings:
        return ["No crossing was simulated in this run, so only the sign-off corners were judged.", ""]
    missed = open_at_crossings(entry, table, signoff)
    if not missed:
        return [f"The chosen point meets every row with margin at the crossings ({', '.join(crossings)}) as well.", ""]
    lines = ["The chosen point misses the rows below at the crossings. They stay open, because the crossings are "
             "not sign-off corners of the limits file.", "",
             "| row | crossing | figure | bound with margin | locked limit |", "|---|---|---|---|---|"]
    for row, name, value in missed:
        bound, limit = _bounds(row, value)
        lines.append(f"| {row.name} | {name} | {value:.4g} | {bound} | {limit} |")
    return lines + [""]


def _margin(row, value):
    """Distance of value inside the row's locked limit, as a share of the row's scale."""
    inside = min(value - row.minimum, row.maximum - value) / row.scale
    return f"{inside:+.1%}"


def write_report(kit_name, records, reference, wall, workers, settings, out):
    """report.md, trials.csv, chosen.json and noise_area.png under out."""
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    table = trial.study_rows(kit_name)
    names = [corner.name for corner in study_corners(kit_name, settings["corners"])]
    ordered = ranking(records)
    best = ordered[0] if ordered and ordered[0].state == "complete" else None
    failed = sum(entry.state != "complete" for entry in records)
    feasible = sum(entry.feasible for entry in records)
    area_row = [row for row in table if row.figure == "area_um2"][0]
    drawn_row = [row for row in table if row.figure == trial.DRAWN][0]

    command = (f"python -m goplin.sizing.study --kit {kit_name} --trials {settings['trials']} --batch {settings['batch']} "
               f"--seed {settings['seed']}")
    trial_table(records, out / "trials.csv", command)
    _plot(records, best, reference, area_row.high, out / "noise_area.png")
    edge = front(records)
    edge_everywhere = front(records, everywhere=True)
    _front_plot(records, edge, edge_everywhere, best, reference, out / "front.png")
    if best is not None:
        (out / "chosen.json").write_text(json.dumps({"generated_by": command, "kit": kit_name, "trial": best.number, "sizes": best.sizes},
                                                    indent=2, sort_keys=True) + "\n")

    signoff = [name for name in names if name in signoff_names(kit_name)]
    crossings = [name for name in names if name not in signoff]
    everywhere = sum(entry.meets_every_corner for entry in records)
    section = itertools.count(1)
    lines = [
        f"# Sizing study of the TAB hidden neuron, {kit_name}",
        "",
        f"This report is generated by `{command}` with {workers} workers. Edits are lost on the next run.",
        "",
        f"## {next(section)} Study",
        "",
        f"Each trial drew the neuron with its sizes and simulated its schematic netlist at {len(names)} corners "
        f"({', '.join(names)}), one ngspice process per corner. The first objective is the worst-corner integrated noise "
        f"at `avg`, 10 Hz to 1 MHz, over every simulated corner. The second is the fit error of x^2 + y^2 from a "
        f"population of 16 neurons with every sigmoid offset at the mid-supply point, the mean over "
        f"{settings['draws']} mismatch draws at tt.",
        "",
        f"Every binding row is a constraint, held with the study's margin at the sign-off corners of the limits file "
        f"({', '.join(signoff)}). The corners carry no mismatch, so the {drawn_row.name} row is a constraint too, held "
        f"on the largest supply current of the 16 neurons over every draw at tt, at most {drawn_row.high:g} nA against "
        f"its locked {drawn_row.maximum:g} nA. A trial that meets them all is feasible. "
        + (f"The crossings ({', '.join(crossings)}) are judged by the same rows and margins but do not bind. "
           f"A feasible trial that also meets every row at the crossings ranks ahead of one that does not. The front "
           f"of noise and fit error is taken over the first of those two sets that is not empty, and its trials rank "
           f"first. The fit error, then the noise, orders the rest." if crossings else
           "No crossing was simulated in this run, so the front is taken over the feasible trials, and its trials "
           "rank first, each set ordered by the fit error, then the noise."),
        "",
        "The chosen point is therefore the point of least fit error on the front of the trials that meet every row "
        "at every corner, where any does. Its noise is already held by its row with margin, and the neuron is sized "
        "to learn.",
        "",
        "The run is summarised in the following table.",
        "",
        "| item | value |",
        "|---|---|",
        f"| trials | {len(records)} |",
        f"| failed trials | {failed} |",
        f"| feasible trials, every row met with margin at the sign-off corners and over the draws | {feasible} |",
        f"| feasible trials that also meet every row at the crossings | {everywhere} |",
        f"| trials on the front of noise and fit error | {len(edge)} |",
        f"| trials on that front among those that meet every corner | {len(edge_everywhere)} |",
        f"| workers | {workers} |",
        f"| batch | {settings['batch']} trials |",
        f"| seed | {settings['seed']} |",
        f"| wall time | {wall / 60:.1f} min |",
        f"| trials per minute | {len(records) / (wall / 60):.1f} |",
        "",
    ]
    if best is None:
        lines += ["No trial completed, so no point is chosen.", ""]
    else:
        at_signoff = [row.name for row, value in zip(table, best.signoff) if value > 0]
        if best.meets_every_corner:
            state = "meets every row with margin at every corner"
        elif best.feasible:
            state = ("meets every row with margin at the sign-off corners and misses a row at a crossing, because no "
                     "feasible trial meets the crossings too")
        else:
            state = (f"misses {', '.join(at_signoff)} with margin at the sign-off corners, because no trial is "
                     f"feasible. No trial misses fewer rows, first at the sign-off corners and then at any, with a "
                     f"smaller summed violation ({best.signoff_violation:.4g} at the sign-off corners, "
                     f"{best.violation:.4g} in all, in units of each row's limit)")
        lines += [
            f"## {next(section)} Chosen point",
            "",
            f"Trial {best.number} is chosen. It {state}. Its sizes are given below, in um, with those of the "
            f"hand-sized schematic (`{shown(settings['hand'])}`) for comparison.",
            "",
            "| parameter | chosen | hand-sized |",
            "|---|---|---|",
        ]
        hand = settings.get("hand_sizes", {})
        lines += [f"| {name} | {value:g} | {hand.get(name, '')} |" for name, value in best.sizes.items()]
        lines += ["", "The figures of the chosen point at every corner are listed below, with the least margin inside "
                      "the locked limit.", "", *_corner_table(best, table, names), "",
                  f"The supply currents of its 16 neurons in each draw at tt are listed below, with the least margin "
                  f"inside the locked limit of the {drawn_row.name} row.", "", *_draw_table(best, table), ""]
        if reference is not None and reference.state == "complete":
            lines += ["The hand-sized schematic, simulated the same way, gives the following.", "",
                      *_corner_table(reference, table, names), "",
                      "Its supply currents over the draws are listed below.", "", *_draw_table(reference, table), ""]
        elif reference is not None:
            lines += [f"The hand-sized schematic failed to simulate: {reference.error}", ""]
        lines += [f"## {next(section)} Crossings", "", *_crossing_lines(best, table, signoff, crossings)]
    lines += [f"## {next(section)} Fit error against noise", "", *_front_lines(edge, edge_everywhere, best, reference, settings["draws"])]
    lines += [f"## {next(section)} Noise against area", "", "The plot shows every completed trial.", "",
              "![noise against area](noise_area.png)", ""]
    if failed:
        lines += [f"## {next(section)} Failed trials", "", "The trials below failed and were not scored.", "",
                  "| trial | reason |", "|---|---|"]
        lines += [f"| {entry.number} | {entry.error[:200]} |" for entry in records if entry.state != "complete"]
        lines += [""]
    (out / "report.md").write_text("\n".join(lines))
    return best


def hand_sizes(kit_name, schematic):
    """The study's parameters as a schematic holds them, where it does."""
    kit = space.kit(kit_name)
    devices, _ = read(schematic, trial.CELL, kit.models.values(), kit.capacitors.values())
    found = {}
    for group in space.groups(kit_name):
        names = space.members(kit_name, group, devices)
        if names[0] not in devices:
            raise space.SpaceError(f"{schematic}: no device {names[0]} of the {group} group")
        device = devices[names[0]]
        found |= {f"{group}_w": device.w, f"{group}_l": device.l, f"{group}_fingers": device.m}
    if space.CAPACITOR in devices:
        found |= {"cap_w": devices[space.CAPACITOR].w, "cap_l": devices[space.CAPACITOR].l}
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="goplin.sizing.study")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--trials", type=int, default=TRIALS)
    parser.add_argument("--batch", type=int, default=BATCH)
    parser.add_argument("--workers", type=int, default=None, help="default: one for each core")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--draws", type=int, default=trial.DRAWS, help="mismatch draws of the population a trial")
    parser.add_argument("--corners", default="", help="comma-separated corner names (default: all of the study's)")
    parser.add_argument("--storage", default="", help="Optuna storage URL (default: SQLite under the run folder)")
    parser.add_argument("--folder", default="", help="run folder (default: build/sizing/KIT)")
    parser.add_argument("--report", default="", help="report folder (default: sizing/KIT)")
    parser.add_argument("--hand", default="", help="hand-sized schematic to compare with "
                                                   "(default: sizing/KIT/hand_sized.spice, else the committed one)")
    first = parser.add_mutually_exclusive_group()
    first.add_argument("--start", default="", help="sizes of the first trial, as chosen.json holds them "
                                                   "(default: sizing/KIT/start.json where it exists)")
    first.add_argument("--no-start", action="store_true", help="draw the first trial from the sampler as well")
    parser.add_argument("--table", default="", help="write only the trial table to this file")
    parser.add_argument("--report-only", action="store_true", help="report on the stored study without running it")
    args = parser.parse_args(argv)

    kit_name = args.kit
    folder = pathlib.Path(args.folder or f"build/sizing/{kit_name}")
    out = pathlib.Path(args.report or f"sizing/{kit_name}")
    names = [name for name in args.corners.split(",") if name] or None
    try:
        space.parameters(kit_name)
        storage = args.storage or f"sqlite:///{(folder / 'study.db').resolve()}"
        if args.report_only:
            stored = optuna.load_study(study_name=STUDY.format(kit=kit_name), storage=storage)
            found, wall = records(stored, kit_name), stored.user_attrs.get("wall_s", math.nan)
            workers = stored.user_attrs.get("workers", 0)
        else:
            if not args.storage:
                if folder.exists():
                    shutil.rmtree(folder)
                folder.mkdir(parents=True)
            start = pathlib.Path(args.start) if args.start else out / "start.json"
            sizes = None
            if not args.no_start and (args.start or start.is_file()):
                sizes = apply.chosen_sizes(start, kit_name)
            found, wall = run(kit_name, args.trials, folder, args.batch, args.workers, args.seed, names, storage,
                              start=sizes, draws=args.draws)
            workers = args.workers or os.cpu_count()
        if args.table:
            words = (f" --corners {args.corners}" if args.corners else "") + (" --no-start" if args.no_start else "")
            trial_table(found, args.table, f"python -m goplin.sizing.study --kit {kit_name} --trials {args.trials} "
                                           f"--batch {args.batch} --seed {args.seed}{words} --table {args.table}")
            return 0

        hand = pathlib.Path(args.hand) if args.hand else out / "hand_sized.spice"
        if not hand.is_file():
            hand = ROOT / "schematics" / kit_name / f"{trial.CELL}.spice"
        reference = record_of(trial.evaluate((kit_name, -1, None, str(folder / "hand_sized"),
                                              study_corners(kit_name, names), args.draws, str(hand))), kit_name)
        settings = {"trials": args.trials, "batch": args.batch, "seed": args.seed, "corners": names, "draws": args.draws,
                    "hand_sizes": hand_sizes(kit_name, hand), "hand": hand}
        best = write_report(kit_name, found, reference, wall, workers, settings, out)
    except (StudyError, trial.TrialError, space.SpaceError, corners.CornerError, SchematicError, OSError,
            KeyError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    if best is None:
        print("study: no trial completed", file=sys.stderr)
        return 1
    judgement = ("feasible at every corner" if best.meets_every_corner else
                 "feasible, open at a crossing" if best.feasible else "infeasible")
    print(f"study: trial {best.number} chosen, {judgement}, "
          f"noise {best.objective:.4g} mV, fit error {best.fit:.4f}, area {best.area:.2f} um2")
    return 0


def record_of(result, kit_name):
    """A Record of a Result simulated outside the study."""
    if result.error:
        return Record(result.number, "failed", result.sizes or {}, result.area, error=result.error)
    return judged(result, trial.study_rows(kit_name), signoff_names(kit_name))


if __name__ == "__main__":
    sys.exit(main())
