# goplin-cells

goplin-cells is a Python layout-primitive library, built on klayout.db and gdstk, and the analog blocks drawn with it on SKY130 and IHP SG13G2. The first block is the hidden neuron of a trainable analogue block (TAB), whose device mismatch gives each neuron its own tuning curve. The second block is the weight store, a 6T SRAM bitcell and an 8x8 array that hold the output weights, drawn and run through sign-off on both kits.

## 1 Set-up

A fresh machine needs two commands, run from the project root.

```
make         # creates .venv with goplin installed, builds every layout and prints each cell's area
make test    # unit tests, the guard-ring rule, and a sign-off run of every configuration
```

`make benches` regenerates the weight store's pattern deck, the loaded store's load deck and their read schedules, which are committed. `make test` ends by printing the open items of `signoff/pending`, and it fails when any sign-off run fails. `.ci/run` installs what the project uses and calls `make test`.

## 2 Tools

The project needs the following tools on the machine, and the process kits sky130A and ihp-sg13g2 under `$PDK_ROOT`. The SG13G2 devices are the kit's SG13_dev PCells, which the library loads from the kit's KLayout folder.

| tool | used for |
|---|---|
| signoff | the sign-off of every configuration: DRC, LVS, extraction, benches on the extracted netlist at every corner, planted faults |
| ngspice | benches and cross-checks |
| Magic, Netgen, KLayout | called by `signoff` |
| Python 3.11 | the library, in `.venv` |

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row, cell and fault of the specification that is not met or not built yet.

## 3 Layout

| folder | contains |
|---|---|
| goplin/kits | kit objects and device drawers, one for each process |
| goplin/primitives | diff pair, current mirror, guard ring, rows of fingers, tiled array, routing |
| goplin/cells | cell generators |
| goplin/analysis | figures from simulation output, cross-checks |
| goplin/sizing | the sizing study, its batch ngspice runs and the g_m check |
| schematics/KIT | SPICE schematics, the master of every size |
| benches/BLOCK | ngspice decks, and the generator of the array pattern deck |
| rules | the project's own rule checks |
| signoff | configurations, locked limits, open items |
| tests | unit tests, their inputs and planted faults |
| sizing/KIT | study reports, g_m checks and corner crossings, generated |
| datasheets | datasheets of the signed-off blocks |
| docs | the design-review table |

The locked specification under `signoff/*.limits.toml` is a copy of the shared lock and is never edited here.

## 4 Library use

`make` installs goplin into `.venv` in editable mode, so `.venv/bin/python` imports the library from any folder and runs the checkout's current code. A module run as `python -m goplin.NAME` from the root of a copy of the project is taken from that copy, so the build and the post scripts of a planted fault run the patched modules of the copy that `signoff` makes.

The example below draws the common-centroid diff pair on both kits and writes each to GDS. Widths and lengths are in um, and each device has two fingers.

```python
import pathlib

import klayout.db as db

from goplin import kits
from goplin.build import write_gds
from goplin.primitives.diff_pair import diff_pair

for name in ("sky130", "sg13g2"):
    kit = kits.load(name)
    layout = db.Layout()
    layout.dbu = 0.001
    pair = diff_pair(kit, layout, "nfet", w=1.0, l=1.0, fingers=2,
                     nets={"a": ("tail", "inp", "outa"), "b": ("tail", "inn", "outb")}, name="diff_pair")
    write_gds(layout, pair.cell, pathlib.Path(name, "diff_pair.gds"))
    box = pair.cell.dbbox()
    print(f"{name:8} {box.width():.3f} x {box.height():.3f} um")
```

It writes `sky130/diff_pair.gds` and `sg13g2/diff_pair.gds` under the current folder, each with the top cell `diff_pair`. The unit tests run this example in a folder outside the project root.

## 5 Sizing study

The neuron's sizes are chosen by a study under Optuna, run outside CI, one kit at a time. It minimises two objectives, the worst-corner noise at `avg` and the fit error of x² + y² from a population of 16 neurons in three mismatch draws, with every binding row as a constraint at the sign-off corners, and chooses its point from the front of the two. The supply current is also held on every neuron of the three draws, because the corners carry no mismatch.

```
make study STUDY_KIT=sky130                                  # full study, report under sizing/sky130
.venv/bin/python -m goplin.sizing.apply --kit sky130         # the chosen sizes as a diff of the schematic
.venv/bin/python -m goplin.sizing.apply --kit sky130 --write # and written into it
.venv/bin/python -m goplin.sizing.gm_check --kit sky130 --report sizing/sky130/gm_check.md
.venv/bin/python -m goplin.sizing.diversity --kit sky130 --schematic schematics/sky130/tab_neuron.spice --label chosen
```

The diversity measurement gives, for one sizing on its schematic, the spread of the weights and of the midpoints over 30 mismatch samples, both fit errors of the population for three draws and the binding rows at the sign-off corners.

The study keeps its trials in SQLite under `build/sizing/KIT` by default. `--storage` takes any URL that Optuna accepts, such as a PostgreSQL database shared by drivers on several machines, which then needs the database driver package in `.venv`. Each driver asks its own batches, so a seeded study repeats its trial table only when one driver runs it.

The corner crossings of the neuron are run once outside CI, one kit at a time, with `make crossings CROSSINGS_KIT=sg13g2`. The target builds the layouts, extracts the cell with `signoff run signoff/tab_neuron_KIT.toml -j 3 --only drc,lvs,pex`, and simulates the extracted netlist and the schematic at ss and -40 °C, ff and 85 °C, both at low supply, and at ss with low passives and low supply and ff with high passives and high supply, both at 27 °C. Each binding row is judged against its locked limit, and the report is written to `sizing/KIT/crossings.md`. A missed row is reported without failing the command, and a run that fails exits 1.
