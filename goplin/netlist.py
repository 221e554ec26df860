# ----------------------------------------------------------------------------
# netlist.py  Device sizes and nets read from a schematic
# ----------------------------------------------------------------------------

import dataclasses
import pathlib

import klayout.db as db


class SchematicError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Mos:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float    # finger width, um
    l: float    # um
    m: int      # fingers


@dataclasses.dataclass(frozen=True)
class Capacitor:
    name: str
    model: str
    top: str    # first terminal, the top plate of a MIM
    bottom: str
    w: float    # um
    l: float    # um
    m: int


class _Reader(db.NetlistSpiceReaderDelegate):
    """Takes X lines that call a kit transistor as devices, keeping their raw parameters."""

    def __init__(self, models):
        super().__init__()
        self.models = {model.upper() for model in models}
        self.found = []

    def wants_subcircuit(self, name):
        return name.upper() in self.models

    def element(self, circuit, element, name, model, value, nets, params):
        if element != "X" or model.upper() not in self.models:
            return super().element(circuit, element, name, model, value, nets, params)
        self.found.append((circuit.name, name, model, [net.name for net in nets], dict(params)))
        return True


def _microns(value, what):
    if value is None:
        raise SchematicError(f"{what} is missing")
    return round(value * 1e6, 6) if value < 1e-3 else round(value, 6)


def _check_text(path):
    """Refuse what KLayout's reader would take silently or choke on, before it sees the file."""
    try:
        text = pathlib.Path(path).read_bytes().decode("utf-8")
    except OSError as error:
        raise SchematicError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        raise SchematicError(f"{path}: not a text file (byte {error.start} is not UTF-8)") from None
    opened = closed = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(";", 1)[0].split(" $", 1)[0].lower().split()
        if not words or words[0].startswith("*"):
            continue
        opened += words[0] == ".subckt"
        closed += words[0] == ".ends"

        # An empty value before another parameter makes the reader allocate without end.
        for k, word in enumerate(words):
            if word.endswith("=") and (k + 1 == len(words) or "=" in words[k + 1]):
                raise SchematicError(f"{path}:{number}: a parameter has no value")
    if opened != closed:
        raise SchematicError(f"{path}: {opened} .subckt lines against {closed} .ends lines")


def _circuit(path, cell, reader):
    """The netlist read from path, the circuit of cell in it and its ports in order.

    The caller keeps the netlist, which owns the circuit."""
    _check_text(path)
    netlist = db.Netlist()
    try:
        netlist.read(str(path), reader)
    except RuntimeError as error:
        raise SchematicError(f"{path}: {error}") from None
    circuit = netlist.circuit_by_name(cell.upper())
    if circuit is None:
        raise SchematicError(f"{path} has no subcircuit {cell}")
    return netlist, circuit, [pin.name().lower() for pin in circuit.each_pin()]


def read(path, cell, models, capacitors=()):
    """({instance: Mos or Capacitor}, [ports in order]) of cell in the SPICE file at path.

    X lines that call one of models are transistors, and those that call one of capacitors are
    two-terminal capacitors. Any other X line of cell is refused."""
    capacitors = {model.upper() for model in capacitors}
    reader = _Reader([*models, *capacitors])
    netlist, circuit, ports = _circuit(path, cell, db.NetlistSpiceReader(reader))
    devices = {}
    for owner, name, model, nets, params in reader.found:
        if owner != circuit.name:
            continue
        key = name.lower()
        m = params.get("M", 1.0)
        if m != int(m) or m < 1:
            raise SchematicError(f"{path}: {key} has m = {m}, not a whole number")
        if model.upper() in capacitors:
            if len(nets) != 2:
                raise SchematicError(f"{path}: capacitor {key} has {len(nets)} terminals, not 2")
            devices[key] = Capacitor(key, model.lower(), *(net.lower() for net in nets),
                                     _microns(params.get("W"), f"{key} w"), _microns(params.get("L"), f"{key} l"), int(m))
            continue
        if len(nets) != 4:
            raise SchematicError(f"{path}: {name} has {len(nets)} terminals, not 4")
        devices[key] = Mos(key, model.lower(), *(net.lower() for net in nets),
                           _microns(params.get("W"), f"{key} w"), _microns(params.get("L"), f"{key} l"), int(m))

    # The reader makes a circuit of its own for each subcircuit that the file calls and does not
    # define, named with the parameters of the call, such as CAP_CMIM(L=18U,W=20U).
    for call in circuit.each_subcircuit():
        model = call.circuit_ref().name.split("(")[0].lower()
        raise SchematicError(f"{path}: {call.name.lower()} calls {model}, which is neither a transistor nor a "
                             f"capacitor of the kit")
    return devices, ports


@dataclasses.dataclass(frozen=True)
class Call:
    name: str       # instance path, such as xr3/xc5
    model: str      # the subcircuit called
    nets: tuple     # nets of its pins in the cell, inner nets named by path


def flat_calls(path, cell):
    """([ports in order], [Call]) of cell, its subcircuits defined in the file expanded down to the
    cells that call nothing further, such as the bitcells of an array."""
    netlist, circuit, ports = _circuit(path, cell, db.NetlistSpiceReader())
    calls = []

    def expand(owner, names, prefix):
        for call in owner.each_subcircuit():
            inner = call.circuit_ref()
            key = f"{prefix}{call.name.lower()}"
            nets = []
            for pin in inner.each_pin():
                net = call.net_for_pin(pin.id())
                if net is None:
                    raise SchematicError(f"{path}: pin {pin.id() + 1} of {key} is not connected")
                nets.append(names.get(net.name, f"{prefix}{net.name.lower()}"))
            if any(True for _ in inner.each_subcircuit()):
                below = {inner.net_for_pin(pin.id()).name: net for pin, net in zip(inner.each_pin(), nets)}
                expand(inner, below, f"{key}/")
            else:
                calls.append(Call(key, inner.name.lower(), tuple(nets)))

    expand(circuit, {net.name: net.name.lower() for net in circuit.each_net()}, "")
    return ports, calls
