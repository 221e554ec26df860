# TAB hidden neuron, SG13G2

## 1 Design

The neuron is the NMOS weighted average circuit of the TAB followed by a sigmoid pair, as on SKY130. Two NMOS input pairs share one PMOS mirror load, and the inverting input of each pair is tied to `avg`, so each pair is a unity-gain buffer and `avg` settles at the transconductance-weighted average of `vx` and `vy`. The sigmoid pair compares `avg` with `vsysoff` and sinks its two branch currents at `ihid` and `ihidb`. The 5 nA reference at `ibias` flows through a diode-connected cascode into the bottom diode, and each of the three tail copies sits under its own cascode, because a plain copy of the low-voltage diode follows its drain voltage at ff. Every matched group is drawn common-centroid with dummies from the SG13_dev PCells. A MIM capacitor (cap_cmim) at `avg` lowers the noise and is placed over the device groups. The sizes come from the population study of the hand note (TAB hidden neuron, SG13G2: hand calculation, section 13).

All figures below are from the extracted netlist (Magic extraction with wiring capacitance) of the sign-off run `signoff run signoff/tab_neuron_sg13g2.toml -j 3` on the tree of commit 8585b17, which ended with SIGNOFF PASS, unless another run is named.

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
| mb, mtx, mty, mts | sg13_lv_nmos | 0.25 | 0.56 | bottom diode and the three tail copies |
| mcb, mcx, mcy, mcs | sg13_lv_nmos | 0.16 | 1.26 | stacked diode and the three tail cascodes |
| m1x, m2x, m1y, m2y | sg13_lv_nmos | 0.23 | 0.51 | input pairs of the two buffers |
| mp1, mp2 | sg13_lv_pmos | 1.01 | 2.14 | shared mirror load |
| m3a, m3b | sg13_lv_nmos | 0.15 | 0.48 | sigmoid pair |
| cavg | cap_cmim | 20.0 | 16.1 | averaging capacitor, about 486 fF |

The cell measures 25.695 × 21.17 um (543.96 um²).

## 4 Specification

The rows of the specification at the five corners are given below. The supply is 1.2 V at tt, sf and fs, 1.08 V at ss_low with worst-case passives and 1.32 V at ff_high with best-case passives, all at 27 °C.

| row | limit | tt | ss_low | ff_high | sf | fs | kind |
|---|---|---|---|---|---|---|---|
| supply_current (nA) | at most 30 | 20.03 | 19.96 | 20.29 | 20.01 | 20.07 | binding |
| tail_current (nA) | 4.5 to 5.5 | 5.010 | 4.988 | 5.095 | 5.002 | 5.023 | binding |
| avg_noise (mV) | at most 5 | 0.181 | 0.175 | 0.187 | 0.181 | 0.181 | binding |
| avg_tau (us) | at most 10 | 3.16 | 3.45 | 2.81 | 3.15 | 3.16 | binding |
| ihid_swing | at least 0.9 | 1.003 | 1.004 | 1.005 | 1.003 | 1.003 | binding |
| cell_area (um²) | at most 600 | 543.96 | | | | | binding |
| sigmoid_width (mV) | at most 250 | 136.5 | 136.1 | 136.4 | 135.7 | 136.8 | stretch |

The mismatch rows are taken at tt with the sign-off's fixed seeds, as the table below gives.

| row | samples | figure |
|---|---|---|
| midpoint_spread | 30 | 18.66 mV (sigma) |
| square_fit_error | 3 | 0.5363, 0.5257, 0.5404 |

## 5 Population

The population bench is the SKY130 deck, unchanged and fed from `{vdd}`. It places 16 neurons, each with its own 5 nA reference and drain sources, and sweeps `vx` and `vy` over a 16 by 16 grid of V_cm ± 0.3 V. The post script solves W = H⁺Y for Y = x² + y² on the training points (even index sum), with singular values under 10⁻³ of the largest dropped and no constant column, and scores the other points. In the first case every `vsysoff` sits at V_cm, and in the second the sigmoid of neuron k is offset by (k − 7.5) · 35 mV. The figures of the three draws are given below.

| draw | square_fit_error | normalised | largest weight | ladder_fit_error | normalised | largest weight |
|---|---|---|---|---|---|---|
| 1 | 0.5363 | 1.008 | 19.1 | 0.1631 | 0.306 | 15.8 |
| 2 | 0.5257 | 0.988 | 12.7 | 0.1062 | 0.199 | 8.0 |
| 3 | 0.5404 | 1.015 | 17.4 | 0.1671 | 0.314 | 4.8 |

The best constant reads 0.5323 on this grid. The offset-free population reads within 0.01 of it, because its midpoints spread by 18.66 mV against a sigmoid width of 136 mV, so it learns the mean alone. The offset ladder brings the error to 0.11 to 0.17. The finger rows of this kit keep every length at 0.45 um or more, and no size in the study's ranges spreads the midpoints by more than about 20 mV (the hand note, section 12).

The 16 tuning curves of draw 1 along the diagonal `vx` = `vy` are plotted below. They are drawn by `python -m goplin.analysis.tab_plots` from that draw's run folder of the sign-off run.

![Tuning curves of draw 1](tab_neuron_sg13g2_curves.png)

The target and the surface that the output weights of draw 1 give over the whole grid are plotted below, for the offset-free case.

![Target and fitted surface of draw 1](tab_neuron_sg13g2_surface.png)

The sizes were chosen from the front of noise and fit error of the sizing study (`python -m goplin.sizing.study --kit sg13g2`, report under sizing/sg13g2), plotted below. Its fit errors are simulated on the schematic.

![Front of noise and fit error](../sizing/sg13g2/front.png)

## 6 Corner crossings

Every row was run once outside CI on the extracted netlist at four crossings with `make crossings CROSSINGS_KIT=sg13g2` (report `sizing/sg13g2/crossings.md`), as the table below gives.

| row | limit | ss, −40 °C, 1.08 V | ff, 85 °C, 1.08 V | ss, best-case passives, 1.08 V | ff, worst-case passives, 1.32 V |
|---|---|---|---|---|---|
| supply_current (nA) | at most 30 | 19.20 | 27.16 | 19.97 | 20.29 |
| tail_current (nA) | 4.5 to 5.5 | 4.734 | **7.387, missed** | 4.988 | 5.095 |
| avg_noise (mV) | at most 5 | 0.155 | 0.200 | 0.189 | 0.173 |
| avg_tau (us) | at most 10 | 2.81 | 2.14 | 2.87 | 3.38 |
| ihid_swing | at least 0.9 | 1.062 | 1.017 | 1.004 | 1.005 |

At ff, 85 °C and 1.08 V the reference diode sits at 22.4 mV, below one thermal voltage (30.9 mV), and the drains of the copies at 42.3 mV, so each copy follows its own drain voltage and the tail row is missed. The miss stays open in the project's list of open items.

## 7 Planted faults

The configuration plants three faults, as the table below gives.

| fault | change | must fail | result |
|---|---|---|---|
| tail_mirror_x4 | the bottom device of the x tail four times wider | spec:supply_current | caught at ss_low (40.79 nA) and sf (34.50 nA); met at tt (29.74 nA), fs (26.05 nA) and ff_high (23.46 nA) |
| guard_ring_deleted | the n-tap ring of the PMOS load, the only tie of its well, left out | drc | caught |
| p_ring_deleted | the p-tap ring around the sigmoid pair left out | the project's guard-ring rule (`make check-rings`) | caught, GUARD RING FAIL |
