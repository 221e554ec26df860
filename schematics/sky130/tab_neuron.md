# TAB hidden neuron, SKY130: hand calculation

## 1 Design

The neuron is a weighted average circuit followed by a sigmoid pair. Two NMOS follower pairs (m1x/m2x on tail `sx`, m1y/m2y on tail `sy`) share the PMOS mirror mp1/mp2 and drive `avg`, which settles at the transconductance-weighted average of `vx` and `vy`. The sigmoid pair m3a/m3b on tail `ss` compares `avg` with `vsysoff` and sinks its two branch currents at `ihid` and `ihidb`. The diode mb takes the 5 nA reference at `ibias`, and mtx, mty and mts copy it 1:1 into the three tails. Sections 1 to 8 describe the hand-sized schematic, which carries no capacitor at `avg`, so its averaging node holds device capacitance only. The sizing study of section 9 replaced its sizes and added a MIM at `avg`, and the hand-sized schematic is kept as `sizing/sky130/hand_sized.spice`.

All numbers below are for the schematic at tt, 27 °C and 1.8 V, with `vx`, `vy` and `vsysoff` at V_cm = 0.9 V and `ihid`, `ihidb` held at 1.8 V, unless a corner is named.

## 2 Devices

The devices of the schematic are listed below. Every device is drawn in 2 fingers (m = 2), and widths are per finger.

| device | model | drain | gate | source | bulk | W (um) | L (um) | function |
|---|---|---|---|---|---|---|---|---|
| mb | nfet_01v8 | ibias | ibias | vss | vss | 1 | 2 | reference diode |
| mtx | nfet_01v8 | sx | ibias | vss | vss | 1 | 2 | tail of the x pair |
| mty | nfet_01v8 | sy | ibias | vss | vss | 1 | 2 | tail of the y pair |
| mts | nfet_01v8 | ss | ibias | vss | vss | 1 | 2 | tail of the sigmoid pair |
| m1x | nfet_01v8 | n1 | vx | sx | vss | 1 | 1 | x input |
| m2x | nfet_01v8 | avg | avg | sx | vss | 1 | 1 | x feedback |
| m1y | nfet_01v8 | n1 | vy | sy | vss | 1 | 1 | y input |
| m2y | nfet_01v8 | avg | avg | sy | vss | 1 | 1 | y feedback |
| mp1 | pfet_01v8 | n1 | n1 | vdd | vdd | 1 | 2 | mirror diode |
| mp2 | pfet_01v8 | avg | n1 | vdd | vdd | 1 | 2 | mirror output |
| m3a | nfet_01v8 | ihid | avg | ss | vss | 1 | 1 | sigmoid, `avg` side |
| m3b | nfet_01v8 | ihidb | vsysoff | ss | vss | 1 | 1 | sigmoid, `vsysoff` side |

The model names carry the prefix sky130_fd_pr__.

## 3 Operating point

The node voltages and currents at the mid-supply point are given below.

| quantity | value |
|---|---|
| V(avg) | 0.9012 V |
| V(sx), V(sy) | 0.4352 V |
| V(ss) | 0.4405 V |
| V(n1) | 1.0235 V |
| V(ibias) | 0.4060 V |
| I(mtx), I(mty) | 5.031 nA |
| I(mts) | 5.037 nA |
| I(m1x), I(m1y) | 2.514 nA |
| supply current (`vss` pin) | 20.12 nA |

The tails run 0.6 to 0.8 percent above the reference because their drains sit at 0.44 V against 0.41 V on the diode. The supply current is the reference plus the three tails, 4 × 5 nA.

## 4 Transconductance

Every input device runs in weak inversion, so its transconductance is g_m = I_b/(2nU_T), with I_b the tail current and U_T = 25.86 mV. The slope factor n is taken from the device's own subthreshold slope, in a DC sweep of the gate of a copy biased at the device's drain, source and bulk voltages and fitted within a factor of two of its operating current.

| device | n | I_b/(2nU_T) | g_m at the operating point |
|---|---|---|---|
| m1x | 1.334 | 72.9 nS | 73.0 nS |
| m1y | 1.334 | 72.9 nS | 73.0 nS |
| m3a | 1.329 | 73.3 nS | 74.7 nS |

Device m3a carries 2.563 nA, slightly more than half of its 5.037 nA tail, because `avg` sits 1.2 mV above `vsysoff`, so its g_m is 2 percent above the half-tail value. The operating-point g_m is read as `@m.xdut.xm1x.msky130_fd_pr__nfet_01v8[gm]`, the BSIM4 instance inside the kit's subcircuit wrapper. ngspice applies m = 2 to that instance, and the reported g_m, current and capacitances already include it.

## 5 Time constant

The pairs deliver g_m(v_in − v_avg)/2 on each side, one half directly into `avg` and the other half through the mirror, so the averaging node has the one-pole time constant T_a = C_avg/(g_m1 + g_m2) when the mirror is fast. The node capacitances are summed from the operating-point capacitances of each device, with every other node held still (BSIM4 intrinsic matrix plus overlap and junction capacitances).

