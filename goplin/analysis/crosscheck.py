# ----------------------------------------------------------------------------
# crosscheck.py  Neuron bench figures against hand calculations at tt
# ----------------------------------------------------------------------------

import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np

from .. import kits
from ..netlist import Capacitor, Mos, read
from .neuron import SWEEP_POINTS, settling, slope_factor, thermal_voltage
from .post import dc_figures, step_figures
from .waveform import AnalysisError, read_columns

ROOT      = pathlib.Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "schematics" / "sky130" / "tab_neuron.spice"
BENCHES   = ROOT / "benches" / "tab_neuron"
CELL      = "tab_neuron"
DUT       = "xdut"

VDD        = 1.8
CELSIUS    = 27
REFERENCE  = 5e-9       # A
BRANCHES   = 4          # the reference and three tails
EXTRA      = 1e-12      # F, added at avg
GATE_RANGE = 0.15       # V, each side of the operating point
GATE_STEP  = 1e-3
MODEL_TIME = 50         # model step response, in first-moment times
MODEL_STEP = 1e-3
RUN_LIMIT  = 120        # s; each run takes a few seconds, so one still going has hung

INPUTS  = ("m1x", "m1y")
SIGMOID = "m3a"
LOAD    = "mp1"
NODES   = ("avg", "n1")
PROBED  = (*INPUTS, SIGMOID)

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
FAILURE   = re.compile(r"^\s*(error|fatal)\b|timestep too small|no such (command|vector)|undefined parameter|"
                       r"unable to open|is not a valid|could not find a valid|aborted", re.I)
VALUE     = re.compile(r"\s*(\w+) = (\S+)\s*")

TERMINALS = {"d": "drain", "g": "gate", "s": "source", "b": "bulk"}
# BSIM4 reports its intrinsic matrix without the overlap and junction capacitances.
BRANCH_CAPACITANCES = {"cgso": "gs", "cgdo": "gd", "cgbo": "gb", "capbd": "db", "capbs": "sb"}


class CrosscheckError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Comparison:
    name: str
    measured: float
    expected: float
    tolerance: float    # largest accepted |measured / expected - 1|
    unit: str
    scale: float        # printed unit per SI unit
    gated: bool = True  # a comparison that is only reported never fails

    @property
    def ratio(self):
        return self.measured / self.expected if self.expected else math.inf

    @property
    def holds(self):
        return math.isfinite(self.ratio) and abs(self.ratio - 1) <= self.tolerance

    @property
    def status(self):
        if not self.gated:
            return "ungated"
        return "ok" if self.holds else "MISS"

    def line(self):
        return (f"{self.name:<36} {self.measured * self.scale:>9.4g} {self.expected * self.scale:>9.4g} {self.unit:<3}"
                f"  ratio {self.ratio:.3f}  within {self.tolerance:.0%}  {self.status}")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _header(title):
    root = os.environ.get("PDK_ROOT", "")
    library = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not root or not library.is_file():
        raise CrosscheckError(f"no SKY130 model library at {library} (PDK_ROOT is '{root}')")
    return [title, f".lib {library} tt", f".temp {CELSIUS}", ".option seed=1", f".param vdd={VDD}", f".include {SCHEMATIC}"]


def _bench(name):
    """A bench deck less its title line and .end."""
    path = BENCHES / name
    if not path.is_file():
        raise CrosscheckError(f"no bench deck {path}")
    return [line for line in path.read_text().splitlines()[1:] if line.strip().lower() != ".end"]


def _control(lines):
    for index, line in enumerate(lines):
        if line.strip().lower() == ".control":
            return index
    raise CrosscheckError("the bench deck has no .control block")


def _port_nets(lines, ports):
    for line in lines:
        words = line.split()
        if words and words[0].lower() == DUT:
            if len(words) != len(ports) + 2 or words[-1].lower() != CELL:
                raise CrosscheckError(f"the instance does not match the {len(ports)} ports of {CELL}: {line}")
            return dict(zip(ports, (word.lower() for word in words[1:-1])))
    raise CrosscheckError(f"the bench deck has no instance {DUT} of {CELL}")


def _instance(device):
    return f"@m.{DUT}.x{device.name}.m{device.model}"


def terminals(device, node):
    """Letters of the terminals of device on node."""
    return {letter for letter, field in TERMINALS.items() if getattr(device, field) == node}


def intrinsic_capacitances():
    return [f"c{row}{column}" for row in TERMINALS for column in TERMINALS]


