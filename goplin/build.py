# ----------------------------------------------------------------------------
# build.py  Build every layout and print the cell areas
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

import klayout.db as db

from . import kits
from .cells import loader, primitive_cells, sram_array, sram_bitcell, tab_neuron

# cell generators of each kit: (cell, generator, schematic)
CELLS = {
    "sky130": [
        ("tab_neuron",     tab_neuron.build,                    "schematics/sky130/tab_neuron.spice"),
        ("diff_pair",      primitive_cells.diff_pair_cell,      "schematics/sky130/diff_pair.spice"),
        ("current_mirror", primitive_cells.current_mirror_cell, "schematics/sky130/current_mirror.spice"),
        ("guard_ring",     primitive_cells.guard_ring_cell,     "schematics/sky130/guard_ring.spice"),
        ("tiled_array",    primitive_cells.tiled_array_cell,    "schematics/sky130/tiled_array.spice"),
        ("sram_bitcell",   sram_bitcell.build,                  "schematics/sky130/sram_bitcell.spice"),
        ("sram_array_8x8", sram_array.build,                    "schematics/sky130/sram_array_8x8.spice"),
        ("shift_stage",    loader.stage_build,                  "schematics/sky130/shift_stage.spice"),
        ("loader",         loader.loader_build,                 "schematics/sky130/loader.spice"),
        ("weight_store",   loader.store_build,                  "schematics/sky130/weight_store.spice"),
    ],
    "sg13g2": [
        ("tab_neuron",     tab_neuron.build,                    "schematics/sg13g2/tab_neuron.spice"),
        ("diff_pair",      primitive_cells.diff_pair_cell,      "schematics/sg13g2/diff_pair.spice"),
        ("current_mirror", primitive_cells.current_mirror_cell, "schematics/sg13g2/current_mirror.spice"),
        ("guard_ring",     primitive_cells.guard_ring_cell,     "schematics/sg13g2/guard_ring.spice"),
        ("tiled_array",    primitive_cells.tiled_array_cell,    "schematics/sg13g2/tiled_array.spice"),
        ("sram_bitcell",   sram_bitcell.build,                  "schematics/sg13g2/sram_bitcell.spice"),
        ("sram_array_8x8", sram_array.build,                    "schematics/sg13g2/sram_array_8x8.spice"),
    ],
}


def write_gds(layout, cell, path):
    """Write cell and its children with no time stamp, so a rebuild gives the same bytes."""
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)


def area(cell):
    box = cell.dbbox()
    return box.width() * box.height()


def build(kit_name, root, out):
    kit = kits.load(kit_name)
    if kit_name not in CELLS:
        raise kits.KitError(f"kit {kit_name} has no cells to build")
    built = []
    for name, generator, schematic in CELLS[kit_name]:
        layout, cell = generator(kit, root / schematic)
        path = out / kit_name / "gds" / f"{name}.gds"
        write_gds(layout, cell, path)
        built.append((name, path, area(cell), cell.dbbox()))
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(prog="goplin.build")
    parser.add_argument("--kit", action="append", help="kit to build (default: every kit with cells)")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--out", default="build", help="build folder")
    args = parser.parse_args(argv)
    root, out = pathlib.Path(args.root), pathlib.Path(args.out)
    try:
        for kit_name in args.kit or list(CELLS):
            for name, path, size, box in build(kit_name, root, out):
                print(f"{kit_name:8} {name:16} {box.width():8.3f} x {box.height():7.3f} um  {size:9.2f} um2  {path}")
    except (kits.KitError, ValueError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
