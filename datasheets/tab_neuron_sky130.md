# TAB hidden neuron, SKY130

## 1 Design

The neuron is the NMOS weighted average circuit of the TAB followed by a sigmoid pair. Two NMOS input pairs share one PMOS mirror load, and the inverting input of each pair is tied to `avg`, so each pair is a unity-gain buffer and `avg` settles at the transconductance-weighted average of `vx` and `vy`. The sigmoid pair compares `avg` with `vsysoff` and sinks its two branch currents at `ihid` and `ihidb`. A reference diode takes the 5 nA reference at `ibias`, and three 1:1 copies feed the two buffer tails and the sigmoid tail. The diode is drawn as four units of the copy's own size, two in parallel over two, so its mismatch, which moves all three tails together, is half that of a copy. Mismatch of the buffer tails gives each neuron its own input weights, and offsets of the pairs give it its own midpoint. Every matched group is drawn common-centroid with dummies, so gradients add nothing to that spread. A MIM capacitor (sky130_fd_pr__cap_mim_m3_1) at `avg` lowers the noise, and it is placed over the device groups. The sizes come from the population study of the hand note (TAB hidden neuron, SKY130: hand calculation, section 11), and the reference diode from its section 12.

All figures below are from the extracted netlist (Magic extraction with wiring capacitance) of the sign-off run `signoff run signoff/tab_neuron_sky130.toml -j 2` on the tree of commit bc41dd8, which ended with SIGNOFF PASS, unless another run is named.

## 2 Ports

The ports are listed in the order of the subcircuit.

| port | direction | function |
|---|---|---|
| vdd | supply | 1.8 V |
| vss | ground | substrate and sources of the NMOS tails |
| vx | input | first voltage input |
| vy | input | second voltage input |
| vsysoff | input | systematic offset of the sigmoid |
| ibias | input | bias reference, 5 nA sunk into the diode |
| ihid | output | hidden-neuron current, sunk |
| ihidb | output | current of the other sigmoid branch, sunk |
| avg | output | averaging node, for monitoring |

## 3 Devices

The devices are listed below. Every transistor is drawn in 2 fingers, and widths are per finger. The model names carry the prefix sky130_fd_pr__.

| devices | model | W (um) | L (um) | function |
|---|---|---|---|---|
| mb1, mb2, mb3, mb4 | nfet_01v8 | 0.57 | 0.54 | reference diode, mb1 and mb2 over mb3 and mb4 on the middle net `nbm` |
| mtx, mty, mts | nfet_01v8 | 0.57 | 0.54 | the three tail copies |
| m1x, m2x, m1y, m2y | nfet_01v8 | 0.56 | 1.16 | input pairs of the two buffers |
| mp1, mp2 | pfet_01v8 | 0.52 | 0.59 | shared mirror load |
| m3a, m3b | nfet_01v8 | 0.44 | 0.15 | sigmoid pair |
| cavg | cap_mim_m3_1 | 15.7 | 22.2 | averaging capacitor, about 710 fF |

The cell measures 20.49 × 22.605 um (463.18 um²).

## 4 Specification

The rows of the specification at the five corners are given below. The supply is 1.8 V at tt, sf and fs, 1.62 V at ss_low with high passives and 1.98 V at ff_high with low passives, all at 27 °C.

| row | limit | tt | ss_low | ff_high | sf | fs | kind |
|---|---|---|---|---|---|---|---|
| supply_current (nA) | at most 30 | 19.43 | 18.98 | 19.85 | 19.65 | 19.20 | binding |
| tail_current (nA) | 4.5 to 5.5 | 4.809 | 4.661 | 4.951 | 4.883 | 4.734 | binding |
| avg_noise (mV) | at most 5 | 0.161 | 0.155 | 0.168 | 0.160 | 0.161 | binding |
| avg_tau (us) | at most 10 | 5.94 | 7.04 | 5.00 | 5.87 | 6.00 | binding |
| ihid_swing | at least 0.9 | 1.039 | 1.043 | 1.038 | 1.036 | 1.042 | binding |
| cell_area (um²) | at most 600 | 463.18 | | | | | binding |
| sigmoid_width (mV) | at most 250 | 171.2 | 159.4 | 175.8 | 169.2 | 173.5 | stretch |

The mismatch rows are taken at tt with the sign-off's fixed seeds, as the table below gives.

| row | samples | figure |
|---|---|---|
| supply_current_mismatch | 30 | 14.12 to 25.16 nA, every sample met (at most 30) |
| midpoint_spread | 30 | 55.53 mV (sigma) |
| square_fit_error | 3 | 0.4395, 0.4946, 0.4748 |

## 5 Population

The population bench places 16 neurons, each with its own 5 nA reference and drain sources, and sweeps `vx` and `vy` together over a 16 by 16 grid of V_cm ± 0.3 V. The post script forms H from the `ihid` curves, scaled by the largest current of the population, and solves W = H⁺Y for Y = x² + y² on the training points (even index sum), with singular values under 10⁻³ of the largest dropped and no constant column. The error is the RMS of the test residual over the RMS of the target. In the first case every `vsysoff` sits at V_cm, and in the second the sigmoid of neuron k is offset by (k − 7.5) · 35 mV. The figures of the three draws are given below.

