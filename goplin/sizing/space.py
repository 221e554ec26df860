# ----------------------------------------------------------------------------
# sizing/space.py  Study parameters and schematic rendering
# ----------------------------------------------------------------------------

import dataclasses
import difflib
import functools
import re

from .. import kits


class SpaceError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Range:
    low: float
    high: float
    step: float


# device groups of the neuron that share one size, per kit
SHARED = {
    "pair":    ("m1x", "m2x", "m1y", "m2y"),
    "load":    ("mp1", "mp2"),
    "tail":    ("mb1", "mb2", "mb3", "mb4", "mtx", "mty", "mts"),
    "sigmoid": ("m3a", "m3b"),
}
GROUPS = {
    "sky130": SHARED,
    "sg13g2": {**SHARED, "cascode": ("mcb", "mcx", "mcy", "mcs")},
}
# The schematics of earlier points under sizing/KIT hold the reference diode as the one device mb.
EARLIER_DIODE = ("tail", ("mb1", "mb2", "mb3", "mb4"), "mb")

CAPACITOR = "cavg"
CAPACITOR_NETS = ("avg", "vss")

# Widths are finger widths on a 10 nm step, which also keeps SG13G2 fingers under 0.3 um
# contacted. SG13G2 lengths start at the kit's shortest row length, and its ranges stay near the
# hand-sized point, because its cell is already within 7 percent of the area limit there. The
# SG13G2 tail may be short, because its cascode holds the tail's drain.
SPACES = {
    "sky130": {
        "pair_w":    Range(0.42, 3.0, 0.01), "pair_l":    Range(0.15, 3.0, 0.01),
        "load_w":    Range(0.42, 3.0, 0.01), "load_l":    Range(0.5, 5.0, 0.01),
        "tail_w":    Range(0.42, 2.0, 0.01), "tail_l":    Range(0.5, 6.0, 0.01),
        "sigmoid_w": Range(0.42, 3.0, 0.01), "sigmoid_l": Range(0.15, 3.0, 0.01),
        "cap_w":     Range(4.0, 28.0, 0.1),  "cap_l":     Range(4.0, 28.0, 0.1),
    },
    "sg13g2": {
        "pair_w":    Range(0.15, 0.8, 0.01), "pair_l":    Range(0.45, 1.2, 0.01),
        "load_w":    Range(0.15, 1.5, 0.01), "load_l":    Range(0.45, 2.5, 0.01),
        "tail_w":    Range(0.15, 0.4, 0.01), "tail_l":    Range(0.45, 3.5, 0.01),
        "cascode_w": Range(0.15, 0.4, 0.01), "cascode_l": Range(0.45, 3.0, 0.01),
        "sigmoid_w": Range(0.15, 0.8, 0.01), "sigmoid_l": Range(0.45, 1.2, 0.01),
        "cap_w":     Range(4.0, 28.0, 0.1),  "cap_l":     Range(4.0, 28.0, 0.1),
    },
}

LOG_SCALE = {f"{group}_{side}" for group in GROUPS["sg13g2"] for side in ("w", "l")}

# finger counts per device; SKY130 keeps the schematic's two fingers
FINGERS = {
    "sky130": {},
    "sg13g2": {f"{group}_fingers": (2, 4) for group in GROUPS["sg13g2"]},
}
FIXED_FINGERS = 2

DEVICE = re.compile(r"^(x(\w+))(\s.*)$", re.I)
PARAMETER = re.compile(r"\b([wlm])=(\S+)", re.I)


def parameters(kit_name):
    """(float ranges, finger choices) of a kit's study."""
    if kit_name not in SPACES:
        raise SpaceError(f"no study space for kit '{kit_name}'; known kits are {', '.join(SPACES)}")
    return SPACES[kit_name], FINGERS[kit_name]


def groups(kit_name):
    """The kit's device groups, {group: device names}."""
    if kit_name not in GROUPS:
        raise SpaceError(f"no device groups for kit '{kit_name}'; known kits are {', '.join(GROUPS)}")
    return GROUPS[kit_name]


def suggest(trial, kit_name):
    """The sizes of an Optuna trial.

    Device widths and lengths are drawn on a log scale and rounded to their steps afterwards, so
    sizes near the kit minimum, which spread the midpoints, get as many trials as the large sizes
    that lower the noise. The capacitor is drawn on a linear scale."""
    ranges, choices = parameters(kit_name)
    sizes = {name: trial.suggest_float(name, r.low, r.high, log=True) if name in LOG_SCALE
             else trial.suggest_float(name, r.low, r.high, step=r.step) for name, r in ranges.items()}
    sizes |= {name: trial.suggest_categorical(name, list(options)) for name, options in choices.items()}
    return normalise(kit_name, sizes)


