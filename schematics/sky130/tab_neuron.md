# TAB hidden neuron, SKY130: hand calculation

## 1 Design

The neuron is a weighted average circuit followed by a sigmoid pair. Two NMOS follower pairs (m1x/m2x on tail `sx`, m1y/m2y on tail `sy`) share the PMOS mirror mp1/mp2 and drive `avg`, which settles at the transconductance-weighted average of `vx` and `vy`. The sigmoid pair m3a/m3b on tail `ss` compares `avg` with `vsysoff` and sinks its two branch currents at `ihid` and `ihidb`. The diode mb takes the 5 nA reference at `ibias`, and mtx, mty and mts copy it 1:1 into the three tails. Sections 1 to 8 describe the hand-sized schematic, which carries no capacitor at `avg`, so its averaging node holds device capacitance only. The noise-only sizing study of section 9 replaced its sizes and added a MIM at `avg`, the population study of section 11 replaced them again, section 12 draws the reference diode as four units of the copy's size, and the hand-sized schematic is kept as `sizing/sky130/hand_sized.spice`.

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

## 9 Noise-only sizing study

The earlier sizes of `tab_neuron.spice`, kept in `sizing/sky130/earlier.spice`, came from the sizing study with the noise as its only objective (`python -m goplin.sizing.study --kit sky130` as it stood then). Its report has since been replaced by that of the population study of section 11. It ran 160 trials in batches of 8 on 4 workers in 10.6 min, 15.1 trials per minute, with no failed trial and 96 trials meeting every row with margin at all seven corners. The first trial was the hand-sized point with the largest MIM that fits over its groups (15.9 × 22.5 um). Trial 140 was chosen, and `python -m goplin.sizing.apply --kit sky130 --write` wrote it into the schematic. The study was run again with its constraints held at the five sign-off corners alone and the crossings ranked but not binding (design review, section 5, finding R21), in 11.8 min on 4 workers. It drew the same 160 trials, found 97 feasible and 96 of them meeting every row at the crossings too, and chose trial 140 again, so the schematic and its sign-off were unchanged.

The chosen sizes are listed below, against the hand-sized ones. Widths are per finger, and every device keeps 2 fingers.

| group | devices | hand-sized W/L (um) | chosen W/L (um) |
|---|---|---|---|
| input pairs | m1x, m2x, m1y, m2y | 1 / 1 | 1.87 / 1.97 |
| load | mp1, mp2 | 1 / 2 | 0.42 / 1.53 |
| tail mirror | mb, mtx, mty, mts | 1 / 2 | 0.94 / 0.68 |
| sigmoid pair | m3a, m3b | 1 / 1 | 2.35 / 0.49 |
| MIM at `avg` | xcavg | none | 18.4 × 24.8 |

The MIM sets the noise. At 925.6 fF (2 fF/um² × 18.55 × 24.95 um) it lowers the worst-corner noise on the schematic from 0.907 to 0.151 mV, and the time constant row bounds it, 7.92 us at ss_low on the schematic against the study's 8 us. The MIM is wider than the groups, so the cell grows from 463.68 to 579.84 um² (22.69 × 25.555 um). The short tail mirror raises the tails' mismatch, a sigma of 1.32 nA over 30 samples at tt on the schematic against 0.62 nA before, which widens the spread of the weights. The midpoint spread is 7.61 mV on the schematic.

`python -m goplin.sizing.gm_check --kit sky130` checked that point at tt. Both input devices read g_m = 69.73 nS against I_b/(2nU_T) = 69.88 nS, a ratio of 0.998, with n = 1.398 and I_b = 5.055 nA. The step bench reads 6.793 us against C_avg/(g_m1 + g_m2) = 967.7 fF/139.5 nS = 6.939 us, a ratio of 0.979.

The extracted netlist of that point, signed off by `signoff run signoff/tab_neuron_sky130.toml` with SIGNOFF PASS, gave the following figures.

