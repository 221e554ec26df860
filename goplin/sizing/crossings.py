# ----------------------------------------------------------------------------
# sizing/crossings.py  Corner crossings of the neuron, outside CI
# ----------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import shlex
import shutil
import sys
import time

from ..kits import KitError
from . import corners, space, trial
from .paths import ROOT, shown

CONFIG    = "signoff/tab_neuron_{kit}.toml"
EXTRACTED = "build/signoff/tab_neuron_{kit}/netlists/tab_neuron.spice"
SCHEMATIC = "schematics/{kit}/tab_neuron.spice"
FOLDER    = "build/crossings/{kit}"
WORKERS   = 3

# The passives of the sign-off corner of the other process, crossed against the transistors:
# (corner, process, supply side, process whose passives it takes)
CROSSED = [("ss_low_passives", "ss", -1, "ff"), ("ff_high_passives", "ff", +1, "ss")]


class CrossingError(RuntimeError):
    pass


@dataclasses.dataclass
class Outcome:
    corner: corners.Corner
    figures: dict = dataclasses.field(default_factory=dict)
    error: str = ""
    seconds: float = math.nan


@dataclasses.dataclass
class Run:
    netlist: pathlib.Path
    outcomes: list
    seconds: float


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def known(kit_name):
    if kit_name not in corners.PASSIVES:
        raise CrossingError(f"no crossings for kit '{kit_name}'; known kits are {', '.join(corners.PASSIVES)}")


def crossing_corners(kit_name, root=ROOT):
    """The study's cold and hot crossings, then ss with the passives of ff and ff with those of ss."""
    known(kit_name)
    signoff = corners.read_corners(pathlib.Path(root) / trial.LIMITS.format(kit=kit_name), kit_name)
    nominal = space.kit(kit_name).vdd
    found = corners.crossings(signoff, nominal)

    first = {}
    for corner in signoff:
        first.setdefault(corner.process, corner)
    for name, process, side, passives in CROSSED:
        if process not in first or passives not in first:
            missing = process if process not in first else passives
            raise corners.CornerError(f"no sign-off corner at process {missing} gives {name}")
        supply = round(nominal * (1 + side * corners.SUPPLY_SPREAD), 6)
        found.append(corners.Corner(name, process, supply, first[process].temp,
                                    first[passives].res, first[passives].cap))
    return found


def extracted(kit_name, root=ROOT):
    return pathlib.Path(root) / EXTRACTED.format(kit=kit_name)


def netlist_file(kit_name, given=None, root=ROOT):
    """The netlist to simulate: the one given, else the extracted netlist of the last sign-off run."""
    path = pathlib.Path(given) if given else extracted(kit_name, root)
    if not path.is_file():
        hint = "" if given else f" (run signoff run {CONFIG.format(kit=kit_name)} --only drc,lvs,pex first)"
        raise CrossingError(f"netlist {path} does not exist{hint}")
    return path


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

def met(row, value):
    """Whether value lies within the row's locked limits, which are inclusive."""
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingError(f"row {row.name}: value {value!r} is not a finite number")
    return row.minimum <= value <= row.maximum


def limit_text(row):
    if math.isfinite(row.minimum) and math.isfinite(row.maximum):
        return f"{row.minimum:g} to {row.maximum:g}"
    return f"max {row.maximum:g}" if math.isfinite(row.maximum) else f"min {row.minimum:g}"


def simulated(table):
    """The rows that a corner's run measures; the area is drawn, the same at every corner."""
    return [row for row in table if row.figure != "area_um2"]


def misses(run, table):
    """(row, corner, value) of every row missed at a crossing that ran."""
    found = []
    for outcome in run.outcomes:
        if outcome.error:
            continue
        for row in simulated(table):
            if row.figure not in outcome.figures:
                raise CrossingError(f"{outcome.corner.name}: no figure {row.figure} for row {row.name}")
            value = outcome.figures[row.figure]
            if not met(row, value):
                found.append((row, outcome.corner, value))
    return found


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(kit_name, netlist, folder, chosen, workers=WORKERS, limit=trial.RUN_LIMIT):
    """Every crossing of chosen on netlist, workers at a time, each in its own run folder.

    A run that fails keeps its reason in its Outcome, so the other crossings still report."""
    folder = pathlib.Path(folder)
    netlist = pathlib.Path(netlist)

    def one(corner):
        place = folder / corner.name
        if place.exists():
            shutil.rmtree(place)
        started = time.monotonic()
        try:
            figures = trial.simulate(kit_name, corner, netlist, place, limit)
            return Outcome(corner, figures, seconds=time.monotonic() - started)
        except (trial.TrialError, corners.CornerError, OSError) as error:
            return Outcome(corner, error=str(error), seconds=time.monotonic() - started)

    started = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(one, chosen))
    return Run(netlist, outcomes, time.monotonic() - started)


def units(kit_name, root=ROOT):
    table = corners.read_limits(pathlib.Path(root) / trial.LIMITS.format(kit=kit_name))
    return {spec.get("name"): spec.get("unit", "") for spec in table.get("spec", [])}


def printed_lines(run, table, unit):
    lines = [f"netlist {shown(run.netlist)}"]
    for outcome in run.outcomes:
        name = outcome.corner.name
        if outcome.error:
            lines.append(f"  {name:<17} failed after {outcome.seconds:.1f} s: {outcome.error}")
            continue
        lines.append(f"  {name:<17} ran in {outcome.seconds:.1f} s")
        for row in simulated(table):
            value = outcome.figures[row.figure]
            verdict = "met" if met(row, value) else "missed"
            lines.append(f"    {row.name:<15} {value:>12.6g} {unit.get(row.name, ''):<3} {verdict:<6} ({limit_text(row)})")
    return lines


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def _condition(corner):
    passives = corner.res if corner.res == corner.cap else f"{corner.res or 'typical'}, {corner.cap or 'typical'}"
    return (f"| {corner.name} | {corner.process} | {corner.temp:g} | {corner.vdd:g} | {passives or 'typical'} |")


