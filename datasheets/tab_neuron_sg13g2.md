# TAB hidden neuron, SG13G2

## 1 Design

The neuron is the NMOS weighted average circuit of the TAB followed by a sigmoid pair, as on SKY130. Two NMOS input pairs share one PMOS mirror load, and the inverting input of each pair is tied to `avg`, so each pair is a unity-gain buffer and `avg` settles at the transconductance-weighted average of `vx` and `vy`. The sigmoid pair compares `avg` with `vsysoff` and sinks its two branch currents at `ihid` and `ihidb`. The 5 nA reference at `ibias` flows through a diode-connected cascode into the bottom diode, and each of the three tail copies sits under its own cascode, because a plain copy of the low-voltage diode follows its drain voltage at ff. The bottom diode is drawn as four units of the copy's own size, two in parallel over two, so its mismatch, which moves all three tails together, is half that of a copy. Every matched group is drawn common-centroid with dummies from the SG13_dev PCells. A MIM capacitor (cap_cmim) at `avg` lowers the noise and is placed over the device groups. The sizes come from the population study of the hand note (TAB hidden neuron, SG13G2: hand calculation, section 13), and the bottom diode from its section 14.

All figures below are from the extracted netlist (Magic extraction with wiring capacitance) of the sign-off run `signoff run signoff/tab_neuron_sg13g2.toml -j 2` on the tree of commit bc41dd8, which ended with SIGNOFF PASS, unless another run is named.

## 2 Ports

The ports are listed in the order of the subcircuit.

| port | direction | function |
|---|---|---|
| vdd | supply | 1.2 V |
| vss | ground | substrate and sources of the NMOS tails |
| vx | input | first voltage input |
| vy | input | second voltage input |
| vsysoff | input | systematic offset of the sigmoid |
| ibias | input | bias reference, 5 nA sunk into the stacked diodes |
| ihid | output | hidden-neuron current, sunk |
| ihidb | output | current of the other sigmoid branch, sunk |
| avg | output | averaging node, for monitoring |

## 3 Devices

The devices are listed below. Every transistor is drawn in 2 fingers, and widths are per finger.

| devices | model | W (um) | L (um) | function |
|---|---|---|---|---|
| mb1, mb2, mb3, mb4 | sg13_lv_nmos | 0.25 | 0.56 | bottom diode, mb1 and mb2 over mb3 and mb4 on the middle net `nbm` |
| mtx, mty, mts | sg13_lv_nmos | 0.25 | 0.56 | the three tail copies |
| mcb, mcx, mcy, mcs | sg13_lv_nmos | 0.16 | 1.26 | stacked diode and the three tail cascodes |
| m1x, m2x, m1y, m2y | sg13_lv_nmos | 0.23 | 0.51 | input pairs of the two buffers |
| mp1, mp2 | sg13_lv_pmos | 1.01 | 2.14 | shared mirror load |
| m3a, m3b | sg13_lv_nmos | 0.15 | 0.48 | sigmoid pair |
| cavg | cap_cmim | 20.0 | 16.1 | averaging capacitor, about 486 fF |

The cell measures 28.695 × 17.30 um (496.42 um²).

## 4 Specification

The rows of the specification at the five corners are given below. The supply is 1.2 V at tt, sf and fs, 1.08 V at ss_low with worst-case passives and 1.32 V at ff_high with best-case passives, all at 27 °C.

| row | limit | tt | ss_low | ff_high | sf | fs | kind |
|---|---|---|---|---|---|---|---|
| supply_current (nA) | at most 30 | 20.62 | 21.22 | 20.44 | 20.92 | 20.40 | binding |
| tail_current (nA) | 4.5 to 5.5 | 5.208 | 5.406 | 5.147 | 5.306 | 5.132 | binding |
| avg_noise (mV) | at most 5 | 0.181 | 0.175 | 0.187 | 0.181 | 0.181 | binding |
| avg_tau (us) | at most 10 | 3.05 | 3.19 | 2.79 | 2.98 | 3.10 | binding |
| ihid_swing | at least 0.9 | 1.003 | 1.004 | 1.005 | 1.003 | 1.003 | binding |
| cell_area (um²) | at most 600 | 496.42 | | | | | binding |
| sigmoid_width (mV) | at most 250 | 136.5 | 136.1 | 136.5 | 135.8 | 136.8 | stretch |

The mismatch rows are taken at tt with the sign-off's fixed seeds, as the table below gives.

| row | samples | figure |
|---|---|---|
| supply_current_mismatch | 30 | 14.65 to 27.14 nA, every sample met (at most 30) |
| midpoint_spread | 30 | 14.31 mV (sigma) |
| square_fit_error | 3 | 0.5232, 0.5345, 0.5311 |

## 5 Population

The population bench is the SKY130 deck, unchanged and fed from `{vdd}`. It places 16 neurons, each with its own 5 nA reference and drain sources, and sweeps `vx` and `vy` over a 16 by 16 grid of V_cm ± 0.3 V. The post script solves W = H⁺Y for Y = x² + y² on the training points (even index sum), with singular values under 10⁻³ of the largest dropped and no constant column, and scores the other points. In the first case every `vsysoff` sits at V_cm, and in the second the sigmoid of neuron k is offset by (k − 7.5) · 35 mV. The figures of the three draws are given below.

| draw | square_fit_error | normalised | largest weight | ladder_fit_error | normalised | largest weight |
|---|---|---|---|---|---|---|
| 1 | 0.5232 | 0.983 | 30.2 | 0.1436 | 0.270 | 11.1 |
| 2 | 0.5345 | 1.004 | 28.2 | 0.1529 | 0.287 | 7.9 |
| 3 | 0.5311 | 0.998 | 9.7 | 0.1184 | 0.222 | 11.4 |