| figure | tt | ss_low | ff_high | sf | fs | limit |
|---|---|---|---|---|---|---|
| dc.supply_current_na | 20.22 | 19.80 | 20.63 | 20.46 | 19.99 | at most 30 |
| dc.tail_current_na | 5.074 | 4.934 | 5.210 | 5.154 | 4.996 | 4.5 to 5.5 |
| dc.ihid_swing_ratio | 1.047 | 1.050 | 1.044 | 1.046 | 1.047 | at least 0.9 |
| dc.sigmoid_width_mv | 171.4 | 173.8 | 169.4 | 170.8 | 172.1 | at most 250 |
| noise.avg_noise_mv | 0.127 | 0.122 | 0.133 | 0.127 | 0.127 | at most 5 |
| step.avg_tau_us | 7.34 | 8.49 | 6.33 | 7.22 | 7.47 | at most 10 |

The cell area is 579.84 um² against 600, and the midpoint spread on the extracted netlist is 6.43 mV (sigma of 30 samples at tt). Extraction adds 7 percent to the time constant at ss_low (8.49 against 7.92 us), inside the study's 20 percent margin.

## 10 Diversity

The fit of x² + y² needs tuning curves whose midpoints spread across the input range, because the target is even about the centre of the grid and a sigmoid centred there adds only a constant and an odd part, so a spread of the weights alone does not help it.

Each row below was measured by `.venv/bin/python -m goplin.sizing.diversity --kit sky130 --schematic FILE --label NAME`, run from the project root, with the settings given below the table. Every run works on the schematic netlist, three ngspice processes at a time. The weight ratio is the drain current of mtx over that of mty at the operating point with `vx`, `vy` and `vsysoff` at V_cm, read from the BSIM4 instance inside each kit subcircuit. The ratio and the sigmoid midpoint of the dc bench's sweep are taken at tt over 30 mismatch samples with the sign-off's seeds 1 to 30, and both sigmas use n − 1. The fit errors are those of the whole population bench at tt for mismatch draws 1 to 3. The binding rows are simulated at the five sign-off corners by the sizing study's trial evaluation, and the least-margin row is the one whose worst value lies closest to its bound less the study's margin, or furthest past it. The area is that row's only value and is marked (layout).

The figures of each sizing are given in the following table. Sizes are finger widths and lengths in um, with two fingers a device, and every variant starts from the schematic as signed off before the population study (`sizing/sky130/earlier.spice`), labelled earlier.

| sizing | pair W/L | tail W/L | weight-ratio sigma | midpoint sigma (mV) | square fit error, draws 1 to 3 | ladder fit error, draws 1 to 3 | worst-corner noise (mV) | least-margin binding row, worst value |
|---|---|---|---|---|---|---|---|---|
| hand-sized | 1/1 | 1/2 | 0.124 | 7.9 | 0.561, 0.561, 0.560 | 0.228, 0.160, 0.146 | 0.779 | ihid_swing, 1.045 at ff_high |
| earlier | 1.87/1.97 | 0.94/0.68 | 0.259 | 7.6 | 0.542, 0.526, 0.544 | 0.169, 0.119, 0.152 | 0.135 | avg_tau, 7.92 us at ss_low |
| pairs 1/1 | 1/1 | 0.94/0.68 | 0.259 | 8.1 | 0.537, 0.529, 0.546 | 0.165, 0.118, 0.154 | 0.147 | cell_area, 569.1 um² (layout) |
| pairs 0.42/0.15 | 0.42/0.15 | 0.94/0.68 | 0.254 | 51.5 | 0.488, 0.487, 0.486 | 0.132, 0.109, 0.239 | 0.176 | cell_area, 569.1 um² (layout) |
| tails 0.42/0.5 | 1.87/1.97 | 0.42/0.5 | 0.736 | 7.6 | 0.539, 0.609, 0.537 | 0.173, 0.140, 0.160 | 0.135 | avg_tau, 8.035 us at ss_low |
| tails 0.42/0.15 | 1.87/1.97 | 0.42/0.15 | 15.411 | 7.4 | 0.539, 0.650, 0.549 | 0.371, 0.368, 0.289 | 0.135 | tail_current, 6.249 nA at ff_high, missed |
| pairs and sigmoid pair 0.42/0.15 | 0.42/0.15 | 0.94/0.68 | 0.254 | 93.4 | 0.362, 0.341, 0.507 | 0.176, 0.105, 0.207 | 0.176 | cell_area, 569.1 um² (layout) |
| chosen | 0.56/1.16 | 0.57/0.54 | 0.486 | 71.6 | 0.454, 0.395, 0.491 | 0.105, 0.122, 0.129 | 0.172 | ihid_swing, 1.038 at sf |

