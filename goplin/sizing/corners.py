# ----------------------------------------------------------------------------
# sizing/corners.py  Corners and model headers of the study's decks
# ----------------------------------------------------------------------------

import dataclasses
import os
import pathlib
import tomllib


class CornerError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str    # tt ss ff sf fs
    vdd: float      # V
    temp: float     # degrees C
    res: str = ""   # passives in the words of the kit's limits file, empty for typical
    cap: str = ""


PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# The sign-off corners are all at 27 C, and a point sized there alone has failed cold and hot.
# Each crossing takes the passives of the sign-off corner of its process: (corner, process, temperature)
CROSSINGS = [("ss_cold", "ss", -40), ("ff_hot", "ff", 85)]
SUPPLY_SPREAD = 0.10

# passives of the limits files against the model files' names
SKY130_FILES  = {"": "nom", "high": "high", "low": "low"}
SKY130_RESCAP = {"": "typical", "high": "high", "low": "low"}
SG13G2_PASSIVES = {"": "typ", "wcs": "wcs", "bcs": "bcs"}
SG13G2_DIODES = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}
PASSIVES = {"sky130": SKY130_FILES, "sg13g2": SG13G2_PASSIVES}


def _pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root or not pathlib.Path(root).is_dir():
        raise CornerError(f"PDK_ROOT ('{root}') is not a folder")
    return pathlib.Path(root)


def read_limits(limits):
    """The tables of a limits file."""
    try:
        return tomllib.loads(pathlib.Path(limits).read_text())
    except OSError as error:
        raise CornerError(f"{limits}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{limits}: {error}") from None


def read_corners(limits, kit_name):
    """The [[corner]] tables of a limits file, in file order."""
    table = read_limits(limits)
    found = []
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", ""), entry.get("cap", ""))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{limits}: a corner lacks or garbles {error}") from None
        check(corner, kit_name)
        found.append(corner)
    if not found:
        raise CornerError(f"{limits} names no corner")
    return found


def crossings(signoff, nominal):
    """The study's cold and hot corners at low supply, with the passives of the sign-off corners."""
    low = round(nominal * (1 - SUPPLY_SPREAD), 6)
    found = []
    for name, process, temp in CROSSINGS:
        alike = [corner for corner in signoff if corner.process == process]
        if not alike:
            raise CornerError(f"no sign-off corner at process {process} gives the passives of {name}")
        found.append(Corner(name, process, low, temp, alike[0].res, alike[0].cap))
    return found


def check(corner, kit_name):
    if corner.process not in PROCESSES:
        raise CornerError(f"corner {corner.name}: process '{corner.process}' is none of {', '.join(PROCESSES)}")
    if kit_name not in PASSIVES:
        raise CornerError(f"no corners for kit '{kit_name}'; known kits are {', '.join(PASSIVES)}")
    for what in ("res", "cap"):
        if getattr(corner, what) not in PASSIVES[kit_name]:
            raise CornerError(f"corner {corner.name}: {what} '{getattr(corner, what)}' is not a passive corner of "
                              f"{kit_name} ({', '.join(word for word in PASSIVES[kit_name] if word)})")
    if not corner.vdd > 0:
        raise CornerError(f"corner {corner.name}: supply {corner.vdd} V is not positive")


def header(kit_name, corner, sample=0):
    """Model lines, temperature and supply of a deck at corner, as the sign-off runs write them.

    A sample from 1 up draws mismatch with that seed, as the sign-off's sample of that number."""
    check(corner, kit_name)
    if sample < 0:
        raise CornerError(f"sample {sample} is negative")
    root = _pdk_root()
    if kit_name == "sky130":
        base = root / "sky130A" / "libs.tech" / "combined"
        rescap = f"res_{SKY130_RESCAP[corner.res]}__cap_{SKY130_RESCAP[corner.cap]}"
        files = [
            base / "continuous" / f"parameters_fet_{corner.process}.spice",
            base / "continuous" / f"parameters_res_{SKY130_FILES[corner.res]}.spice",
            base / "continuous" / f"parameters_cap_{SKY130_FILES[corner.cap]}.spice",
            *(base / "continuous" / f"models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
            base / "corners" / f"{corner.process}.spice",
            base / "corners" / corner.process / "specialized_cells.spice",
            base / "rescap" / f"{rescap}.spice",
            base / "rescap" / f"{rescap}__lin.spice",
        ]
        lines = [f".param {name}={value}" for name, value in (
            ("MC_MM_SWITCH", int(sample > 0)), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1))]
        lines += [f".include {path}" for path in files]
    elif kit_name == "sg13g2":
        base = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
        files = [base / name for name in ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib",
                                          "cornerHBT.lib", "cornerDIO.lib", "sg13g2_bondpad.lib")]
        sections = [f"mos_{corner.process}", f"mos_{corner.process}", f"res_{SG13G2_PASSIVES[corner.res]}",
                    f"cap_{SG13G2_PASSIVES[corner.cap]}", "hbt_typ"]
        sections = [f"{name}_mismatch" if sample else name for name in sections]
        sections.append(f"dio_{SG13G2_DIODES[corner.process]}")
        lines = [f".lib {path} {section}" for path, section in zip(files, sections)] + [f".include {files[-1]}"]
    else:
        raise CornerError(f"no model header for kit '{kit_name}'; known kits are sky130 and sg13g2")

    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise CornerError(f"model files missing: {', '.join(missing)}")
    return lines + [f".option seed={max(sample, 1)}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def spiceinit(kit_name):
    """The .spiceinit of a run folder: one thread, and the SG13G2 compact models."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    if kit_name == "sky130":
        return "\n".join([*lines, "set ngbehavior=hsa", ""])
    if kit_name == "sg13g2":
        folder = _pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        models = [folder / f"{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
        missing = [str(path) for path in models if not path.is_file()]
        if missing:
            raise CornerError(f"compact models missing: {', '.join(missing)}")
        return "\n".join([*lines, *(f"osdi {path}" for path in models), ""])
    raise CornerError(f"no simulator set-up for kit '{kit_name}'; known kits are sky130 and sg13g2")