The best constant reads 0.5323 on this grid. The offset-free population reads within 0.01 of it, because its midpoints spread by 14 to 19 mV against a sigmoid width of 136 mV, so it learns the mean alone. The offset ladder brings the error to 0.12 to 0.15. Before the sweeps the bench measures each neuron's supply current at V_cm, and the largest of the 16 reads 25.07, 24.20 and 29.00 nA in the three draws. The finger rows of this kit keep every length at 0.45 um or more, and no size in the study's ranges spreads the midpoints by more than about 20 mV (the hand note, section 12).

The 16 tuning curves of draw 1 along the diagonal `vx` = `vy` are plotted below. They are drawn by `python -m goplin.analysis.tab_plots` from that draw's run folder of the sign-off run.

![Tuning curves of draw 1](tab_neuron_sg13g2_curves.png)

The target and the surface that the output weights of draw 1 give over the whole grid are plotted below, for the offset-free case.

![Target and fitted surface of draw 1](tab_neuron_sg13g2_surface.png)

The sizes were chosen from the front of noise and fit error of the sizing study (`python -m goplin.sizing.study --kit sg13g2`, report under sizing/sg13g2), plotted below. Its fit errors are simulated on the schematic.

![Front of noise and fit error](../sizing/sg13g2/front.png)

## 6 Reference diode

The bottom diode is four units of the copy's size, two in parallel over two, under the cascode diode, so its threshold deviation, which moves the three tails together, is half that of a copy. Its lower units sit at about 20 mV on their drains and lose the drain-induced barrier lowering that the copies keep, so the tails read 1.0 to 8.4 percent higher than with a single diode, the most at ss_low, as the hand note explains (section 14.2). The spreads with the single diode (tree of commit 4bf9de9) and with the group (tree of commit bc41dd8) are given below.

| figure | single diode | group |
|---|---|---|
| supply current, 100 samples at tt, seed 7331 (nA) | 12.35 to 34.15, sigma 4.18, 2 over 30 | 15.62 to 26.45, sigma 2.65, none over 30 |
| mean tail current, the same samples (nA) | 2.45 to 9.72, sigma 1.39 | 3.54 to 7.15, sigma 0.88 |
| weight-ratio sigma, 30 samples, schematic | 0.392 | 0.345 |
| midpoint spread, the sign-off's 30 samples (mV) | 18.66 | 14.31 |
| square fit error, draws 1 to 3 | 0.5363, 0.5257, 0.5404 | 0.5232, 0.5345, 0.5311 |
| ladder fit error, draws 1 to 3 | 0.1631, 0.1062, 0.1671 | 0.1436, 0.1529, 0.1184 |

The 100 samples are `signoff sim signoff/tab_neuron_sg13g2.toml dc --corner tt --samples 100 --seed 7331` on the extracted cell, the weight ratio is that of `python -m goplin.sizing.diversity` on the schematic, and the other rows are the sign-off's. The weight-ratio sigma and the midpoint spread fall by 12 and 23 percent because the added devices give every sample other random numbers. With the units drawn last in a probe copy of the schematic, so the other devices keep their draws, both sigmas equal the single diode's, and over ten draws the fit errors average the same with either diode (hand note, section 14.3). In those ten population draws on the extracted cell, one neuron of 160 reads a supply of 32.15 nA, so the supply still passes 30 nA in rare samples beyond the 30 that the specification takes.

## 7 Corner crossings

Every row was run once outside CI on the extracted netlist at four crossings with `make crossings CROSSINGS_KIT=sg13g2` (report `sizing/sg13g2/crossings.md`), as the table below gives.

| row | limit | ss, −40 °C, 1.08 V | ff, 85 °C, 1.08 V | ss, best-case passives, 1.08 V | ff, worst-case passives, 1.32 V |
|---|---|---|---|---|---|
| supply_current (nA) | at most 30 | 21.11 | 27.18 | 21.22 | 20.44 |
| tail_current (nA) | 4.5 to 5.5 | 5.370 | **7.393, missed** | 5.406 | 5.147 |
| avg_noise (mV) | at most 5 | 0.154 | 0.199 | 0.189 | 0.173 |
| avg_tau (us) | at most 10 | 2.47 | 2.15 | 2.66 | 3.35 |
| ihid_swing | at least 0.9 | 1.065 | 1.017 | 1.004 | 1.005 |

At ff, 85 °C and 1.08 V the bottom diode group sits at 22.4 mV, below one thermal voltage (30.9 mV), with its middle node at 9.4 mV, and the drains of the copies at 42.3 mV, so each copy follows its own drain voltage and the tail row is missed. The miss stays open in the project's list of open items.

## 8 Planted faults

The configuration plants three faults, as the table below gives.

| fault | change | must fail | result |
|---|---|---|---|
| tail_mirror_x4 | the bottom device of the x tail four times wider | spec:supply_current | caught at tt (30.70 nA), ss_low (43.74 nA) and sf (36.27 nA); met at fs (26.50 nA) and ff_high (23.65 nA) |
| guard_ring_deleted | the n-tap ring of the PMOS load, the only tie of its well, left out | drc | caught |
| p_ring_deleted | the p-tap ring around the sigmoid pair left out | the project's guard-ring rule (`make check-rings`) | caught, GUARD RING FAIL |

The corner figures of tail_mirror_x4 are from that fault's run in the same sign-off run.