The chosen row is the point of the population study of section 11, measured the same way on the schematic that the sign-off now holds. The settings of each row are listed below.

| sizing | FILE | settings |
|---|---|---|
| hand-sized | sizing/sky130/hand_sized.spice | none |
| earlier | sizing/sky130/earlier.spice | none |
| chosen | schematics/sky130/tab_neuron.spice | none |
| pairs 1/1 | sizing/sky130/earlier.spice | `--set pair_w=1.0 --set pair_l=1.0` |
| pairs 0.42/0.15 | sizing/sky130/earlier.spice | `--set pair_w=0.42 --set pair_l=0.15` |
| tails 0.42/0.5 | sizing/sky130/earlier.spice | `--set tail_w=0.42 --set tail_l=0.5` |
| tails 0.42/0.15 | sizing/sky130/earlier.spice | `--set tail_w=0.42 --set tail_l=0.15` |
| pairs and sigmoid pair 0.42/0.15 | sizing/sky130/earlier.spice | `--set pair_w=0.42 --set pair_l=0.15 --set sigmoid_w=0.42 --set sigmoid_l=0.15` |

The pair settings resize m1x, m2x, m1y and m2y, the tail settings resize mb, mtx, mty and mts, and the sigmoid settings resize m3a and m3b. Tail lengths under 0.5 um lie outside the study's range, so the tool writes w and l into the device lines itself rather than through the study's rendering. The seven runs took 353 s together on a machine shared with two sizing studies, 39 to 61 s each.

The weights follow the tail mirror alone. The earlier mirror (0.94/0.68) doubles the ratio sigma of the hand-sized one, and tails at 0.42/0.5 raise it to 0.736, with a sigma of 0.58 in the logarithm of the ratio. At the kit's least length, 0.42/0.15, single tails range from 0.04 to 329 nA and the ratios from 0.01 to 57, so the sigma of 15.4 is set by a few samples (2.22 in the logarithm). The pair sizes leave the ratio sigma at 0.254 to 0.259.

The midpoints follow the pairs. Pairs at 1/1 leave the sigma at 8.1 mV, and pairs at the kit minimum raise it to 51.5 mV. With the sigmoid pair at the minimum as well, it reaches 93.4 mV. The tails move it by 0.21 mV at most.

The square fit error stays at 0.526 to 0.650 for every sizing with a midpoint sigma under 10 mV, against 0.532 for the best constant, however much the weights spread. Pairs at the minimum lower it to 0.486 to 0.488, and pairs with the sigmoid pair at the minimum to 0.341 to 0.507. The ladder fit error lies at 0.105 to 0.239 for every sizing but the shortest tails, where it rises to 0.289 to 0.371.

The noise rises as the pairs shrink, from 0.135 mV to 0.147 mV at 1/1 and 0.176 mV at the minimum, and the tails leave it as it is. Every sizing meets the noise row by a wide margin.

The earlier point's least margin is the time constant, 7.92 us at ss_low against the study's 8 us. Smaller pairs lower it to 7.44 us (1/1) and 7.09 us (minimum), and the cell shrinks to 569.07 um², which leaves the area as the least margin, with every row met with the study's margins. Tails at 0.42/0.5 raise the time constant to 8.035 us at ss_low, past the study's margin and inside the 10 us limit. Tails at 0.42/0.15 miss the tail_current row at ff_high (6.249 nA against 5.5 nA), reach 9.98 us at ss_low and widen the sigmoid to 261 to 268 mV, past the 250 mV of the sigmoid_width stretch row. Pairs and sigmoid pair at the minimum meet every binding row with the study's margins, and their widest sigmoid reads 186 mV at ff_high.

