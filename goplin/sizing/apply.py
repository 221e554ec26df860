# ----------------------------------------------------------------------------
# sizing/apply.py  Write a study's chosen sizes into a schematic
# ----------------------------------------------------------------------------

import argparse
import json
import pathlib
import sys

from . import space
from .paths import ROOT


def chosen_sizes(path, kit_name):
    """The sizes of a study's chosen.json, checked against the kit's space."""
    try:
        data = json.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise space.SpaceError(f"{path}: cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise space.SpaceError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(data, dict) or data.get("kit") != kit_name or not isinstance(data.get("sizes"), dict):
        raise space.SpaceError(f"{path} holds no sizes for kit {kit_name}")
    return space.normalise(kit_name, data["sizes"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="goplin.sizing.apply",
                                     description="Print the change that the chosen sizes make to a schematic")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--sizes", default="", help="default: sizing/KIT/chosen.json")
    parser.add_argument("--schematic", default="", help="default: schematics/KIT/tab_neuron.spice")
    parser.add_argument("--write", action="store_true", help="write the schematic as well")
    args = parser.parse_args(argv)

    sizes_path = pathlib.Path(args.sizes or ROOT / "sizing" / args.kit / "chosen.json")
    schematic = pathlib.Path(args.schematic or ROOT / "schematics" / args.kit / "tab_neuron.spice")
    try:
        sizes = chosen_sizes(sizes_path, args.kit)
        old = schematic.read_text()
        new = space.render(old, args.kit, sizes)
    except (space.SpaceError, OSError) as error:
        print(f"apply: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(space.diff(old, new, schematic.name))
    if args.write and new != old:
        schematic.write_text(new)
    return 0


if __name__ == "__main__":
    sys.exit(main())