def _section(number, kit_name, run, table, unit, root):
    default = run.netlist.resolve() == extracted(kit_name, root).resolve()
    schematic = run.netlist.resolve() == (pathlib.Path(root) / SCHEMATIC.format(kit=kit_name)).resolve()
    where = (f"the extracted netlist of the last sign-off run of `{CONFIG.format(kit=kit_name)}`, "
             f"`{shown(run.netlist)}`" if default else f"`{shown(run.netlist)}`")
    title = "Extracted netlist" if default else "Schematic" if schematic else "Netlist"
    names = [outcome.corner.name for outcome in run.outcomes]
    times = [outcome.seconds for outcome in run.outcomes]
    lines = [f"## {number} {title}", "",
             f"The crossings were run on {where}. The runs took {min(times):.1f} to {max(times):.1f} s each and "
             f"{run.seconds:.1f} s in all, {WORKERS} at a time. The figures are listed below with each row's locked limit.",
             "", "| row | limit | " + " | ".join(names) + " |", "|---" * (len(names) + 2) + "|"]
    for row in simulated(table):
        cells = []
        for outcome in run.outcomes:
            if outcome.error:
                cells.append("failed")
                continue
            value = outcome.figures[row.figure]
            cells.append(f"{value:.5g}" if met(row, value) else f"**{value:.5g} missed**")
        label = f"{row.name} ({unit[row.name]})" if unit.get(row.name) else row.name
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells) + " |")
    lines.append("")

    failed = [outcome for outcome in run.outcomes if outcome.error]
    missed = misses(run, table)
    if failed:
        lines += ["The runs below failed, so their rows are not judged.", ""]
        lines += [f"- {outcome.corner.name}: {outcome.error}" for outcome in failed]
        lines.append("")
    if missed:
        lines += ["The rows below are missed.", ""]
        for row, corner, value in missed:
            side = "above its maximum" if value > row.maximum else "below its minimum"
            bound = row.maximum if value > row.maximum else row.minimum
            reading = " ".join(filter(None, [f"{value:.5g}", unit.get(row.name, "")]))
            lines.append(f"- {row.name} at {corner.name} ({corner.process}, {corner.temp:g} °C, {corner.vdd:g} V) "
                         f"reads {reading}, {side} of {bound:g}.")
        lines.append("")
    elif not failed:
        lines += ["Every row is met at every crossing.", ""]
    return lines


def report(kit_name, runs, command, chosen, root=ROOT):
    table = trial.rows(kit_name, root)
    unit = units(kit_name, root)
    nominal = space.kit(kit_name).vdd
    area = [row for row in table if row.figure == "area_um2"]
    lines = [
        f"# Corner crossings of the TAB hidden neuron, {kit_name}",
        "",
        f"This report is generated by `{command}`. Edits are lost on the next run.",
        "",
        "## 1 Crossings",
        "",
        f"The crossings are derived from the sign-off corners of `{trial.LIMITS.format(kit=kit_name)}` and the "
        f"nominal supply of {nominal:g} V, with the supply {corners.SUPPLY_SPREAD * 100:g} percent below or above it. They are "
        f"listed below, with the passives in the words of the limits file.",
        "",
        "| crossing | process | temperature (°C) | supply (V) | passives |",
        "|---|---|---|---|---|",
        *(_condition(corner) for corner in chosen),
        "",
        "Each crossing runs every figure of the sizing study's bench in one ngspice process, and each binding row is "
        "judged against its locked limit, without the study's margin. A miss is reported and does not fail the run, "
        "because the crossings are not sign-off corners.",
        "",
    ]
    if area:
        lines += [f"The {', '.join(row.name for row in area)} row is not judged here, because the drawn area is the "
                  "same at every corner and the sign-off judges it.", ""]
    for number, entry in enumerate(runs, 2):
        lines += _section(number, kit_name, entry, table, unit, root)
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="goplin.sizing.crossings")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--netlist", action="append", default=[],
                        help="netlist defining tab_neuron, more than once for several "
                             f"(default: {EXTRACTED.format(kit='KIT')})")
    parser.add_argument("--report", default="", help="markdown report to write")
    parser.add_argument("--folder", default="", help=f"run folder (default: {FOLDER.format(kit='KIT')})")
    args = parser.parse_args(argv)

    command = " ".join(["python -m goplin.sizing.crossings", *(shlex.quote(word) for word in argv)])
    try:
        known(args.kit)
        chosen = crossing_corners(args.kit)
        table = trial.rows(args.kit)
        unit = units(args.kit)
        netlists = [netlist_file(args.kit, given) for given in args.netlist] or [netlist_file(args.kit)]
        folder = pathlib.Path(args.folder or FOLDER.format(kit=args.kit))
        runs = []
        for number, netlist in enumerate(netlists, 1):
            runs.append(run(args.kit, netlist, folder / f"netlist_{number}", chosen))
            print("\n".join(printed_lines(runs[-1], table, unit)), flush=True)
        if args.report:
            path = pathlib.Path(args.report)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(report(args.kit, runs, command, chosen))
        missed = sum(len(misses(entry, table)) for entry in runs)
    except (CrossingError, trial.TrialError, corners.CornerError, KitError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    failed = [f"{shown(entry.netlist)} at {outcome.corner.name}" for entry in runs for outcome in entry.outcomes
              if outcome.error]
    if failed:
        print(f"crossings: {len(failed)} runs failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"crossings: {missed} row judgements missed, {len(runs)} netlists at {len(chosen)} crossings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