The kit draws one threshold deviation a device instance and scales it by the device's area. The variants change sizes only, so every sample and draw uses the same random numbers as the earlier schematic, and the differences between the variants are paired. A sigma of 30 samples still carries about 13 percent of statistical spread. The midpoint sigma of the earlier schematic (7.607 mV) equals the midpoint_spread that `signoff sim signoff/tab_neuron_sky130.toml dc --schematic --samples 30` printed while that schematic was committed, with the same smallest and largest sample, so the samples are the sign-off's. The device probes were compared with 0 V ammeters in the drains of mtx and mty by the same command with `--ammeters` on the earlier schematic. The 30 ratios agree within 1.1 × 10⁻⁴, and the sigma reads 0.2590 both ways.

## 11 Population study

The sizing study (`python -m goplin.sizing.study --kit sky130`, report `sizing/sky130/report.md`) now minimises two objectives, the worst-corner noise at `avg` and the square fit error of the population bench, the mean over mismatch draws 1 to 3 at tt on the schematic. Every binding row stays a constraint at the five sign-off corners. Device widths and lengths are drawn on a log scale, so sizes near the kit minimum, which spread the midpoints, get their share of trials. It ran 160 trials in batches of 8 on 5 workers in 55.2 min, with no failed trial. 131 trials are feasible and 98 of them meet every row at the two crossings as well. The front of the feasible trials holds 4 points, and the front of those that meet every corner holds 6.

Trial 104 was chosen, the point of least fit error on the front of the trials that meet every corner, and `python -m goplin.sizing.apply --kit sky130 --write` wrote it into the schematic. The feasible front reaches a lower fit error in trials 152 and 157 (0.443 and 0.472), but both miss the tail row with the study's margin at ss_cold (4.555 and 4.576 nA against 4.6 nA). The chosen sizes are listed below against the earlier ones, with widths per finger and 2 fingers a device.

| group | devices | earlier W/L (um) | chosen W/L (um) |
|---|---|---|---|
| input pairs | m1x, m2x, m1y, m2y | 1.87 / 1.97 | 0.56 / 1.16 |
| load | mp1, mp2 | 0.42 / 1.53 | 0.52 / 0.59 |
| tail mirror | mb, mtx, mty, mts | 0.94 / 0.68 | 0.57 / 0.54 |
| sigmoid pair | m3a, m3b | 2.35 / 0.49 | 0.44 / 0.15 |
| MIM at `avg` | xcavg | 18.4 × 24.8 | 15.7 × 22.2 |

On the schematic the chosen point reads a worst-corner noise of 0.1927 mV and a fit error of 0.4466 (0.454, 0.395 and 0.491), against 0.9067 mV and 0.5606 for the hand-sized point. The sigmoid pair at the kit's least length gives most of the midpoint spread, as the diversity study of section 10 predicts. The cell shrinks to 19.99 × 22.48 um (449.38 um²). The groups alone take 14.67 × 21.685 um, so the MIM reaches past them and adds 131 um² to the cell.

`python -m goplin.sizing.gm_check --kit sky130` checks the chosen point at tt (report `sizing/sky130/gm_check.md`). Both input devices read g_m = 65.5 nS against I_b/(2nU_T) = 66.22 nS, a ratio of 0.989, with n = 1.461 and I_b = 5.006 nA. The step bench reads 5.301 us against C_avg/(g_m1 + g_m2) = 716 fF/131 nS = 5.465 us, a ratio of 0.970.

The extracted netlist, signed off by `signoff run signoff/tab_neuron_sky130.toml -j 4` with SIGNOFF PASS, gives the following figures.