def _capacitances():
    return intrinsic_capacitances() + list(BRANCH_CAPACITANCES)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _simulate(folder, name, lines):
    if shutil.which("ngspice") is None:
        raise CrosscheckError("ngspice is not on the path")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([*lines, ".end", ""]))

    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise CrosscheckError(f"{deck} ran past its limit of {RUN_LIMIT} s") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or errors:
        raise CrosscheckError(f"ngspice failed on {deck} (exit {done.returncode}): {'; '.join(errors[:3]) or output[-400:]}")

    values = {}
    for line in output.splitlines():
        match = VALUE.fullmatch(line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise CrosscheckError(f"{deck}: '{line.strip()}' is not a number") from None
    return values


def _wanted(values, names, run):
    missing = [name for name in names if name not in values]
    if missing:
        raise CrosscheckError(f"{run} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise CrosscheckError(f"{run} printed {', '.join(bad)} as not finite")
    return {name: values[name] for name in names}


def _operating_point(folder, devices, ports):
    """Operating point of the dc bench, with a copy of each probed device swept about its own bias."""
    bench = _bench("dc.sp")
    netlist = bench[:_control(bench)]
    nets = _port_nets(netlist, ports)

    def voltage(net):
        return f"v({nets[net]})" if net in nets else f"v({DUT}.{net})"

    # probes, biased by copies of the neuron's node voltages
    lines = _header("TAB hidden neuron, operating point and device probes") + netlist
    for name in PROBED:
        lines += probe(name, devices[name], voltage)

    # operating point
    printed = {f"id_{name}": f"{_instance(devices[name])}[id]" for name in ("mtx", "mty", *PROBED)}
    printed |= {f"gm_{name}": f"{_instance(devices[name])}[gm]" for name in (*PROBED, LOAD)}
    printed |= {f"cap_{name}": f"@c.{DUT}.x{name}.c1[capacitance]" for name, device in devices.items()
                if isinstance(device, Capacitor)}
    for name, device in devices.items():
        if isinstance(device, Mos) and any(terminals(device, node) for node in NODES):
            printed |= {f"{quantity}_{name}": f"{_instance(device)}[{quantity}]" for quantity in _capacitances()}
    lines += [".control", "set num_threads=1", "op"]
    for key, expression in printed.items():
        lines += [f"let {key} = {expression}", f"print {key}"]

    # gate sweeps
    lines += ["set wr_singlescale", "set wr_vecnames"]
    for name in PROBED:
        lines += gate_sweep(name)
    lines += [".endc"]
    return _wanted(_simulate(folder, "operating_point", lines), printed, "the operating-point run")


def probe(name, device, voltage, unit=""):
    """A copy of device whose terminals follow the neuron's nodes, its gate swept by v_NAME_g and its
    drain current read in v_NAME_d; voltage(net) names a node's voltage."""
    return [
        f"e_{name}_d p_{name}_e 0 vol='{voltage(device.drain)}'",
        f"v_{name}_d p_{name}_e p_{name}_d 0",
        f"e_{name}_s p_{name}_s 0 vol='{voltage(device.source)}'",
        f"e_{name}_b p_{name}_b 0 vol='{voltage(device.bulk)}'",
        f"e_{name}_r p_{name}_r 0 vol='{voltage(device.gate)}'",
        f"v_{name}_g p_{name}_g p_{name}_r 0",
        f"x_{name} p_{name}_d p_{name}_g p_{name}_s p_{name}_b {device.model} "
        f"w={device.w:g}{unit} l={device.l:g}{unit} m={device.m}",
    ]


def sweep_file(name):
    return f"probe_{name}.dat"


def gate_sweep(name):
    """Control lines that sweep the gate of probe name about its bias and write its drain current."""
    return [f"dc v_{name}_g {-GATE_RANGE} {GATE_RANGE} {GATE_STEP}",
            f"let v_gate = v(p_{name}_g) - v(p_{name}_s)",
            f"let i_drain = i(v_{name}_d)",
            f"wrdata {sweep_file(name)} v_gate i_drain"]


def _tau(folder, extra=None):
    lines = _header("TAB hidden neuron, step") + _bench("step.sp")
    if extra is not None:
        lines.insert(_control(lines), f"c_extra avg 0 {extra:g}")
    _simulate(folder, "step", lines)
    return step_figures(folder)["avg_tau_us"] * 1e-6


# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------

def node_capacitance(device, values, node):
    """Capacitance that one device adds at node, every other node held still."""
    if isinstance(device, Capacitor):
        return values[f"cap_{device.name}"] if (device.top == node) != (device.bottom == node) else 0.0
    at = terminals(device, node)
    total = sum(values[f"c{row}{column}_{device.name}"] for row in at for column in at)
    for quantity, (first, second) in BRANCH_CAPACITANCES.items():
        if (first in at) != (second in at):
            total += values[f"{quantity}_{device.name}"]
    return total


def follower_tau(avg_time, mirror_time):
    """63 percent time of the averaging circuit with the pole of its mirror.

    Half of the pairs' current reaches avg through the mirror, so with Ta = C_avg/(g_m1 + g_m2)
    and Tm = C_n1/g_mp1 the output obeys Ta v' = (vin - v)/2 + m and Tm m' = (vin - v)/2 - m.
    The step response is integrated by the trapezoidal rule and read with the benches' own
    settling extraction.
    """
    if not (avg_time > 0 and mirror_time > 0):
        raise CrosscheckError(f"time constants {avg_time:.4g} s and {mirror_time:.4g} s are not both positive")
    system = np.array([[-0.5 / avg_time, 1 / avg_time], [-0.5 / mirror_time, -1 / mirror_time]])
    drive = np.array([0.5 / avg_time, 0.5 / mirror_time])
    step = MODEL_STEP * (avg_time + mirror_time / 2)
    backward = np.linalg.inv(np.eye(2) - step / 2 * system)
    advance, push = backward @ (np.eye(2) + step / 2 * system), backward @ drive * step

    count = round(MODEL_TIME / MODEL_STEP)
    state, vout = np.zeros(2), np.zeros(count + 2)
    for index in range(2, count + 2):
        state = advance @ state + push
        vout[index] = state[0]
    time = np.concatenate(([-step], step * np.arange(count + 1)))
    vin = np.clip(time / step + 0.5, 0, 1)
    return settling(time, vin, vout).tau


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------

def compare(folder):
    folder = pathlib.Path(folder)
    kit = kits.load("sky130")
    devices, ports = read(SCHEMATIC, CELL, kit.models.values(), kit.capacitors.values())
    unit = thermal_voltage(CELSIUS)
    found = []

    # supply current
    dc = _wanted(_simulate(folder / "dc", "dc", _header("TAB hidden neuron, dc") + _bench("dc.sp")),
                 ["supply_current_na"], "the dc bench")
    found.append(Comparison("supply current, 4 x 5 nA", dc["supply_current_na"] * 1e-9, BRANCHES * REFERENCE, 0.10, "nA", 1e9))

    # g_m in weak inversion
    point = _operating_point(folder / "operating_point", devices, ports)
    slope = {}
    for name in PROBED:
        probe = read_columns(folder / "operating_point" / sweep_file(name), ["v_gate", "i_drain"], SWEEP_POINTS)
        slope[name] = slope_factor(probe["v_gate"], probe["i_drain"], point[f"id_{name}"], CELSIUS)
    for name, tail in zip(INPUTS, ("mtx", "mty")):
        found.append(Comparison(f"g_m {name}, I_b/(2 n U_T)", point[f"gm_{name}"],
                                point[f"id_{tail}"] / (2 * slope[name] * unit), 0.10, "nS", 1e9))

    # time constant
    transconductance = sum(point[f"gm_{name}"] for name in INPUTS)
    capacitance = {node: sum(node_capacitance(device, point, node) for device in devices.values()) for node in NODES}
    avg_time = capacitance["avg"] / transconductance
    mirror_time = capacitance["n1"] / point[f"gm_{LOAD}"]
    tau = _tau(folder / "step")
    found.append(Comparison("tau, C_avg/(g_m1 + g_m2)", tau, avg_time, 0.30, "us", 1e6))
    found.append(Comparison("tau, with the mirror pole C_n1/g_mp1", tau, follower_tau(avg_time, mirror_time), 0.15, "us", 1e6))
    loaded = _tau(folder / "step_loaded", EXTRA)
    found.append(Comparison("tau increase, 1 pF/(g_m1 + g_m2)", loaded - tau, EXTRA / transconductance, 0.15, "us", 1e6))

    # sigmoid width
    width = dc_figures(folder / "dc")["sigmoid_width_mv"] * 1e-3
    found.append(Comparison("sigmoid width, 2 ln 9 n U_T", width, 2 * math.log(9) * slope[SIGMOID] * unit, 0.15, "mV", 1e3))

    facts = {
        "n " + ", ".join(PROBED):  " ".join(f"{slope[name]:.4f}" for name in PROBED),
        "g_m1 + g_m2, nS":         f"{transconductance * 1e9:.4g}",
        "g_mp1, nS":               f"{point[f'gm_{LOAD}'] * 1e9:.4g}",
        "C_avg, C_n1, fF":         f"{capacitance['avg'] * 1e15:.4g} {capacitance['n1'] * 1e15:.4g}",
        "tau with 1 pF, us":       f"{loaded * 1e6:.4g}",
    }
    return found, facts


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python -m goplin.analysis.crosscheck [FOLDER]", file=sys.stderr)
        return 2
    try:
        if argv:
            found, facts = compare(argv[0])
        else:
            with tempfile.TemporaryDirectory(prefix="crosscheck-") as folder:
                found, facts = compare(folder)
    except (CrosscheckError, AnalysisError, OSError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1

    for comparison in found:
        print(comparison.line())
    for name, value in facts.items():
        print(f"{name:<36} {value}")
    return 0 if all(comparison.holds for comparison in found) else 1


if __name__ == "__main__":
    sys.exit(main())
