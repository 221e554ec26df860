# TAB hidden neuron, SKY130

## 1 Design

The neuron is the NMOS weighted average circuit of the TAB followed by a sigmoid pair. Two NMOS input pairs share one PMOS mirror load, and the inverting input of each pair is tied to `avg`, so each pair is a unity-gain buffer and `avg` settles at the transconductance-weighted average of `vx` and `vy`. The sigmoid pair compares `avg` with `vsysoff` and sinks its two branch currents at `ihid` and `ihidb`. A diode takes the 5 nA reference at `ibias`, and three 1:1 copies feed the two buffer tails and the sigmoid tail. Mismatch of the buffer tails gives each neuron its own input weights, and offsets of the pairs give it its own midpoint. Every matched group is drawn common-centroid with dummies, so gradients add nothing to that spread. A MIM capacitor (sky130_fd_pr__cap_mim_m3_1) at `avg` lowers the noise, and it is placed over the device groups. The sizes come from the population study of the hand note (TAB hidden neuron, SKY130: hand calculation, section 11).

All figures below are from the extracted netlist (Magic extraction with wiring capacitance) of the sign-off run `signoff run signoff/tab_neuron_sky130.toml -j 4` on the tree of commit 8585b17, which ended with SIGNOFF PASS, unless another run is named.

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
| mb, mtx, mty, mts | nfet_01v8 | 0.57 | 0.54 | reference diode and the three tail copies |
| m1x, m2x, m1y, m2y | nfet_01v8 | 0.56 | 1.16 | input pairs of the two buffers |
| mp1, mp2 | pfet_01v8 | 0.52 | 0.59 | shared mirror load |
| m3a, m3b | nfet_01v8 | 0.44 | 0.15 | sigmoid pair |
| cavg | cap_mim_m3_1 | 15.7 | 22.2 | averaging capacitor, about 710 fF |

The cell measures 19.99 × 22.48 um (449.38 um²).

## 4 Specification

The rows of the specification at the five corners are given below. The supply is 1.8 V at tt, sf and fs, 1.62 V at ss_low with high passives and 1.98 V at ff_high with low passives, all at 27 °C.

| row | limit | tt | ss_low | ff_high | sf | fs | kind |
|---|---|---|---|---|---|---|---|
| supply_current (nA) | at most 30 | 20.06 | 19.62 | 20.49 | 20.37 | 19.75 | binding |
| tail_current (nA) | 4.5 to 5.5 | 5.019 | 4.875 | 5.165 | 5.122 | 4.917 | binding |
| avg_noise (mV) | at most 5 | 0.161 | 0.156 | 0.168 | 0.161 | 0.161 | binding |
| avg_tau (us) | at most 10 | 5.70 | 6.75 | 4.81 | 5.61 | 5.80 | binding |
| ihid_swing | at least 0.9 | 1.039 | 1.044 | 1.038 | 1.036 | 1.042 | binding |
| cell_area (um²) | at most 600 | 449.38 | | | | | binding |
| sigmoid_width (mV) | at most 250 | 171.3 | 159.6 | 175.9 | 169.3 | 173.7 | stretch |

The mismatch rows are taken at tt with the sign-off's fixed seeds, as the table below gives.

| row | samples | figure |
|---|---|---|
| midpoint_spread | 30 | 65.42 mV (sigma) |
| square_fit_error | 3 | 0.4626, 0.4759, 0.4721 |

## 5 Population

The population bench places 16 neurons, each with its own 5 nA reference and drain sources, and sweeps `vx` and `vy` together over a 16 by 16 grid of V_cm ± 0.3 V. The post script forms H from the `ihid` curves, scaled by the largest current of the population, and solves W = H⁺Y for Y = x² + y² on the training points (even index sum), with singular values under 10⁻³ of the largest dropped and no constant column. The error is the RMS of the test residual over the RMS of the target. In the first case every `vsysoff` sits at V_cm, and in the second the sigmoid of neuron k is offset by (k − 7.5) · 35 mV. The figures of the three draws are given below.

| draw | square_fit_error | normalised | largest weight | ladder_fit_error | normalised | largest weight |
|---|---|---|---|---|---|---|
| 1 | 0.4626 | 0.869 | 20.9 | 0.1065 | 0.200 | 7.5 |
| 2 | 0.4759 | 0.894 | 10.5 | 0.1070 | 0.201 | 19.8 |
| 3 | 0.4721 | 0.887 | 23.1 | 0.0814 | 0.153 | 3.3 |

The best constant reads 0.5323 on this grid, so the offset-free population learns a little more than the mean, and the offset ladder fits the target within about a tenth of its RMS.

The 16 tuning curves of draw 1 along the diagonal `vx` = `vy` are plotted below. They are drawn by `python -m goplin.analysis.tab_plots` from that draw's run folder of the sign-off run.

![Tuning curves of draw 1](tab_neuron_sky130_curves.png)

The target and the surface that the output weights of draw 1 give over the whole grid are plotted below, for the offset-free case.

![Target and fitted surface of draw 1](tab_neuron_sky130_surface.png)

The sizes were chosen from the front of noise and fit error of the sizing study (`python -m goplin.sizing.study --kit sky130`, report under sizing/sky130), plotted below. Its fit errors are simulated on the schematic.

![Front of noise and fit error](../sizing/sky130/front.png)

The schematic's two-finger devices are single instances with m = 2, which draw the mismatch of one finger, while the extracted netlist holds each finger with its own draw. The study's fit errors on the schematic (0.454, 0.395 and 0.491) are therefore optimistic against the signed-off ones. This stays open.

## 6 Corner crossings

Every row was run once outside CI on the extracted netlist at four crossings with `make crossings CROSSINGS_KIT=sky130` (report `sizing/sky130/crossings.md`). Every row is met, as the table below gives.

| row | limit | ss, −40 °C, 1.62 V | ff, 85 °C, 1.62 V | ss, low passives, 1.62 V | ff, high passives, 1.98 V |
|---|---|---|---|---|---|
| supply_current (nA) | at most 30 | 19.06 | 20.44 | 19.62 | 20.49 |
| tail_current (nA) | 4.5 to 5.5 | 4.686 | 5.146 | 4.875 | 5.165 |
| avg_noise (mV) | at most 5 | 0.136 | 0.188 | 0.169 | 0.154 |
| avg_tau (us) | at most 10 | 5.67 | 5.75 | 5.38 | 6.03 |
| ihid_swing | at least 0.9 | 1.058 | 1.032 | 1.044 | 1.038 |

## 7 Planted faults

The configuration plants three faults, as the table below gives.

| fault | change | must fail | result |
|---|---|---|---|
| tail_mirror_x4 | the tail copy of the x buffer four times wider | spec:supply_current | caught at tt (32.61 nA), ss_low (36.93 nA) and fs (40.46 nA); met at ff_high (29.25 nA) and sf (27.27 nA) |
| guard_ring_deleted | the n-tap ring of the PMOS load, the only tie of its well, left out | drc | caught |
| p_ring_deleted | the p-tap ring around the sigmoid pair left out | the project's guard-ring rule (`make check-rings`) | caught, GUARD RING FAIL |

The corner figures of tail_mirror_x4 are from `signoff run signoff/tab_neuron_sky130.toml --only faults -j 3` on the same tree.