| figure | tt | ss_low | ff_high | sf | fs | limit |
|---|---|---|---|---|---|---|
| dc.supply_current_na | 20.06 | 19.62 | 20.49 | 20.37 | 19.75 | at most 30 |
| dc.tail_current_na | 5.019 | 4.875 | 5.165 | 5.122 | 4.917 | 4.5 to 5.5 |
| dc.ihid_swing_ratio | 1.039 | 1.044 | 1.038 | 1.036 | 1.042 | at least 0.9 |
| dc.sigmoid_width_mv | 171.3 | 159.6 | 175.9 | 169.3 | 173.7 | at most 250 |
| noise.avg_noise_mv | 0.161 | 0.156 | 0.168 | 0.161 | 0.161 | at most 5 |
| step.avg_tau_us | 5.70 | 6.75 | 4.81 | 5.61 | 5.80 | at most 10 |

The midpoint spread on the extracted netlist is 65.42 mV (sigma of 30 samples at tt), against 6.43 mV at the earlier point. The population bench on the extracted netlist gives the fit errors below for the three draws of the sign-off.

| draw | square_fit_error | normalised | largest weight | ladder_fit_error | normalised | largest weight |
|---|---|---|---|---|---|---|
| 1 | 0.4626 | 0.869 | 20.9 | 0.1065 | 0.200 | 7.5 |
| 2 | 0.4759 | 0.894 | 10.5 | 0.1070 | 0.201 | 19.8 |
| 3 | 0.4721 | 0.887 | 23.1 | 0.0814 | 0.153 | 3.3 |

The constant prediction reads 0.5323 on every draw. Normalised by the target's spread about its mean, the offset-free case reads 0.87 to 0.89 and the offset ladder 0.15 to 0.20, so the offset-free population learns a little more than the mean.

The schematic draws the mismatch of one finger for each device, because its two-finger devices are one instance with m = 2, while the extracted netlist holds each finger as its own device with its own draw. The kit scales the deviation by the instance's area, so the schematic's spread is about 1.4 times too large, and the study's fit errors are optimistic against the extracted ones (0.454, 0.395 and 0.491 on the schematic against 0.463, 0.476 and 0.472). This stays open, as the datasheet says (TAB hidden neuron, SKY130, section 5).

The crossings (`make crossings CROSSINGS_KIT=sky130`, report `sizing/sky130/crossings.md`) meet every row at ss and -40 °C, ff and 85 °C, and with the passives crossed against the transistors, on the extracted netlist and the schematic. The least margin is the tail at ss_cold, 4.686 nA on the extracted netlist.

## 12 Reference diode

### 12.1 Design

The diode takes the 5 nA reference, and its threshold deviation moves the three tails together. It widens the spread of the supply current, but not that of the weights, which follow the copies against each other, or that of the midpoints, which follow the pairs. With the diode as small as a copy, 100 mismatch samples of the extracted cell at tt (seed 7331) read supplies of 12.90 to 35.07 nA, 6 of them over 30 nA (design review, finding R35). The diode is therefore drawn as four units of the copy's own size, 0.57/0.54 um with m = 2, two in parallel over two. The group has the unit's W/L and four times its area, so its threshold deviation is half that of a copy. The copies are unchanged. The devices of the tail mirror are listed below.

| device | drain | gate | source | function |
|---|---|---|---|---|
| xmb1, xmb2 | ibias | ibias | nbm | upper units of the diode |
| xmb3, xmb4 | nbm | ibias | vss | lower units of the diode |
| xmtx, xmty, xmts | sx, sy, ss | ibias | vss | tail copies |

The layout draws the four units among the copies in the tail group, in two rows that are mirror images of each other, so every device has its centroid at the centre of the group and one finger in each orientation. The first row reads dummy, mtx, lower unit, upper unit, upper unit, lower unit, mty, mts and dummy, and the second the same backwards. Each row breaks its diffusion once, between mty and mts, because three copy drains cannot all touch a shared source. The middle net takes one more channel line, so the cell grows from 19.99 × 22.48 um (449.38 um²) to 20.49 × 22.605 um (463.18 um²).

