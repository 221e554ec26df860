# ----------------------------------------------------------------------------
# sizing/gm_check.py  Weak-inversion g_m and averaging time constant
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import math
import pathlib
import re
import shutil
import subprocess
import sys
import time

from .. import kits
from ..analysis.crosscheck import FAILURE, Comparison, CrosscheckError, _bench, _control, _port_nets
from ..analysis.crosscheck import BRANCH_CAPACITANCES, gate_sweep, intrinsic_capacitances, node_capacitance, probe
from ..analysis.crosscheck import sweep_file, terminals
from ..analysis.neuron import SWEEP_POINTS, slope_factor, thermal_voltage
from ..analysis.post import STEP, step_figures
from ..analysis.waveform import AnalysisError, read_columns
from ..netlist import Capacitor, Mos, SchematicError, read
from .corners import Corner, CornerError, header, spiceinit
from .paths import ROOT, shown

CELL    = "tab_neuron"
DUT     = "xdut"
NODE    = "avg"
CELSIUS = 27

GM_TOLERANCE  = 0.15
TAU_TOLERANCE = 0.30
TIMEOUT       = 120     # s, for each ngspice run

INPUTS = {"m1x": "mtx", "m1y": "mty"}     # input device and the tail that feeds its buffer

OPERATING_POINT = "operating_point"     # names of the two decks
STEP_RESPONSE   = "step"


class GmCheckError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Simulator names of each kit
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Simulator:
    mos: str            # letter of the transistor inside the kit subcircuit
    current: str        # op variable of the drain current
    size_unit: str      # suffix of w and l on an instance line
    signed: bool        # off-diagonal charge derivatives are reported as dQ/dV, not -dQ/dV
    branches: dict      # capacitances outside the intrinsic matrix, to the terminals they join
    capacitor: str      # element inside the kit's capacitor subcircuit


SIMULATORS = {
    "sky130": Simulator("m", "id", "", True, BRANCH_CAPACITANCES, "c1"),
    # PSP103 gives -dQx/dVy off the diagonal, and its overlap and junction capacitances apart.
    "sg13g2": Simulator("n", "ids", "u", False, {"cgsol": "gs", "cgdol": "gd", "cjs": "sb", "cjd": "db"}, "c1"),
}


def simulator(kit_name):
    if kit_name not in SIMULATORS:
        raise GmCheckError(f"no simulator names for kit '{kit_name}'; known kits are {', '.join(SIMULATORS)}")
    return SIMULATORS[kit_name]


def transistor(kit_name, device):
    letter = simulator(kit_name).mos
    return f"@{letter}.{DUT}.x{device.name}.{letter}{device.model}"


def capacitor_element(kit_name, device):
    return f"@c.{DUT}.x{device.name}.{simulator(kit_name).capacitor}"


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------

def worst(comparisons):
    """The comparison furthest from its expected value."""
    if not comparisons:
        raise GmCheckError("no comparison to pick the worst of")
    return max(comparisons, key=lambda comparison: abs(comparison.ratio - 1))


def device_capacitance(kit_name, device, values, node):
    """Capacitance that one transistor adds at node, every other node held still."""
    if kit_name == "sky130":
        return node_capacitance(device, values, node)
    names = simulator(kit_name)
    at = terminals(device, node)
    total = 0.0
    for row in at:
        for column in at:
            entry = values[f"c{row}{column}_{device.name}"]
            total += entry if row == column or names.signed else -entry
    for quantity, (first, second) in names.branches.items():
        if (first in at) != (second in at):
            total += values[f"{quantity}_{device.name}"]
    return total


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _schematic(kit_name, schematic):
    kit = kits.load(kit_name)
    try:
        devices, ports = read(schematic, CELL, kit.models.values(), kit.capacitors.values())
    except SchematicError as error:
        raise GmCheckError(str(error)) from None
    missing = [name for name in (*INPUTS, *INPUTS.values()) if not isinstance(devices.get(name), Mos)]
    if missing:
        raise GmCheckError(f"{schematic}: no transistor {', '.join(missing)} in {CELL}")
    return kit, devices, ports


def _transistors_at_node(devices):
    return [device for device in devices.values() if isinstance(device, Mos) and terminals(device, NODE)]


def _capacitors_at_node(devices):
    return [device for device in devices.values()
            if isinstance(device, Capacitor) and (device.top == NODE) != (device.bottom == NODE)]


def printed(kit_name, devices):
    """Figures of the operating-point run, as {name: expression}."""
    names = simulator(kit_name)
    figures = {}
    for name in (*INPUTS, *INPUTS.values()):
        figures[f"gm_{name}"] = f"{transistor(kit_name, devices[name])}[gm]"
        figures[f"id_{name}"] = f"{transistor(kit_name, devices[name])}[{names.current}]"
    for device in _transistors_at_node(devices):
        for quantity in (*intrinsic_capacitances(), *names.branches):
            figures[f"{quantity}_{device.name}"] = f"{transistor(kit_name, device)}[{quantity}]"
    for device in _capacitors_at_node(devices):
        figures[f"cap_{device.name}"] = f"{capacitor_element(kit_name, device)}[capacitance]"
    return figures


