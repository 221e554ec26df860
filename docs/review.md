# Design-review findings and their coverage

## 1 Coverage

Each finding of the design review of the architecture (R1 to R12) is listed below beside the test or run in the project that covers it. A finding whose part of the design is not built yet says so, and names the part that will cover it.

| id | finding | covered by | state |
|---|---|---|---|
| R1 | The tails do not run at 5 nA on SG13G2 | `benches/tab_neuron/dc.sp` feeds a fixed 5 nA reference that is never trimmed, and the binding row tail_current is held at all five corners on the extracted netlist by `signoff run signoff/tab_neuron_sky130.toml` and `signoff run signoff/tab_neuron_sg13g2.toml`. The SG13G2 tail mirror is drawn with the narrowest finger (0.15 um) at the longest length that keeps the cell inside its area (2.8 um). It holds 5.17 to 5.45 nA at ss_low, tt and sf and misses at ff_high (6.29 nA) and fs (5.61 nA), where the diode sits below four thermal voltages. Every attempt, with long mirrors, trimmed references, pair sizes and a thick-oxide mirror, is recorded in the SG13G2 sizing note (TAB hidden neuron, SG13G2: hand calculation, section 9), and the miss stands in `signoff/pending` as tab_neuron_sg13g2:spec:tail_current. | SKY130 covered, SG13G2 measured and missed at two corners |
| R2 | The I_hid swing ratio cannot fail | `ihidb` is a port of the schematic, and the dc post script (`goplin/analysis/post.py`, with the figures in `goplin/analysis/neuron.py`) divides the swing by `ihid + ihidb` at V_cm. `tests/test_analysis.py` holds a sigmoid that reaches 62 percent of its own tail and must read 0.62. | covered |
| R3 | A tapless bitcell can never pass on its own | The weight store is not built yet. Its bitcell generator and the weight_sram sign-off configurations will cover it. | not yet covered |
| R4 | The CI budget assumed 8 cores | The Makefile takes `-j` from `nproc` and runs the configurations one at a time below four cores. The 2-core time is measured with `taskset -c 0,1 .ci/run` on every configuration of both kits and given in section 3. | covered |
| R5 | A seeded study with parallel workers is not reproducible | `goplin/sizing/study.py` asks fixed batches of trials from one seeded TPE sampler, simulates each batch in a process pool and tells the results back in trial order, so the order in which the workers finish does not reach the sampler. `tests/test_sizing.py` runs a short study of three trials at tt in one batch on two workers for each kit, and compares the sizes and the ranking with the committed trial tables `tests/cases/sizing/KIT_trials.csv`. Its seed gives a ranking that differs from the trial order on both kits. | covered |
| R6 | Deleting a guard ring can go uncaught | The faults guard_ring_deleted (must fail drc) and p_ring_deleted (must fail the project's guard-ring rule) in `signoff/tab_neuron_sky130.toml` and `signoff/tab_neuron_sg13g2.toml`. The first is caught by Magic's nwell.4 on SKY130 and by LU.a on SG13G2, and the second by `make check-rings KITS=KIT`, which runs the rule `rules/guard_ring.py` on the built layouts of one kit. CI runs the rule on every built layout of both kits, and its tests in `tests/test_guard_ring_rule.py` hold cases of both kits. | covered |
| R7 | SG13G2 fingers can lose their contacts | The SG13G2 kit (`goplin/kits/sg13g2.py`) takes a finger width and a finger count, passes the total width to the PCell, and refuses a finger under 0.3 um off the 10 nm step, naming the device. `tests/test_kits.py` counts the diffusion contacts that the PCell draws for every source and drain region over eleven accepted sizes, and shows on the PCell alone that 0.49 um in 2 fingers and 0.98 um in 4 get no contacts and that 1.0 um in 3 fingers is drawn as 0.99 um. | covered |
| R8 | A MOS capacitor on SG13G2 leaks into the supply row | The averaging capacitor of both kits is a MIM (sky130_fd_pr__cap_mim_m3_1 and cap_cmim), drawn by `capacitor(layout, "mim", w, l)` over the device groups. The kits draw no MOS capacitor, so no gate leakage reaches `avg`. Any leakage would count in the supply row, which the study holds at ff_high and at ff, 85 °C and low supply. | covered, with no MOS capacitor drawn |
| R9 | The study's corners miss the crossings | The study holds every binding row at the five sign-off corners and at ss_cold (ss, -40 °C, low supply, the passives of ss_low) and ff_hot (ff, 85 °C, low supply, the passives of ff_high), which `tests/test_sizing.py` checks. The reports under `sizing/KIT/` give every row at all seven corners. The SKY130 point meets every row with margin at all seven. On SG13G2 no trial meets the supply and tail rows at ff_hot, where the 5 nA diode sits near 20 mV, and the report names that miss. | covered, SG13G2 misses at ff_hot |
| R10 | The capacitor that the noise objective wants has no drawer and no room | Both kits have `capacitor(layout, "mim", w, l)`, with its size limits tested in `tests/test_kits.py`. The neuron generator centres the MIM over its groups and wires its plates to `avg` and `vss`, and the cell grows only where the MIM is larger than the groups, which `tests/test_tab_neuron.py` checks. A trial's area is the bounding box that the generator draws for it, MIM included. | covered |
| R11 | Model loading dominates a trial | Each trial runs one ngspice process per corner, which runs the operating point, the sigmoid sweep, the noise and the step together (`benches/tab_neuron/study.sp`). `tests/test_sizing.py` compares its figures at tt with the three sign-off benches run apart, within 0.2 percent, on both kits. | covered |
| R12 | The SRAM pattern test breaks the run budget | The weight store is not built yet. | not yet covered |

## 2 Listed misses

No test case is listed as a miss. The one-pole time-constant comparison of `tests/test_crosscheck.py` was an expected failure while no capacitor sat at `avg`, because the mirror pole at `n1` was slower than the averaging pole. With the MIM of the sizing study the averaging pole dominates, the comparison reads 0.986 at tt on SKY130, and the case now passes as an ordinary test.

## 3 Runs

The CI times below were taken on this project's machine with `.ci/run` on a clean clone of commit b7cabf6 and an empty HOME, including the creation of the Python environment from the pip cache that `.ci/run` keeps under TMPDIR. Each run signed off four configurations at the sizes of the sizing study. primitives_sky130, tab_neuron_sky130 and primitives_sg13g2 ended with SIGNOFF PASS, and tab_neuron_sg13g2 ended with SIGNOFF OPEN on its one open row, tail_current. The unit tests took 91 s of the 8-core run and 100 s of the 2-core run, of which the sizing tests and the g_m checks took 54 s in a separate run of the unit tests on two cores.

| run | cores | wall time |
|---|---|---|
| `.ci/run` | 8 | 2 min 56 s |
| `taskset -c 0,1 .ci/run` | 2 | 4 min 42 s |