### 12.2 Ratio at the corners

The node voltages and the tail current of the dc bench at V_cm are given below for the single diode and for the group, on the schematic at the five corners. The tails are `signoff sim signoff/tab_neuron_sky130.toml dc --schematic` on the schematic of each diode, and the node voltages come from an operating point of a probe copy of the same decks.

| corner | V(ibias), one unit | V(ibias), group | V(nbm) | V(sx), group | tail, one unit (nA) | tail, group (nA) | group against unit |
|---|---|---|---|---|---|---|---|
| tt | 0.4138 | 0.4120 | 0.0207 | 0.4222 | 5.015 | 4.803 | 0.958 |
| ss_low | 0.4429 | 0.4411 | 0.0207 | 0.3255 | 4.872 | 4.656 | 0.956 |
| ff_high | 0.3849 | 0.3832 | 0.0206 | 0.5196 | 5.159 | 4.944 | 0.958 |
| sf | 0.3652 | 0.3633 | 0.0205 | 0.4569 | 5.117 | 4.877 | 0.953 |
| fs | 0.4625 | 0.4609 | 0.0208 | 0.3876 | 4.913 | 4.728 | 0.962 |

The group carries 5 nA at 1.6 to 1.9 mV less gate voltage than one unit, so each copy carries 3.8 to 4.7 percent less. Its middle node sits at 20.5 to 20.8 mV, above U_T ln 2 = 17.9 mV, where two long-channel devices in series would equal one device of twice the length. An operating point of one unit at tt, with gate and drain at 0.412 V, shows why. Raising its source by 5 mV lowers its current as exp(−0.81 V_S/U_T), against exp(−V_S/U_T) for a long channel, while its gate acts as exp(V_G/(1.56 U_T)). The upper units are therefore less degenerated by the middle node than the long-channel equivalence assumes, and the group is stronger than one unit of its W/L. The unit's drain-induced barrier lowering is small (0.8 percent of current for 40 mV of drain voltage), so the lower units, whose drains sit at 21 mV, lose little against the copies, and the shift stays within 0.9 percent over the corners.

The tail-to-reference ratio moves over the corners by the same 5.8 percent as with one unit, from 0.931 at ss_low to 0.989 at ff_high, against 0.974 to 1.032. Each copy's drain follows the common input, from 0.33 V at ss_low to 0.52 V at ff_high, while the diode's drain is its own gate. At 0.8 percent for 40 mV, those 0.19 V account for about 4 of the 6 percent.

On the extracted cell the tail row reads 4.661 nA at ss_low, its least margin, 0.161 nA above its limit and 0.061 nA above the study's margin of 4.6 nA.

### 12.3 Spread before and after

The figures below were taken with the single diode on the tree of commit 4bf9de9 and with the group on the tree of commit bc41dd8, by the commands listed after the table. The sign-off's figures are those of `signoff run signoff/tab_neuron_sky130.toml` on each tree.