def _title(kit_name, what):
    return f"TAB hidden neuron, {what}, {kit_name}"


def operating_point_deck(kit_name, schematic, devices, ports, model_lines):
    bench = _bench("dc.sp")
    netlist = bench[:_control(bench)]
    nets = _port_nets(netlist, ports)
    unit = simulator(kit_name).size_unit

    def voltage(net):
        return f"v({nets[net]})" if net in nets else f"v({DUT}.{net})"

    # probes, biased by copies of the neuron's node voltages
    lines = [_title(kit_name, "g_m operating point"), *model_lines, f".include {schematic}", *netlist]
    for name in INPUTS:
        lines += probe(name, devices[name], voltage, unit)

    # operating point
    lines += [".control", "set num_threads=1", "op"]
    for key, expression in printed(kit_name, devices).items():
        lines += [f"let {key} = {expression}", f"print {key}"]

    # gate sweeps
    lines += ["set wr_singlescale", "set wr_vecnames"]
    for name in INPUTS:
        lines += gate_sweep(name)
    return lines + [".endc"]


def step_deck(kit_name, schematic, model_lines):
    return [_title(kit_name, "averaging-node step"), *model_lines, f".include {schematic}", *_bench("step.sp")]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _start(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([*lines, ".end", ""]))
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
    return deck, process


def _finish(deck, process, deadline):
    try:
        code = process.wait(timeout=max(0.0, deadline - time.monotonic()))
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise GmCheckError(f"ngspice timed out after {TIMEOUT} s on {deck}") from None
    output = deck.with_suffix(".log").read_text(errors="replace")
    errors = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if code != 0 or errors:
        raise GmCheckError(f"ngspice failed on {deck} (exit {code}): {'; '.join(errors[:3]) or output[-400:]}")