| node | device contributions | total |
|---|---|---|
| avg | m2x 4.30 fF, m2y 4.30 fF, m3a 5.42 fF, mp2 0.45 fF | 14.46 fF |
| n1 | mp1 8.84 fF, mp2 11.00 fF, m1x 0.76 fF, m1y 0.76 fF | 21.35 fF |

With g_m1 + g_m2 = 146.0 nS, T_a = 0.099 us. The mirror pole is slower, T_m = C_n1/g_mp1 = 21.35 fF / 90.5 nS = 0.236 us, so it cannot be neglected here. The averaging node then follows (1 + sT_m/2)/(T_aT_m s² + (T_a + T_m/2)s + 1), whose 63 percent time is 0.146 us. The step bench reads 0.137 us, which is 0.93 of the two-pole value and 1.38 of the one-pole value.

A capacitor at `avg` makes the one-pole form exact. Adding 1 pF should raise the time constant by 1 pF/146.0 nS = 6.85 us, and a copy of the step bench with 1 pF at `avg` reads 6.78 us more. The 10 us row therefore allows about 1.45 pF at `avg` at tt, and slightly less at ss_low, where the tails run at 4.91 nA.

## 6 Sigmoid

An ideal weak-inversion pair splits its tail as 1/(1 + exp(−Δv/(nU_T))), so its 10 to 90 percent width is 2 ln 9 · nU_T = 151.1 mV with n = 1.329 of m3a. The dc bench reads 162.6 mV. The pair's tail rises as `ss` follows `avg` upward (`ihid + ihidb` is 5.29 nA at +0.3 V against 5.05 nA at V_cm), which moves the 90 percent point out, and the followers pass 0.99 of the input to `avg`. The same rise of the tail sets the swing ratio above 1 (1.046 at tt), because the largest `ihid` in the sweep exceeds `ihid + ihidb` at V_cm.

## 7 Noise

In weak inversion each device carries a current noise of 2qI_d. The tail noise divides equally between the two sides of each pair and cancels at `avg`, so the noise current into `avg` comes from m1x, m2x, m1y, m2y (2.5 nA each) and mp1, mp2 (5 nA each), 2q · 20 nA in all. Referred to `avg` through g_m1 + g_m2, the white density is 0.55 uV/√Hz, and over the one-pole bandwidth (g_m1 + g_m2)/(2πC_avg) = 1.6 MHz it integrates to 0.52 mV rms from 10 Hz to 1 MHz. The noise bench reads 0.76 mV. The difference is the peaking of the two-pole response of section 5, which lifts the output density from 0.65 uV/√Hz at 100 kHz to 0.82 uV/√Hz at 1 MHz in the spectrum of the bench's noise analysis. Flicker noise is small there, 0.08 mV rms from 10 Hz to 10 kHz.

## 8 Figures

The figures that the benches print on the schematic at the five corners of the specification are given below, from `signoff sim signoff/tab_neuron_sky130.toml dc --schematic` and the same command for `noise` and `step`, run from the project root.

| figure | tt | ss_low | ff_high | sf | fs | limit |
|---|---|---|---|---|---|---|
| dc.supply_current_na | 20.12 | 19.74 | 20.50 | 20.34 | 19.91 | at most 30 |
| dc.tail_current_na | 5.041 | 4.913 | 5.167 | 5.112 | 4.971 | 4.5 to 5.5 |
| dc.ihid_swing_ratio | 1.046 | 1.048 | 1.045 | 1.046 | 1.047 | at least 0.9 |
| dc.sigmoid_width_mv | 162.6 | 164.1 | 161.2 | 162.2 | 163.0 | at most 250 |
| dc.sigmoid_midpoint_mv | 2.14 | 3.24 | 1.15 | 2.53 | 1.77 | none |
| noise.avg_noise_mv | 0.764 | 0.779 | 0.749 | 0.755 | 0.772 | at most 5 |
| step.avg_tau_us | 0.137 | 0.146 | 0.128 | 0.132 | 0.141 | at most 10 |

The same dc command runs 30 mismatch samples at tt. The midpoint spread is 7.85 mV (sigma). In those samples the mean tail current ranges from 4.08 to 6.67 nA (sigma 0.62 nA), which is the spread that gives each neuron its own weights.

The comparisons of sections 4 to 6 are made by `python -m goplin.analysis.crosscheck`, which runs the bench decks through ngspice directly with the kit's combined model library at tt, one thread a run, in a temporary folder.

| comparison | simulated | hand calculation | ratio | accepted |
|---|---|---|---|---|
| supply current, 4 × 5 nA | 20.12 nA | 20 nA | 1.006 | within 10 % |
| g_m of m1x, I_b/(2nU_T) | 73.0 nS | 72.9 nS | 1.001 | within 10 % |
| g_m of m1y, I_b/(2nU_T) | 73.0 nS | 72.9 nS | 1.001 | within 10 % |
| τ, C_avg/(g_m1 + g_m2) | 0.137 us | 0.099 us | 1.379 | within 30 %, missed |
| τ, with the mirror pole | 0.137 us | 0.146 us | 0.933 | within 15 % |
| τ increase for 1 pF at `avg` | 6.78 us | 6.85 us | 0.989 | within 15 % |
| sigmoid width, 2 ln 9 · nU_T | 162.6 mV | 151.1 mV | 1.076 | within 15 % |