| figure | netlist | single diode | group | command |
|---|---|---|---|---|
| supply current, 100 samples at tt, seed 7331 (nA) | extracted | 12.90 to 35.07, sigma 4.35, 6 over 30 | 14.99 to 28.44, sigma 2.37, none over 30 | A |
| mean tail current, the same samples (nA) | extracted | 2.63 to 10.02, sigma 1.45 | 3.33 to 7.81, sigma 0.79 | A |
| midpoint sigma, the same samples (mV) | extracted | 57.4 | 62.8 | A |
| supply current, the sign-off's 30 samples (nA) | extracted | 16.14 to 29.48 | 14.12 to 25.16 | B |
| midpoint spread, the sign-off's 30 samples (mV) | extracted | 65.42 | 55.53 | B |
| weight-ratio sigma, 30 samples | schematic | 0.486 | 0.394 | C |
| midpoint sigma, 30 samples (mV) | schematic | 71.6 | 70.0 | C |
| weight-ratio sigma, 200 samples | schematic | 0.433 | 0.385 | C with `--samples 200` |
| midpoint sigma, 200 samples (mV) | schematic | 77.4 | 76.7 | C with `--samples 200` |
| square fit error, draws 1 to 3 | extracted | 0.4626, 0.4759, 0.4721 | 0.4395, 0.4946, 0.4748 | B |
| ladder fit error, draws 1 to 3 | extracted | 0.1065, 0.1070, 0.0814 | 0.1757, 0.1734, 0.1695 | B |
| square fit error, draws 1 to 10, mean and range | extracted | 0.461, 0.425 to 0.504 | 0.461, 0.408 to 0.495 | D |
| ladder fit error, draws 1 to 10, mean and range | extracted | 0.126, 0.081 to 0.185 | 0.138, 0.064 to 0.176 | D |
| square fit error, draws 1 to 3 | schematic | 0.454, 0.395, 0.491 | 0.381, 0.438, 0.328 | C |
| ladder fit error, draws 1 to 3 | schematic | 0.105, 0.122, 0.129 | 0.105, 0.133, 0.074 | C |

The commands are the following, each run from the project root.

| command | run |
|---|---|
| A | `signoff sim signoff/tab_neuron_sky130.toml dc --corner tt --samples 100 --seed 7331 -j 2` |
| B | `signoff sim signoff/tab_neuron_sky130.toml dc --corner tt -j 1` and the sign-off run |
| C | `.venv/bin/python -m goplin.sizing.diversity --kit sky130 --schematic schematics/sky130/tab_neuron.spice --label NAME` |
| D | `signoff sim signoff/tab_neuron_sky130.toml population --corner tt --samples 10 -j 3` |

The group halves the spread of the supply current, and no sample of either set reaches 30 nA, nor any of the 160 neurons of command D, whose largest supply in each draw lies between 22.11 and 25.34 nA. The mean tail's sigma falls from 1.45 to 0.79 nA. With one deviation for each copy and half of it for the group, the mean of three copies on a common diode spreads by √(1/4 + 1/3) against √(1 + 1/3), 0.66 of its former value. The measured 0.55 is lower, because the currents follow the thresholds exponentially, so the widest samples of the single diode weigh most in its sigma.

Two 30-sample figures fall by more than 10 percent, the weight-ratio sigma on the schematic by 19 percent and the midpoint spread of the sign-off by 15 percent. Neither comes from the design. The group adds three instances ahead of the copies in the schematic and six fingers in the extracted cell, so every sample draws other random numbers for the copies and the pairs. A probe copy of the schematic with xmb2, xmb3 and xmb4 moved to the end of the subcircuit, where every other device keeps its draws, reads a weight-ratio sigma of 0.486 and a midpoint sigma of 71.6 mV by command C, and 0.433 and 77.4 mV with `--samples 200`, the single diode's figures to three digits in both. The 200 samples of the committed schematic read a weight-ratio sigma 11 percent lower by the same redraw, and over 100 extracted samples the midpoint sigma rises from 57.4 to 62.8 mV. The fit errors of three draws differ in the same way, and over ten draws on the extracted cell the square fit error averages 0.461 with either diode and the ladder fit error 0.126 and 0.138, within the spread of the draws.

### 12.4 Sizing study

The sizing study now holds the supply current on every neuron of its three population draws, a constraint named after the stretch row supply_current_mismatch, with the supply row's margin (at most 27 nA), because the corners carry no mismatch. The population bench measures each neuron's supply at V_cm before its sweeps, and the post script prints the largest of each draw. On the schematic with the group, `trial.simulate_population` at tt reads the 48 neurons of draws 1 to 3 at 13.79 to 27.04 nA, so the chosen point stands 0.04 nA past the study's margin in draw 1 and inside the row's 30 nA. The full study was not run again with the group, so `sizing/sky130/report.md` still gives the single diode's figures. The short study of CI and its trial table were run again with the group and carry the largest supply of each trial.