def normalise(kit_name, sizes):
    """Sizes rounded to their steps, checked against the space, fingers filled in."""
    ranges, choices = parameters(kit_name)
    fixed = {f"{group}_fingers": FIXED_FINGERS for group in groups(kit_name) if f"{group}_fingers" not in choices}
    missing = [name for name in (*ranges, *choices) if name not in sizes]
    extra = [name for name in sizes if name not in ranges and name not in choices
             and not (name in fixed and sizes[name] == fixed[name])]
    if missing or extra:
        raise SpaceError(f"sizes for {kit_name} lack {missing} and hold unknown {extra}")
    found = {}
    for name, r in ranges.items():
        value = round(round(float(sizes[name]) / r.step) * r.step, 6)
        if not r.low - 1e-9 <= value <= r.high + 1e-9:
            raise SpaceError(f"{name} = {value:g} is outside {r.low:g} to {r.high:g}")
        found[name] = value
    for name, options in choices.items():
        if sizes[name] not in options:
            raise SpaceError(f"{name} = {sizes[name]!r} is none of {options}")
        found[name] = int(sizes[name])
    return found | fixed


# ----------------------------------------------------------------------------
# Schematic rendering
# ----------------------------------------------------------------------------

def _number(kit_name, value):
    text = f"{value:.6g}"
    return f"{text}u" if kit_name == "sg13g2" else text


def _resize(line, kit_name, sizes):
    def replace(match):
        key = match[1].lower()
        if key not in sizes:
            return match[0]
        value = sizes[key]
        return f"{match[1]}={value}" if key == "m" else f"{match[1]}={_number(kit_name, value)}"
    found = {match[1].lower() for match in PARAMETER.finditer(line)}
    if not {"w", "l"} <= found:
        raise SpaceError(f"the device line '{line.strip()}' has no w and l to resize")
    return PARAMETER.sub(replace, line)


@functools.lru_cache(maxsize=None)
def kit(kit_name):
    return kits.load(kit_name)


def capacitor_line(kit_name, w, l):
    model = kit(kit_name).capacitors["mim"]
    top, bottom = CAPACITOR_NETS
    tail = " m=1" if kit_name == "sky130" else ""
    return f"x{CAPACITOR:<5}{top:<6}{bottom:<8}{model} w={_number(kit_name, w)} l={_number(kit_name, l)}{tail}"


def members(kit_name, group, names):
    """The devices of group as a schematic holding the device names names has them."""
    found = groups(kit_name)[group]
    kept, units, single = EARLIER_DIODE
    if group == kept and single in names and not any(unit in names for unit in units):
        return tuple(single if name == units[0] else name for name in found if name not in units[1:])
    return found


def resize(text, kit_name, settings):
    """The schematic text with the devices of each group named in settings, {group: {'w': um, 'l': um,
    'm': fingers}}, at those values as given, and every other line and parameter kept."""
    names = {match[2].lower() for match in map(DEVICE.match, text.splitlines()) if match}
    wanted = {device: group for group in settings for device in members(kit_name, group, names)}
    seen, lines = set(), []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match and match[2].lower() in wanted:
            seen.add(match[2].lower())
            line = _resize(line, kit_name, settings[wanted[match[2].lower()]])
        lines.append(line)
    missing = sorted(set(wanted) - seen)
    if missing:
        raise SpaceError(f"the schematic has no devices {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def render(text, kit_name, sizes):
    """The schematic text with every group's devices and the averaging capacitor at sizes."""
    sizes = normalise(kit_name, sizes)
    text = resize(text, kit_name, {group: {"w": sizes[f"{group}_w"], "l": sizes[f"{group}_l"],
                                           "m": sizes[f"{group}_fingers"]} for group in groups(kit_name)})
    lines, capacitor = [], False
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match and match[2].lower() == CAPACITOR:
            line, capacitor = capacitor_line(kit_name, sizes["cap_w"], sizes["cap_l"]), True
        elif line.strip().lower().startswith(".ends") and not capacitor:
            lines += ["* averaging capacitor", capacitor_line(kit_name, sizes["cap_w"], sizes["cap_l"]), ""]
            capacitor = True
        lines.append(line)
    return "\n".join(lines) + "\n"


def diff(old, new, name):
    return "".join(difflib.unified_diff(old.splitlines(True), new.splitlines(True), f"a/{name}", f"b/{name}"))