The one-pole comparison misses on the hand-sized schematic because of the mirror pole of section 5. On the sized schematic of section 9 the MIM makes the averaging pole dominant, and the same comparison holds. The other bounds allow for what each hand calculation leaves out, and each is well inside a factor of two. The tails may differ from the reference by the mirror's 10 percent. A device deep in weak inversion follows I_b/(2nU_T) to about a percent. The two-pole model holds `sx`, `ss` and the far side of each coupling capacitance still, which costs it under 10 percent here. The width carries the 5 percent rise of the sigmoid tail over the sweep and the 1 percent loss of the followers.

## 9 Sizing study

The sizes in `tab_neuron.spice` come from the sizing study (`python -m goplin.sizing.study --kit sky130`), whose report is `sizing/sky130/report.md`. It ran 160 trials in batches of 8 on 4 workers in 10.6 min, 15.1 trials per minute, with no failed trial and 96 trials meeting every row with margin at all seven corners. The first trial was the hand-sized point with the largest MIM that fits over its groups (15.9 × 22.5 um). Trial 140 was chosen, and `python -m goplin.sizing.apply --kit sky130 --write` wrote it into the schematic. The study was run again with its constraints held at the five sign-off corners alone and the crossings ranked but not binding (design review, section 5, finding R21), in 11.8 min on 4 workers. It drew the same 160 trials, found 97 feasible and 96 of them meeting every row at the crossings too, and chose trial 140 again, so the schematic and its sign-off are unchanged; `sizing/sky130/report.md` is that run's report.

The chosen sizes are listed below, against the hand-sized ones. Widths are per finger, and every device keeps 2 fingers.

| group | devices | hand-sized W/L (um) | chosen W/L (um) |
|---|---|---|---|
| input pairs | m1x, m2x, m1y, m2y | 1 / 1 | 1.87 / 1.97 |
| load | mp1, mp2 | 1 / 2 | 0.42 / 1.53 |
| tail mirror | mb, mtx, mty, mts | 1 / 2 | 0.94 / 0.68 |
| sigmoid pair | m3a, m3b | 1 / 1 | 2.35 / 0.49 |
| MIM at `avg` | xcavg | none | 18.4 × 24.8 |

The MIM sets the noise. At 925.6 fF (2 fF/um² × 18.55 × 24.95 um) it lowers the worst-corner noise on the schematic from 0.907 to 0.151 mV, and the time constant row bounds it, 7.92 us at ss_low on the schematic against the study's 8 us. The MIM is wider than the groups, so the cell grows from 463.68 to 579.84 um² (22.69 × 25.555 um). The short tail mirror raises the tails' mismatch, a sigma of 1.32 nA over 30 samples at tt on the schematic against 0.62 nA before, which widens the spread of the weights. The midpoint spread is 7.61 mV on the schematic.

`python -m goplin.sizing.gm_check --kit sky130` checks the chosen point at tt (report `sizing/sky130/gm_check.md`). Both input devices read g_m = 69.73 nS against I_b/(2nU_T) = 69.88 nS, a ratio of 0.998, with n = 1.398 and I_b = 5.055 nA. The step bench reads 6.793 us against C_avg/(g_m1 + g_m2) = 967.7 fF/139.5 nS = 6.939 us, a ratio of 0.979.

The extracted netlist, signed off by `signoff run signoff/tab_neuron_sky130.toml` with SIGNOFF PASS, gives the following figures.

| figure | tt | ss_low | ff_high | sf | fs | limit |
|---|---|---|---|---|---|---|
| dc.supply_current_na | 20.22 | 19.80 | 20.63 | 20.46 | 19.99 | at most 30 |
| dc.tail_current_na | 5.074 | 4.934 | 5.210 | 5.154 | 4.996 | 4.5 to 5.5 |
| dc.ihid_swing_ratio | 1.047 | 1.050 | 1.044 | 1.046 | 1.047 | at least 0.9 |
| dc.sigmoid_width_mv | 171.4 | 173.8 | 169.4 | 170.8 | 172.1 | at most 250 |
| noise.avg_noise_mv | 0.127 | 0.122 | 0.133 | 0.127 | 0.127 | at most 5 |
| step.avg_tau_us | 7.34 | 8.49 | 6.33 | 7.22 | 7.47 | at most 10 |

The cell area is 579.84 um² against 600, and the midpoint spread on the extracted netlist is 6.43 mV (sigma of 30 samples at tt). Extraction adds 7 percent to the time constant at ss_low (8.49 against 7.92 us), inside the study's 20 percent margin.
