# goplin-cells

goplin-cells is a Python layout-primitive library, built on klayout.db and gdstk, and the analog blocks drawn with it on SKY130 and IHP SG13G2. The first block is the hidden neuron of a trainable analogue block (TAB), whose device mismatch gives each neuron its own tuning curve. A 6T SRAM that stores the output weights follows.

## 1 Set-up

A fresh machine needs two commands, run from the project root.

```
make         # creates .venv, builds every layout and prints each cell's area
make test    # unit tests, the guard-ring rule, and a sign-off run of every configuration
```

`make test` ends by printing the open items of `signoff/pending`, and it fails when any sign-off run fails. `.ci/run` installs what the project uses and calls `make test`.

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
| goplin/primitives | diff pair, current mirror, guard ring, rows of fingers, routing |
| goplin/cells | cell generators |
| goplin/analysis | figures from simulation output, cross-checks |
| schematics/KIT | SPICE schematics, the master of every size |
| benches/BLOCK | ngspice decks |
| rules | the project's own rule checks |
| signoff | configurations, locked limits, open items |
| tests | unit tests, their inputs and planted faults |
| docs | the design-review table |

The locked specification under `signoff/*.limits.toml` is a copy of the shared lock and is never edited here.
