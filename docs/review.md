# Design-review findings and their coverage

## 1 Coverage

Each finding of the design review of the architecture (R1 to R12), of its second review, of the weight store and the TAB study (R13 to R17), of its review of the landed neuron and weight store (R18 and R19) of its review of the later blocks (R20 to R24), of the reviews of the TAB row's plan (R28 to R34; R23 and R25 to R27 belong to the output weight block, which is not built yet) and of the review of the landed population study (R35) is listed below beside the test or run in the project that covers it. A finding whose part of the design is not built yet says so, and names the part that will cover it.

| id | finding | covered by | state |
|---|---|---|---|
| R1 | The tails do not run at 5 nA on SG13G2 | `benches/tab_neuron/dc.sp` feeds a fixed 5 nA reference that is never trimmed, and the binding row tail_current is held at all five corners on the extracted netlist by `signoff run signoff/tab_neuron_sky130.toml` and `signoff run signoff/tab_neuron_sg13g2.toml`. The SG13G2 tail mirror is cascoded (finding R18): at the sizes of the population study its bottom devices are 0.25/0.56 um and its cascodes 0.16/1.26 um, each with m = 2, and the extracted tails read 4.988 to 5.095 nA at the five corners in the sign-off run that ended with SIGNOFF PASS. With the stacked reference diode of finding R35 they read 5.132 to 5.406 nA on SG13G2 and 4.661 to 4.951 nA on SKY130, again with SIGNOFF PASS. The attempts with the plain mirror, which missed at ff_high (6.29 nA) and fs (5.61 nA), and those with the cascode are recorded in the SG13G2 hand note (TAB hidden neuron, SG13G2: hand calculation, sections 9, 11 and 13). | covered on both kits |
| R2 | The I_hid swing ratio cannot fail | `ihidb` is a port of the schematic, and the dc post script (`goplin/analysis/post.py`, with the figures in `goplin/analysis/neuron.py`) divides the swing by `ihid + ihidb` at V_cm. `tests/test_analysis.py` holds a sigmoid that reaches 62 percent of its own tail and must read 0.62. | covered |
| R3 | A tapless bitcell can never pass on its own | The bitcell generator (`goplin/cells/sram_bitcell.py`) draws an n-well tie under the `vdd` rail and a substrate tie under the `vss` rail on the two edges that a mirrored row abuts, on SKY130 shape by shape and on SG13G2 beside the PCell devices, and the array (`goplin/cells/sram_array.py`, drawn with `goplin/primitives/tiled_array.py`) lays the tie strips of abutting rows onto each other. `signoff run signoff/weight_sram_sky130.toml` and `signoff run signoff/weight_sram_sg13g2.toml` pass drc, lvs and pex on the bitcell alone and on the 8x8 array. The fault bitcell_tie_deleted removes the n-well tie from the generator and is caught by Magic's nwell.4 on SKY130 and by LU.a on both SG13G2 cells, and `tests/test_sram_layout.py` checks on both kits that the ties sit on the edges and, on SG13G2, that the n-tap is the only tie of the well. | covered on both kits |
| R4 | The CI budget assumed 8 cores | The Makefile takes `-j` from `nproc` and runs the configurations one at a time below four cores. The 2-core time is measured with `taskset -c 0,1 .ci/run` on every configuration of both kits and given in section 3. | covered |
| R5 | A seeded study with parallel workers is not reproducible | `goplin/sizing/study.py` asks fixed batches of trials from one seeded TPE sampler, simulates each batch in a process pool and tells the results back in trial order, so the order in which the workers finish does not reach the sampler. `tests/test_sizing.py` runs a short study of three trials at tt in one batch on two workers for each kit, and compares the sizes and the ranking with the committed trial tables `tests/cases/sizing/KIT_trials.csv`. Its seed gives a ranking that differs from the trial order on both kits. | covered |
| R6 | Deleting a guard ring can go uncaught | The faults guard_ring_deleted (must fail drc) and p_ring_deleted (must fail the project's guard-ring rule) in `signoff/tab_neuron_sky130.toml` and `signoff/tab_neuron_sg13g2.toml`. The first is caught by Magic's nwell.4 on SKY130 and by LU.a on SG13G2, and the second by `make check-rings KITS=KIT`, which runs the rule `rules/guard_ring.py` on the built layouts of one kit. CI runs the rule on every built layout of both kits except sram_bitcell, sram_array_8x8 and the tiled_array tile, which are tied at their rails and not ringed by design. For those three the kit's well-tie and latch-up rules in drc stand in, and `make check-rings` prints a line naming each one it leaves out. Its tests in `tests/test_guard_ring_rule.py` hold cases of both kits. | covered |
| R7 | SG13G2 fingers can lose their contacts | The SG13G2 kit (`goplin/kits/sg13g2.py`) takes a finger width and a finger count, passes the total width to the PCell, and refuses a finger under 0.3 um off the 10 nm step, naming the device. `tests/test_kits.py` counts the diffusion contacts that the PCell draws for every source and drain region over eleven accepted sizes, and shows on the PCell alone that 0.49 um in 2 fingers and 0.98 um in 4 get no contacts and that 1.0 um in 3 fingers is drawn as 0.99 um. The SG13G2 bitcell's fingers are 0.3 and 0.6 um wide, and `tests/test_sram_layout.py` holds a bitcell size just past the contact rule, which must be refused. | covered |
| R8 | A MOS capacitor on SG13G2 leaks into the supply row | The averaging capacitor of both kits is a MIM (sky130_fd_pr__cap_mim_m3_1 and cap_cmim), drawn by `capacitor(layout, "mim", w, l)` over the device groups. The kits draw no MOS capacitor, so no gate leakage reaches `avg`. Any leakage would count in the supply row, which the study holds at ff_high and at ff, 85 °C and low supply. | covered, with no MOS capacitor drawn |
| R9 | The study's corners miss the crossings | The study simulates every trial at the five sign-off corners and at ss_cold (ss, -40 °C, low supply, the passives of ss_low) and ff_hot (ff, 85 °C, low supply, the passives of ff_high), which `tests/test_sizing.py` checks. Since finding R21 its constraints are held at the sign-off corners alone; among feasible trials one that also meets every row at the crossings ranks first, and the report's section on crossings lists each row that the chosen point misses there. The reports under `sizing/KIT/` give every row at all seven corners. On SG13G2 every trial misses the tail row at ff_hot, where the bottom diode sits below one thermal voltage. `make crossings` runs every row once outside CI at the two crossings and with the passives crossed against the transistors (`goplin/sizing/crossings.py`, `tests/test_crossings.py`, reports `sizing/KIT/crossings.md`). At the chosen sizes SKY130 meets every row at every crossing, and SG13G2 misses the tail row alone at ff_hot (7.387 nA on the extracted cell, 7.393 nA with the stacked reference diode of finding R35), which stands in `signoff/pending` as study:tab_neuron_sg13g2:crossings:ff_hot. | covered, SG13G2 misses the tail at ff_hot |
| R10 | The capacitor that the noise objective wants has no drawer and no room | Both kits have `capacitor(layout, "mim", w, l)`, with its size limits tested in `tests/test_kits.py`. The neuron generator centres the MIM over its groups and wires its plates to `avg` and `vss`, and the cell grows only where the MIM is larger than the groups, which `tests/test_tab_neuron.py` checks. A trial's area is the bounding box that the generator draws for it, MIM included. | covered |
| R11 | Model loading dominates a trial | Each trial runs one ngspice process per corner, which runs the operating point, the sigmoid sweep, the noise and the step together (`benches/tab_neuron/study.sp`). `tests/test_sizing.py` compares its figures at tt with the three sign-off benches run apart, within 0.2 percent, on both kits. | covered |
| R12 | The SRAM pattern test breaks the run budget | The pattern deck (`benches/weight_sram/pattern.sp`, generated by `benches/weight_sram/make_pattern.py`) runs 2 ns cycles, and its `tran 100p` lets ngspice step freely between the source edges up to 100 ps. On the extracted SKY130 array at tt it took 30 s on one core, against 58 s with the step capped at 20 ps, and the sampled bit-line differences of both runs agree within 0.35 mV. The same deck runs unchanged on SG13G2, where `signoff sim signoff/weight_sram_sg13g2.toml pattern --corner tt -j 1` on the extracted array took 51 s on one core. `tests/test_pattern_bench.py` checks that the committed deck is the generator's output. | covered on both kits |
| R13 | The fit error scores a fit that learns only the mean | The population post script (`goplin/analysis/tab_fit.py`, run after `benches/tab_neuron/population.sp`) prints `constant_fit_error` beside `square_fit_error` and `ladder_fit_error`, each case's error normalised by the target's spread about its mean, its largest output weight and the number of singular values kept. H⁺ drops singular values below 10⁻³ of the largest. `tests/test_tab_fit.py` holds a constant prediction that must read 0.532 on the grid, columns that span the target (near zero), a target orthogonal to every column (1), a singular value just above and just below the limit, the largest weight in both orders, and a comparison with numpy's least squares within 1 percent. Both sign-off runs print the figures for three draws on the extracted netlist. | covered on both kits |
| R14 | A noise-margin bench with two instances mixes two cells | `benches/weight_sram/snm.sp`, the same deck on both kits, holds one bitcell instance, whose `q` and `qb` are forced through 1 Ω and 10^12 Ω resistors that are altered between the sweeps. `tests/test_sram_analysis.py` reads the deck for the one instance and the alterations, and runs it on a SKY130 bitcell whose xpdl is made weaker: the upper-left read lobe, the state that xpdl holds, shrinks from 416.6 to 275.0 mV, and the curve qb = f(q), which holds no xpdl, stays within 1 mV of the symmetric cell's. The 30 mismatch samples of both sign-offs give unequal lobes in one run. The weaker-xpdl case is not run on SG13G2. | covered on both kits, one case listed as a miss in section 2 |
| R15 | The noise-margin extraction passes a butterfly with one lobe gone | `goplin/analysis/snm.py` counts where the two curves meet, and a butterfly with fewer than three meetings reads at most zero. Such a butterfly also prints both lobe figures at zero or less, because the open region past its one stable point is no lobe. `tests/test_sram_analysis.py` holds a single-crossing butterfly in both orientations, whose margin and both lobes must read zero or less, in the figures and in the printed output of the post script and of the snm command, beside a narrow third crossing that must read its 4.654 mV, and a hand-built butterfly whose lobes (553.787 and 901.509 mV) are matched within 1 uV, so a factor of √2 or a swapped lobe fails. A stable point on a rail sits on the end of the sweep, where the SG13G2 curves of one attempt differed by 1 uV of the same sign at both ends and were read as a lost lobe; points within 0.1 mV now count as a meeting, with cases just either side of that touch, residues of either sign in both orders, and that attempt's run kept as a test. | covered |
| R16 | A read that flips a cell can go unseen | The pattern bench writes each pattern row by row and reads every row twice before the next pattern, and both reads count in bits_checked (512 bits on both kits), which `tests/test_pattern_bench.py` checks. A probe with a read-marginal SKY130 cell, and the SG13G2 access_stronger fault whose read butterfly crosses once at ff_hot, showed that the test cannot see a symmetric cell at the edge of read stability (section 2). | covered, with the probe's finding in section 2 |
| R17 | The pattern runs of both weight stores do not fit the 2-core budget | With the four planted faults of each weight store, `taskset -c 0,1 signoff run signoff/weight_sram_sky130.toml -j 2` ran whole in 5 min 41 s on this machine, and `taskset -c 2,3 signoff run signoff/weight_sram_sg13g2.toml -j 2` in 7 min 52 s, at the same time on two other cores, both on the working tree that became commit 6b36c2c, against the 12 minutes allowed. The fault checks took 268 s and 365 s of them. Section 3 gives the CI times with both weight stores. | covered on both kits |
| R18 | A plain sg13_lv_nmos mirror cannot hold 5 nA at ff | Each tail copy of the SG13G2 neuron sits under an NMOS cascode whose gate is the stacked diode mcb over mb (`schematics/sg13g2/tab_neuron.spice`), drawn as a cascode group beside the bottom mirror (`goplin/primitives/cascode.py`). `tests/test_schematics.py` shows that the kits' schematics differ in model names, sizes and the four cascode devices alone. The copies read 0.999 to 1.035 of the reference at V_cm over the five corners (hand note, section 11.1), and 1.026 to 1.081 with the stacked reference diode of finding R35 (section 14), the stacked diode costs 9 mV of input range at ss_low (section 11.2), and the extracted cell meets tail_current at all five corners in the sign-off. At ff, 85 °C and 1.08 V the extracted tails read 7.387 nA at the sizes of the population study (section 13), and 7.393 nA with the stacked reference diode (section 14), so the crossing stays open. | covered at the sign-off corners, the fast and hot crossing open |
| R19 | The pattern test has no planted fault that breaks storage | The faults cell_stuck and wordline_bridge of `signoff/weight_sram_sky130.toml` and `signoff/weight_sram_sg13g2.toml` (`tests/faults/cell_stuck.patch`, `tests/faults/wordline_bridge.patch` and their `_sg13g2` twins) change the array schematic and the array generator alike, so lvs still matches, and each must fail spec:pattern_errors. cell_stuck draws the bitcell of row 2, column 5 with its left gate line on vdd, which holds q at 0. On SKY130 the pull-down's gate has no room for a contact of its own within the cell's pitch, so the left pull-up is gated by vdd with it, and SG13G2 plants the same fault. wordline_bridge joins the word line of row 4 to that of row 3 beside the array and moves the port wl4 to a stub that joins nothing. On the extracted faulted arrays, `signoff sim CONFIG pattern --corner C -j 1` read 4 of 512 bits wrong for the stuck cell and 64 for the bridge at each of the five corners on both kits, and the sign-off runs of both configurations catch both faults (section 3). With the faulted layout and the clean schematic lvs fails, which was run for the SKY130 bridge and the SG13G2 stuck cell. access_stronger stays a listed miss on both kits (section 2). | covered on both kits |
| R20 | The P-type neuron's current rows read the wrong pin | The P-type neuron and its benches are not built yet; they stand in `signoff/pending` under later blocks. | not yet covered |
| R21 | No SG13G2 trial can be feasible at the study's fast and hot corner | `goplin/sizing/study.py` holds the constraints at the five sign-off corners alone, simulates the crossings, ranks a feasible trial that also meets them ahead, takes the front of noise and fit error over the trials that meet every corner where any does and over the feasible trials otherwise, and lists the chosen point's misses there. `tests/test_sizing.py` checks that a miss at a crossing alone leaves a trial feasible, that the constraints are the sign-off violations, that a trial meeting the crossings ranks ahead in either storage order, that the report names a crossing miss, and that a trial without a sign-off corner is refused. | covered |
| R22 | A latch chain's static current at an operating point is the solver's starting state | The weight store's load bench (`benches/tab_row/load.sp`) writes all eight words before its first read and compares only bits read back after their own capture edge, so the power-up contents of the chain and the array are never counted. No test checks that ordering on its own. The row's operating point with node sets (row_dc) is not built yet and stands in `signoff/pending` as tab_row_sky130:spec:static_current. | covered for the load test, row_dc not yet built |
| R23 | The OWB's monotonicity rows cannot fail at the corners and cannot pass under mismatch | The output weight block is not built yet; it belongs to the TAB row, later:tab_row in `signoff/pending`. | not yet covered |
| R24 | The 16x16 array and the row break the 2-core budget | `signoff/tab_row_sky130.toml` runs the load bench at tt, ss_cold and ff_hot only, with the reason in the limits file, and both loader faults run at the same three corners. In `taskset -c 0,1 .ci/run` on a clean clone of commit 3a56a4e the configuration took 21 min 49 s (514 s for the rows, 794 s for the faults), so its nine load runs do not fit its 10-minute share on two cores; the CI times are in section 3. The 16x16 array and the row are not built yet (later:sram_array_16x16 and the tab_row_sky130 rows in `signoff/pending`). | covered for the weight store, over its share |
| R28 | The row's load row could not fail, and the transient rows broke the budget | `load_coverage` (at least 256 bits) stands beside `load_errors` for the weight store, and the post script (`goplin/analysis/load.py`) counts every scheduled bit, so a bench that compares nothing reads 0 bits and fails; `tests/test_load_bench.py` holds a missing and a truncated waveform and a garbled line, which must fail. The store's load is judged at tt, ss_cold and ff_hot. The row's own load and its row_dc are not built yet (tab_row_sky130:spec:row_load_errors, row_load_coverage and static_current in `signoff/pending`). | covered for the weight store |
| R30 | The row left the signed-off weight store unused | The cell `weight_store` (`goplin/cells/loader.py`) places the loader (`schematics/sky130/loader.spice`, an 11-stage chain of three address and eight data stages, write drivers, precharge of both lines, sense inverters and a 3-to-8 decoder) below the signed-off 8x8 array and joins them by the array's own bit-line, word-line and supply columns. `signoff run signoff/tab_row_sky130.toml` passes drc, lvs and pex on it and meets load_errors (0) and load_coverage (256) at tt, ss_cold and ff_hot on the extracted store, and the faults stage_transparent and decoder_alias are caught (datasheet, sections 4 and 7). | covered on SKY130 |
| R31 | The read's capture edge moves the word line | While `re` is high each address stage's selector takes its own output (xmx8 to xmx10 in `schematics/sky130/loader.spice`), so the address and the open word line hold through the capture edge. The load bench reads every word in two orders on the extracted store with 0 errors at the three corners, where a moving word line would copy one word into another. | covered |
| R32 | Eight precharge devices leave half the bit lines floating | Both lines of every pair are precharged (xprl and xprr of each column, sixteen devices) while `we` and `re` are low. During a write the undriven line of the pair is still released and is pulled to about 0 V by the cell's low node, and the precharge returns 0.1 ns before the word line falls; both are recorded in the datasheet, section 6, as open findings. | covered between operations, two findings open |
| R33 | A load test that reads each word once passes a read that overwrites another word | The load bench reads every word twice, in the orders 0 to 7 and 7 to 0, before the inverse pattern, and both passes count in bits_checked (256). `tests/test_load_bench.py` holds a word correct on the first read and wrong on the second, and checks that every word is read again after every other word's read. decoder_alias, which makes word 5 a copy of word 4, reads 16 bits wrong at each corner. | covered |
| R34 | The write-pulse probe under-loads the sign bit | `benches/tab_row/write_pulse.py` writes the sign cell through the loader with 75 and 114 fF on each of its storage nodes and finds 5.713 ns at ss_cold with 114 fF (shift-stage note, section 8). The load bench states a 12 ns `we` pulse, more than twice that. | covered |
| R35 | The supply row holds at every corner but not in every mismatch sample | Each neuron's reference diode is drawn as four units of the copy's own size, two in parallel over two (xmb1 to xmb4 on the middle net `nbm` in `schematics/KIT/tab_neuron.spice`, on SG13G2 under the stacked cascode), common-centroid among the copies in the tail group with a dummy at each row end (`goplin/primitives/current_mirror.py`, checked by `tests/test_primitives.py` and `tests/test_tab_neuron.py`). Over 100 samples at tt with seed 7331 on the extracted cells (`signoff sim signoff/tab_neuron_KIT.toml dc --corner tt --samples 100 --seed 7331`) the supply reads 14.99 to 28.44 nA on SKY130 and 15.62 to 26.45 nA on SG13G2, none over 30 nA, against 12.90 to 35.07 and 12.35 to 34.15 nA with the single diode. Both sign-offs now meet the stretch row supply_current_mismatch (largest of 30 samples 25.16 and 27.14 nA) and end with SIGNOFF PASS. The sizing study holds the supply on every neuron of its three population draws as a constraint with the supply row's margin (`goplin/sizing/trial.py`, `tests/test_sizing.py`), the population bench prints the largest supply of each draw, and the short CI study's trial tables carry it. The hand notes (TAB hidden neuron, hand calculation, section 12 on SKY130 and section 14 on SG13G2) give the ratio of the copies at the corners, which moves by -4 percent on SKY130 and +1 to +8 percent on SG13G2, and the spreads before and after. | covered on both kits |

## 2 Listed misses

The cases below fail and stay in the project as listed misses.

| case | what fails | why |
|---|---|---|
| `tests/test_sram_analysis.py::test_weak_pull_down_leaves_the_other_read_lobe` (strict xfail) | With xpdl made weaker, the lower-right read lobe grows from 416.6 to 443.3 mV instead of staying within 5 mV of the symmetric cell's | xpdl is also the pull-down of the inverter drawn as q = g(qb), and that curve bounds the lower-right lobe as well, so a weaker xpdl moves its switching point up. The expectation of the case does not hold for this change, and the case stays as written. |
| the fault access_stronger of `signoff/weight_sram_sky130.toml` | The fault is not caught by spec:pattern_errors | The faulted cell keeps a read noise margin of 69 to 155 mV at the five corners (bitcell sizing note, section 6), so its reads are correct. It stands in `signoff/pending`. |
| the fault access_stronger of `signoff/weight_sram_sg13g2.toml` | The fault is not caught by spec:pattern_errors | The faulted array reads back every bit at the five corners, although with its bit lines held at the supply the faulted cell has no read noise margin at ff_hot and 43 to 129 mV at the other corners (SG13G2 bitcell sizing note, sections 7 and 8). It stands in `signoff/pending`. |
| the population of the SKY130 sizing study, on the schematic | The schematic's fit errors are optimistic against the extracted netlist's (0.454, 0.395 and 0.491 against 0.463, 0.476 and 0.472 at the chosen point) | Each two-finger device of the SKY130 schematic is one instance with m = 2, so it draws the mismatch of one finger, about 1.4 times the spread of two fingers that the extracted netlist draws apart. SG13G2 scales the mismatch by m. Found by a probe of the diversity study, and no CI case holds it. |
| a probe of the pattern test with access devices at 3.36 um and pull-ups at 0.25 um, run once outside CI on the schematic array | No bit error at any corner, with 20 fF or 300 fF of bit-line load, although the read SNM reads 0 mV at tt, ff_hot and sf_cold | A symmetric cell falls back to its data when the bit line on its 0 side discharges first, so the pattern test sees a read flip only when the flip outruns the discharge. Read stability is covered by the noise-margin rows under mismatch. No CI case holds this probe. |
| `tests/test_tab_neuron.py::test_cascoded_schematic_carries_a_mim_that_fits_over_its_groups` (strict xfail) | The SG13G2 MIM stands 0.32 um above the device groups and sets the cell's height | The stacked reference diode of finding R35 widens the tail level by 3 um, so the sigmoid group stands beside the load and the groups end lower than the MIM that the study sized over the earlier arrangement. The cell measures 28.695 × 17.30 um (496.42 um²) against the limit of 600 um². An arrangement with the pairs on two levels keeps the MIM within the groups at 593.70 um². The case stays as written until the study is run on the new arrangement. |
| the run time of `signoff/tab_row_sky130.toml` on two cores | The configuration does not fit its 10-minute share | Its nine extracted load runs (three corners and two faults at three corners each) take about 250 s each on one thread, and the configuration took 21 min 49 s under `taskset -c 0,1`. Looser solver tolerances halve the time but read bits wrong that a run at trtol=1 reads right (datasheet of the weight store, section 4) |
| the weight store's write path, probed outside CI on the schematic | The undriven bit line of a written pair is pulled to about 0 V during the write, and the precharge returns 0.1 ns before the word line falls | The loaded sign cell then needs 5.71 ns of `we` at ss_cold; a driver of four fingers and a pull-up on the undriven line bring it to 2.40 ns in a probe (shift-stage note, section 8.4). The load bench holds 12 ns, and the circuit is not changed yet |
| the load bench with the clock's input edge at 2, 4 and 8 ns at every corner | Not run | Only the stage was run with slow input ramps (shift-stage note, section 7); a store deck at a 5 ns step lost the shifted word with 4 and 8 ns ramps at ss_cold, which the same deck at a 20 ps step did not, so the store-level study waits for solver settings checked at those edges |

Before the weight store, no case was listed as a miss. The one-pole time-constant comparison of `tests/test_crosscheck.py` was an expected failure while no capacitor sat at `avg`, because the mirror pole at `n1` was slower than the averaging pole. With the MIM of the sizing study the averaging pole dominates, the comparison reads 0.986 at tt on SKY130, and the case now passes as an ordinary test.

## 3 Runs

The CI times below were taken on this project's machine with `.ci/run` on two clean clones of commit 3a56a4e, each with an empty HOME, including the creation of the Python environment. The two runs were made at the same time, one under `taskset -c 2-7` and the other under `taskset -c 0,1`, so no run had all eight cores. Each run took seven configurations through sign-off, and both ended with exit 0.

| run | cores | wall time |
|---|---|---|
| `taskset -c 2-7 .ci/run` | 6 | 24 min 2 s |
| `taskset -c 0,1 .ci/run` | 2 | 47 min 2 s |

In the 2-core run `signoff/tab_row_sky130.toml` took 21 min 49 s of the total. Before the weight store, at commit b62fcf0, the runs took 11 min 30 s on eight cores and 26 min 50 s on two.