| draw | square_fit_error | normalised | largest weight | ladder_fit_error | normalised | largest weight |
|---|---|---|---|---|---|---|
| 1 | 0.4395 | 0.826 | 11.7 | 0.1757 | 0.330 | 19.4 |
| 2 | 0.4946 | 0.929 | 12.2 | 0.1734 | 0.326 | 4.9 |
| 3 | 0.4748 | 0.892 | 10.8 | 0.1695 | 0.318 | 9.6 |

The best constant reads 0.5323 on this grid, so the offset-free population learns a little more than the mean, and the offset ladder fits the target within about a sixth of its RMS. Before the sweeps the bench measures each neuron's supply current at V_cm, and the largest of the 16 reads 23.94, 22.89 and 23.85 nA in the three draws.

The 16 tuning curves of draw 1 along the diagonal `vx` = `vy` are plotted below. They are drawn by `python -m goplin.analysis.tab_plots` from that draw's run folder of the sign-off run.

![Tuning curves of draw 1](tab_neuron_sky130_curves.png)

The target and the surface that the output weights of draw 1 give over the whole grid are plotted below, for the offset-free case.

![Target and fitted surface of draw 1](tab_neuron_sky130_surface.png)

The sizes were chosen from the front of noise and fit error of the sizing study (`python -m goplin.sizing.study --kit sky130`, report under sizing/sky130), plotted below. Its fit errors are simulated on the schematic.

![Front of noise and fit error](../sizing/sky130/front.png)

The schematic's two-finger devices are single instances with m = 2, which draw the mismatch of one finger, while the extracted netlist holds each finger with its own draw. The study's fit errors on the schematic (0.454, 0.395 and 0.491) are therefore optimistic against the signed-off ones. This stays open.

## 6 Reference diode

The reference diode is four units of the copy's size, two in parallel over two, so its threshold deviation, which moves the three tails together, is half that of a copy. At the corners it carries its 5 nA at 1.6 to 1.9 mV less gate voltage than one unit, so the tails read 3.8 to 4.7 percent lower than with a single diode, as the hand note explains (section 12.2). The spreads with the single diode (tree of commit 4bf9de9) and with the group (tree of commit bc41dd8) are given below.

| figure | single diode | group |
|---|---|---|
| supply current, 100 samples at tt, seed 7331 (nA) | 12.90 to 35.07, sigma 4.35, 6 over 30 | 14.99 to 28.44, sigma 2.37, none over 30 |
| mean tail current, the same samples (nA) | 2.63 to 10.02, sigma 1.45 | 3.33 to 7.81, sigma 0.79 |
| weight-ratio sigma, 30 samples, schematic | 0.486 | 0.394 |
| midpoint spread, the sign-off's 30 samples (mV) | 65.42 | 55.53 |
| square fit error, draws 1 to 3 | 0.4626, 0.4759, 0.4721 | 0.4395, 0.4946, 0.4748 |
| ladder fit error, draws 1 to 3 | 0.1065, 0.1070, 0.0814 | 0.1757, 0.1734, 0.1695 |

The 100 samples are `signoff sim signoff/tab_neuron_sky130.toml dc --corner tt --samples 100 --seed 7331` on the extracted cell, the weight ratio is that of `python -m goplin.sizing.diversity` on the schematic, and the other rows are the sign-off's. The weight-ratio sigma and the midpoint spread fall by 19 and 15 percent, and the ladder fit errors rise, because the added devices give every sample other random numbers. With the units drawn last in a probe copy of the schematic, so the other devices keep their draws, the weight-ratio and midpoint sigmas equal the single diode's to three digits, and over ten draws the fit errors average the same with either diode (hand note, section 12.3).

## 7 Corner crossings

Every row was run once outside CI on the extracted netlist at four crossings with `make crossings CROSSINGS_KIT=sky130` (report `sizing/sky130/crossings.md`). Every row is met, as the table below gives.

| row | limit | ss, −40 °C, 1.62 V | ff, 85 °C, 1.62 V | ss, low passives, 1.62 V | ff, high passives, 1.98 V |
|---|---|---|---|---|---|
| supply_current (nA) | at most 30 | 18.90 | 19.46 | 18.98 | 19.85 |
| tail_current (nA) | 4.5 to 5.5 | 4.633 | 4.818 | 4.661 | 4.951 |
| avg_noise (mV) | at most 5 | 0.136 | 0.188 | 0.169 | 0.153 |
| avg_tau (us) | at most 10 | 5.73 | 6.12 | 5.62 | 6.27 |
| ihid_swing | at least 0.9 | 1.058 | 1.032 | 1.043 | 1.038 |

## 8 Planted faults

The configuration plants three faults, as the table below gives.

| fault | change | must fail | result |
|---|---|---|---|
| tail_mirror_x4 | the tail copy of the x buffer four times wider | spec:supply_current | caught at tt (31.43 nA), ss_low (35.51 nA) and fs (39.12 nA); met at ff_high (28.23 nA) and sf (26.21 nA) |
| guard_ring_deleted | the n-tap ring of the PMOS load, the only tie of its well, left out | drc | caught |
| p_ring_deleted | the p-tap ring around the sigmoid pair left out | the project's guard-ring rule (`make check-rings`) | caught, GUARD RING FAIL |

The corner figures of tail_mirror_x4 are from that fault's run in the same sign-off run.