def simulate(kit_name, schematic, folder):
    """Run the operating point with its probes and the step bench side by side, two cores at most."""
    if shutil.which("ngspice") is None:
        raise GmCheckError("ngspice is not on the path")
    schematic = pathlib.Path(schematic).resolve()
    kit, devices, ports = _schematic(kit_name, schematic)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        model_lines = header(kit_name, Corner("tt", "tt", kit.vdd, CELSIUS))
        (folder / ".spiceinit").write_text(spiceinit(kit_name))
    except CornerError as error:
        raise GmCheckError(str(error)) from None

    for stale in [f"{OPERATING_POINT}.log", f"{STEP_RESPONSE}.log", STEP, *map(sweep_file, INPUTS)]:
        (folder / stale).unlink(missing_ok=True)
    runs = [_start(folder, OPERATING_POINT, operating_point_deck(kit_name, schematic, devices, ports, model_lines))]
    try:
        runs.append(_start(folder, STEP_RESPONSE, step_deck(kit_name, schematic, model_lines)))
    finally:
        deadline = time.monotonic() + TIMEOUT
        failures = []
        for deck, process in runs:
            try:
                _finish(deck, process, deadline)
            except GmCheckError as error:
                failures.append(str(error))
        if failures:
            raise GmCheckError("; ".join(failures))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read_figures(path, names):
    """The named 'name = value' lines of an ngspice log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise GmCheckError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise GmCheckError(f"{path}: '{line.strip()}' is not a number") from None
        if not math.isfinite(value):
            raise GmCheckError(f"{path}: '{line.strip()}' is not finite")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise GmCheckError(f"{path}: no figure {', '.join(missing)}")
    return found


@dataclasses.dataclass(frozen=True)
class Result:
    kit: str
    schematic: pathlib.Path
    folder: pathlib.Path
    comparisons: list
    slope: dict             # n of each input device
    tail: dict              # A, I_b of each input device
    transconductance: float # S, g_m1 + g_m2
    device_capacitance: float
    capacitors: dict        # F, each capacitor at avg
    tau: float              # s, from the step bench

    @property
    def capacitance(self):
        return self.device_capacitance + sum(self.capacitors.values())

    @property
    def holds(self):
        return all(comparison.holds for comparison in self.comparisons if comparison.gated)

    @property
    def worst(self):
        return worst([comparison for comparison in self.comparisons if comparison.name.startswith("gm_")])

    def facts(self):
        inputs = " ".join(INPUTS)
        capacitors = ", ".join(f"x{name} {value * 1e15:.4g} fF" for name, value in self.capacitors.items()) or "none"
        return {
            f"n {inputs}":             " ".join(f"{self.slope[name]:.4f}" for name in INPUTS),
            f"I_b {inputs}, nA":       " ".join(f"{self.tail[name] * 1e9:.4g}" for name in INPUTS),
            "g_m1 + g_m2, nS":         f"{self.transconductance * 1e9:.4g}",
            "C_avg, fF":               f"{self.capacitance * 1e15:.4g} (devices {self.device_capacitance * 1e15:.4g})",
            "capacitors at avg":       capacitors + (f", from the operating point of {simulator(self.kit).capacitor} "
                                                     f"inside the kit subcircuit" if self.capacitors else ""),
            "tau, us":                 f"{self.tau * 1e6:.4g}",
            "worst g_m":               f"{self.worst.name.removeprefix('gm_')} at ratio {self.worst.ratio:.3f}",
        }


def _naming(path, error):
    message = str(error)
    return GmCheckError(message if str(path) in message else f"{path}: {message}")


def evaluate(kit_name, schematic, folder):
    """Comparisons from the files of a finished run folder."""
    schematic = pathlib.Path(schematic).resolve()
    folder = pathlib.Path(folder)
    kit, devices, ports = _schematic(kit_name, schematic)
    values = read_figures(folder / f"{OPERATING_POINT}.log", list(printed(kit_name, devices)))
    unit = thermal_voltage(CELSIUS)

    # g_m in weak inversion
    slope, tail, found = {}, {}, []
    for name, source in INPUTS.items():
        path = folder / sweep_file(name)
        try:
            probe = read_columns(path, ["v_gate", "i_drain"], SWEEP_POINTS)
            slope[name] = slope_factor(probe["v_gate"], probe["i_drain"], values[f"id_{name}"], CELSIUS)
        except AnalysisError as error:
            raise _naming(path, error) from None
        tail[name] = values[f"id_{source}"]
        found.append(Comparison(f"gm_{name}", values[f"gm_{name}"], tail[name] / (2 * slope[name] * unit),
                                GM_TOLERANCE, "nS", 1e9))

    # time constant
    transconductance = sum(values[f"gm_{name}"] for name in INPUTS)
    devices_at = sum(device_capacitance(kit_name, device, values, NODE) for device in _transistors_at_node(devices))
    capacitors = {device.name: values[f"cap_{device.name}"] for device in _capacitors_at_node(devices)}
    try:
        tau = step_figures(folder)["avg_tau_us"] * 1e-6
    except AnalysisError as error:
        raise _naming(folder / STEP, error) from None
    capacitance = devices_at + sum(capacitors.values())
    found.append(Comparison("tau_avg", tau, capacitance / transconductance, TAU_TOLERANCE, "us", 1e6,
                            gated=bool(capacitors)))
    return Result(kit_name, schematic, folder, found, slope, tail, transconductance, devices_at, capacitors, tau)


def check(kit_name, schematic, folder):
    simulate(kit_name, schematic, folder)
    return evaluate(kit_name, schematic, folder)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(result):
    kit = kits.load(result.kit)
    if result.capacitors:
        gate = f"and the time constant within {TAU_TOLERANCE * 100:.0f} percent, because a capacitor is placed at avg"
    else:
        gate = "and the time constant is reported only, because no capacitor is placed at avg"
    lines = [
        f"# g_m check of the TAB hidden neuron, {result.kit}",
        "",
        f"This report is generated by `python -m goplin.sizing.gm_check --kit {result.kit} --report PATH`. "
        "Edits are lost on the next run.",
        "",
        "## 1 Comparisons",
        "",
        f"The schematic `{shown(result.schematic)}` was simulated at tt, {CELSIUS} °C and {kit.vdd:g} V in the run "
        f"folder `{shown(result.folder)}`. Each input device's g_m is compared with I_b/(2 n U_T) within "
        f"{GM_TOLERANCE * 100:.0f} percent, {gate}.",
        "",
        "| comparison | measured | expected | unit | ratio | result |",
        "|---|---|---|---|---|---|",
    ]
    for comparison in result.comparisons:
        lines.append(f"| {comparison.name} | {comparison.measured * comparison.scale:.4g} | "
                     f"{comparison.expected * comparison.scale:.4g} | {comparison.unit} | {comparison.ratio:.3f} | "
                     f"{comparison.status} |")
    lines += ["", "## 2 Operating point", "", "The figures behind the comparisons are listed below.", "",
              "| figure | value |", "|---|---|"]
    lines += [f"| {name} | {value} |" for name, value in result.facts().items()]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def _arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m goplin.sizing.gm_check",
                                     description="Weak-inversion g_m and averaging time constant of the neuron at tt")
    parser.add_argument("--kit", required=True, choices=sorted(SIMULATORS))
    parser.add_argument("--schematic", type=pathlib.Path)
    parser.add_argument("--folder", type=pathlib.Path)
    parser.add_argument("--report", type=pathlib.Path)
    return parser.parse_args(argv)


def main(argv=None):
    try:
        arguments = _arguments(sys.argv[1:] if argv is None else argv)
    except SystemExit as stop:
        return stop.code
    schematic = arguments.schematic or ROOT / "schematics" / arguments.kit / f"{CELL}.spice"
    folder = arguments.folder or ROOT / "build" / "gm_check" / arguments.kit

    try:
        result = check(arguments.kit, schematic, folder)
        if arguments.report:
            arguments.report.write_text(report(result))
    except (GmCheckError, CrosscheckError, OSError) as error:
        print(f"gm_check: {error}", file=sys.stderr)
        return 1

    for comparison in result.comparisons:
        print(comparison.line())
    for name, value in result.facts().items():
        print(f"{name:<20} {value}")
    return 0 if result.holds else 1


if __name__ == "__main__":
    sys.exit(main())
