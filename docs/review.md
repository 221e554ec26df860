# Design-review findings and their coverage

## 1 Coverage

Each finding of the design review of the architecture (R1 to R12) is listed below beside the test or run in the project that covers it. A finding whose part of the design is not built yet says so, and names the part that will cover it.

| id | finding | covered by | state |
|---|---|---|---|
| R1 | The tails do not run at 5 nA on SG13G2 | `benches/tab_neuron/dc.sp` feeds a fixed 5 nA reference that is never trimmed, and the binding row tail_current is held at all five corners on the extracted netlist by `signoff run signoff/tab_neuron_sky130.toml` and `signoff run signoff/tab_neuron_sg13g2.toml`. The SG13G2 tail mirror is drawn with the narrowest finger (0.15 um) at the longest length that keeps the cell inside its area (2.8 um). It holds 5.17 to 5.45 nA at ss_low, tt and sf and misses at ff_high (6.29 nA) and fs (5.61 nA), where the diode sits below four thermal voltages. Every attempt, with long mirrors, trimmed references, pair sizes and a thick-oxide mirror, is recorded in the SG13G2 sizing note (TAB hidden neuron, SG13G2: hand calculation, section 9), and the miss stands in `signoff/pending` as tab_neuron_sg13g2:spec:tail_current. | SKY130 covered, SG13G2 measured and missed at two corners |
| R2 | The I_hid swing ratio cannot fail | `ihidb` is a port of the schematic, and the dc post script (`goplin/analysis/post.py`, with the figures in `goplin/analysis/neuron.py`) divides the swing by `ihid + ihidb` at V_cm. `tests/test_analysis.py` holds a sigmoid that reaches 62 percent of its own tail and must read 0.62. | covered |
| R3 | A tapless bitcell can never pass on its own | The weight store is not built yet. Its bitcell generator and the weight_sram sign-off configurations will cover it. | not yet covered |
| R4 | The CI budget assumed 8 cores | The Makefile takes `-j` from `nproc` and runs the configurations one at a time below four cores. The 2-core time is measured with `taskset -c 0,1 .ci/run` on every configuration of both kits and given in section 3. | covered |
| R5 | A seeded study with parallel workers is not reproducible | The sizing study is not built yet. | not yet covered |
| R6 | Deleting a guard ring can go uncaught | The faults guard_ring_deleted (must fail drc) and p_ring_deleted (must fail the project's guard-ring rule) in `signoff/tab_neuron_sky130.toml` and `signoff/tab_neuron_sg13g2.toml`. The first is caught by Magic's nwell.4 on SKY130 and by LU.a on SG13G2, and the second by `make check-rings KITS=KIT`, which runs the rule `rules/guard_ring.py` on the built layouts of one kit. CI runs the rule on every built layout of both kits, and its tests in `tests/test_guard_ring_rule.py` hold cases of both kits. | covered |
| R7 | SG13G2 fingers can lose their contacts | The SG13G2 kit (`goplin/kits/sg13g2.py`) takes a finger width and a finger count, passes the total width to the PCell, and refuses a finger under 0.3 um off the 10 nm step, naming the device. `tests/test_kits.py` counts the diffusion contacts that the PCell draws for every source and drain region over eleven accepted sizes, and shows on the PCell alone that 0.49 um in 2 fingers and 0.98 um in 4 get no contacts and that 1.0 um in 3 fingers is drawn as 0.99 um. | covered |
| R8 | A MOS capacitor on SG13G2 leaks into the supply row | The neuron carries no averaging capacitor yet, and the SG13G2 kit is not built. | not yet covered |
| R9 | The study's corners miss the crossings | The sizing study is not built yet. | not yet covered |
| R10 | The capacitor that the noise objective wants has no drawer and no room | No capacitor drawer exists yet. | not yet covered |
| R11 | Model loading dominates a trial | The sizing study is not built yet. The sign-off benches load the models once for each deck and corner. | not yet covered |
| R12 | The SRAM pattern test breaks the run budget | The weight store is not built yet. | not yet covered |

## 2 Listed misses

The test cases below fail and stay in the suite as expected failures, so CI does not fail on them.

| test | miss | reason |
|---|---|---|
| `tests/test_crosscheck.py`, one-pole time constant | the step bench reads 1.38 times C_avg/(g_m1 + g_m2) at tt, outside the 30 percent tolerance | With no capacitor at `avg`, the mirror pole at `n1` (0.236 us) is slower than the averaging pole (0.099 us). A two-pole model reads 0.93 of the bench, and 1 pF added at `avg` raises the time constant by 0.99 of 1 pF/(g_m1 + g_m2). The case passes once a capacitor at `avg` makes the averaging pole dominant, and its strict mark then fails CI until it is removed. |

## 3 Runs

The CI times below were taken on this project's machine with `.ci/run` on a clean clone of main and an empty HOME, including the creation of the Python environment from the pip cache that `.ci/run` keeps under TMPDIR. Each run signed off four configurations. primitives_sky130, tab_neuron_sky130 and primitives_sg13g2 ended with SIGNOFF PASS, and tab_neuron_sg13g2 ended with SIGNOFF OPEN on its one open row, tail_current. The 8-core run shared the machine with schematic simulations of the SG13G2 sizing note.

| run | cores | wall time |
|---|---|---|
| `.ci/run` | 8 | 1 min 24 s |
| `taskset -c 0,1 .ci/run` | 2 | 2 min 42 s |
