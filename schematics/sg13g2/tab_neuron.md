# TAB hidden neuron, SG13G2: hand calculation

## 1 Design

The neuron is a weighted average circuit followed by a sigmoid pair. Two NMOS follower pairs (m1x/m2x on tail `sx`, m1y/m2y on tail `sy`) share the PMOS mirror mp1/mp2 and drive `avg`, which settles at the transconductance-weighted average of `vx` and `vy`. The sigmoid pair m3a/m3b on tail `ss` compares `avg` with `vsysoff` and sinks its two branch currents at `ihid` and `ihidb`. The fixed 5 nA reference at `ibias` flows through the diode-connected cascode mcb into the diode mb, and the three tails are copied 1:1 by the bottom devices mtx, mty and mts, each under its own cascode (mcx, mcy, mcs) whose gate sits on `ibias`. The cascodes hold the drains of the bottom copies at the diode voltage, which the plain mirror of the SKY130 schematic does not need.

Sections 2 to 9 record the hand-sized schematic with the plain four-device mirror that this note began with, and why its tails could not meet the tail_current row at ff_high and fs. Section 10 gives the sizing study that added a MIM at `avg` to that schematic, section 11 the cascoded tail mirror, with its figures at every corner, section 13 the population study, whose sizes the schematic carries now, and section 14 the bottom diode drawn as four units of the copy's size. Apart from the four cascodes and the nets `nb`, `cx`, `cy` and `cs` below them, the circuit, devices and nets are those of the SKY130 schematic. The plain-mirror schematic stands in the project history before the cascode, and `sizing/sg13g2/hand_sized.spice` holds the cascoded one.

All numbers below are for the schematic at tt, 27 °C and 1.2 V, with `vx`, `vy` and `vsysoff` at V_cm = 0.6 V and `ihid`, `ihidb` held at 1.2 V, unless a corner is named. The bench figures come from `signoff sim signoff/tab_neuron_sg13g2.toml BENCH --schematic`, run from the project root, with BENCH one of `dc`, `noise` and `step`. The operating-point values, gate sweeps, capacitances and noise breakdowns of sections 3 to 7 and the mirror probes of section 9 come from probe decks built from the bench decks and run as `ngspice -b DECK` beside the kit's `.spiceinit`, with `cornerMOSlv.lib` at the named corner, one thread a run. The cell areas come from `.venv/bin/python -m goplin.build --kit sg13g2` on copies of the project that carry the sizes of each case in the schematic. The probe decks and the copies are not part of the project.

## 2 Devices

The devices of the schematic are listed below. Every device is drawn in 2 fingers (m = 2), and widths are per finger.

| device | model        | drain | gate    | source | bulk | W (um) | L (um) | function                 |
|--------|--------------|-------|---------|--------|------|--------|--------|--------------------------|
| mb     | sg13_lv_nmos | ibias | ibias   | vss    | vss  | 0.15   | 2.8    | reference diode          |
| mtx    | sg13_lv_nmos | sx    | ibias   | vss    | vss  | 0.15   | 2.8    | tail of the x pair       |
| mty    | sg13_lv_nmos | sy    | ibias   | vss    | vss  | 0.15   | 2.8    | tail of the y pair       |
| mts    | sg13_lv_nmos | ss    | ibias   | vss    | vss  | 0.15   | 2.8    | tail of the sigmoid pair |
| m1x    | sg13_lv_nmos | n1    | vx      | sx     | vss  | 0.3    | 0.45   | x input                  |
| m2x    | sg13_lv_nmos | avg   | avg     | sx     | vss  | 0.3    | 0.45   | x feedback               |
| m1y    | sg13_lv_nmos | n1    | vy      | sy     | vss  | 0.3    | 0.45   | y input                  |
| m2y    | sg13_lv_nmos | avg   | avg     | sy     | vss  | 0.3    | 0.45   | y feedback               |
| mp1    | sg13_lv_pmos | n1    | n1      | vdd    | vdd  | 1      | 2      | mirror diode             |
| mp2    | sg13_lv_pmos | avg   | n1      | vdd    | vdd  | 1      | 2      | mirror output            |
| m3a    | sg13_lv_nmos | ihid  | avg     | ss     | vss  | 0.3    | 0.45   | sigmoid, `avg` side      |
| m3b    | sg13_lv_nmos | ihidb | vsysoff | ss     | vss  | 0.3    | 0.45   | sigmoid, `vsysoff` side  |

The summed gate area (W · L · m over the 12 devices) is 12.98 um², of which the tail mirror takes 3.36 um², the load 8 um² and the six pair devices 1.62 um².

## 3 Operating point

The node voltages and currents at the mid-supply point are given below.

| quantity                   | value              |
|----------------------------|--------------------|
| V(avg)                     | 0.6128 V           |
| V(sx), V(sy)               | 0.4324 V           |
| V(ss)                      | 0.4437 V           |
| V(n1)                      | 0.9564 V           |
| V(ibias)                   | 0.1310 V           |
| I(mb)                      | 5.000 nA           |
| I(mtx), I(mty)             | 5.448 nA           |
| I(mts)                     | 5.462 nA           |
| I(m1x), I(m1y)             | 2.717 nA           |
| I(m3a), I(m3b)             | 3.288 nA, 2.175 nA |
| supply current (`vss` pin) | 21.36 nA           |

The tails run 9 percent above the reference. The diode sits at V_GS = 0.131 V, 53 mV below the model threshold of 0.184 V, so the mirror runs in weak inversion (slope factor 1.257 from a gate sweep of mtx). A weak-inversion device whose drain sits at its own gate voltage carries only (1 − exp(−V_GS/U_T)) of the current it would carry in saturation, with U_T = 25.86 mV. The copies sit at 0.31 to 0.56 V and are saturated at every corner. Each copy therefore carries I_mb/(1 − exp(−V_GS/U_T)) + g_ds(V_DS − V_GS), with g_ds the output conductance of the copy at its own operating point. The copy of mtx at the five corners is computed below, beside the form without the saturation factor.

| corner  | V_GS of mb | V_DS of mtx | g_ds of mtx | I_mb     | I_mb + g_ds(V_DS − V_GS) | I_mb/(1 − exp(−V_GS/U_T)) + g_ds(V_DS − V_GS) | I(mtx) simulated |
|---------|------------|-------------|-------------|----------|--------------------------|-----------------------------------------------|------------------|
| ss_low  | 0.2083 V   | 0.3144 V    | 1.458 nS    | 5.000 nA | 5.155 nA                 | 5.156 nA                                      | 5.163 nA         |
| tt      | 0.1310 V   | 0.4324 V    | 1.267 nS    | 5.000 nA | 5.382 nA                 | 5.413 nA                                      | 5.448 nA         |
| ff_high | 0.0581 V   | 0.5445 V    | 1.230 nS    | 5.000 nA | 5.598 nA                 | 6.190 nA                                      | 6.288 nA         |
| sf      | 0.1696 V   | 0.4020 V    | 1.320 nS    | 5.000 nA | 5.307 nA                 | 5.314 nA                                      | 5.345 nA         |
| fs      | 0.0933 V   | 0.4605 V    | 1.233 nS    | 5.000 nA | 5.453 nA                 | 5.592 nA                                      | 5.610 nA         |

At ss_low, tt and sf the diode sits 5 to 8 U_T above ground, the saturation factor is under 1 percent and the copies run high by their output conductance alone. At fs and ff_high the diode sits at 3.6 and 2.25 U_T. At ff_high the factor is 1.118, and g_ds adds another 0.598 nA, so the copies carry 26 percent over the reference, about half from each cause. The estimate falls 0.1 to 1.6 percent short, because g_ds rises toward the diode's V_DS and the linear term takes it at the copy's end of the interval only. The supply current is the reference plus the three tails, 5 nA + 3 × 5.453 nA.

Avg sits 12.8 mV above the inputs. The input devices m1x and m1y see 0.524 V from drain to source against 0.180 V across m2x and m2y. With the mean output conductance of the two devices, 3.27 nS, and g_m = 87.5 nS, the feedback side needs 0.344 V × 3.27 nS / 87.5 nS = 12.8 mV more gate drive to carry the same current. The sigmoid pair then splits its tail 3.29 to 2.17 nA at V_cm.

## 4 Transconductance

Every input device runs in weak inversion, so its transconductance is g_m = I_b/(2nU_T), with I_b the tail current. The slope factor n is taken from the device's own subthreshold slope, in a DC sweep of the gate of a copy biased at the device's drain, source and bulk voltages and fitted within a factor of two of its operating current.

| device | n     | I_b/(2nU_T) | g_m at the operating point |
|--------|-------|-------------|----------------------------|
| m1x    | 1.200 | 87.7 nS     | 87.5 nS                    |
| m1y    | 1.200 | 87.7 nS     | 87.5 nS                    |
| m3a    | 1.198 | 88.1 nS     | 106.1 nS                   |

Device m3a carries 3.29 nA of its 5.46 nA tail because of the offset of section 3, so its g_m is 20 percent above the half-tail value and equals I_d/(nU_T) = 106.1 nS. The operating-point g_m is read as `@n.xdut.xm1x.nsg13_lv_nmos[gm]`, the PSP instance inside the kit's subcircuit wrapper. The wrapper passes m to the instance as its multiplier, and the reported current, g_m and capacitances already include it.

## 5 Time constant

The pairs deliver g_m(v_in − v_avg)/2 on each side, one half directly into `avg` and the other half through the mirror, so the averaging node has the one-pole time constant T_a = C_avg/(g_m1 + g_m2) when the mirror is fast. The node capacitances are summed from the operating-point capacitances of each device, with every other node held still. For PSP these are the intrinsic matrix (cdd to cbb) plus the overlap capacitances cgsol and cgdol and the junction capacitances cjs and cjd.

| node | device contributions                                 | total    |
|------|------------------------------------------------------|----------|
| avg  | m2x 0.91 fF, m2y 0.91 fF, m3a 1.02 fF, mp2 1.53 fF   | 4.37 fF  |
| n1   | mp1 10.13 fF, mp2 10.74 fF, m1x 0.56 fF, m1y 0.56 fF | 22.00 fF |

With g_m1 + g_m2 = 175.0 nS, T_a = 0.0250 us. The short pairs leave little capacitance at `avg`, and the mirror pole T_m = C_n1/g_mp1 = 22.00 fF / 170.7 nS = 0.129 us is the slower one. The averaging node then follows (1 + sT_m/2)/(T_aT_m s² + (T_a + T_m/2)s + 1), whose 63 percent time is 0.0415 us. The step bench reads 0.0436 us, which is 1.05 of the two-pole value and 1.75 of the one-pole value.

A capacitor at `avg` makes the one-pole form exact. Adding 1 pF should raise the time constant by 1 pF/175.0 nS = 5.71 us, and a copy of the step bench with 1 pF at `avg` reads 5.604 us, 5.56 us more. The 10 us row therefore allows about 1.8 pF at `avg` at tt. The loaded copy was run at tt only.

## 6 Sigmoid

An ideal weak-inversion pair splits its tail as 1/(1 + exp(−Δv/(nU_T))), so its 10 to 90 percent width is 2 ln 9 · nU_T = 136.2 mV with n = 1.198 of m3a. The dc bench reads 152.2 mV. The followers pass 0.973 of the input to `avg` at V_cm, which the output conductance of the short pairs sets, and the pair's tail rises as `ss` follows `avg` upward (`ihid + ihidb` is 5.73 nA at +0.3 V against 5.46 nA at V_cm). Both move the 10 and 90 percent points apart. The same rise of the tail sets the swing ratio above 1 (1.049 at tt). At the low end of the sweep `sx` falls to 0.173 V, which still holds the buffer tails in saturation (mtx carries 5.07 nA there). The offset of section 3 places the midpoint at −9.92 mV.

## 7 Noise

In weak inversion each device carries a current noise of 2qI_d. The tail noise divides equally between the two sides of each pair and largely cancels at `avg`, so the noise current into `avg` comes from m1x, m2x, m1y, m2y (2.72 to 2.73 nA each) and mp1, mp2 (5.43 and 5.46 nA), 2q · 21.8 nA in all. Referred to `avg` through g_m1 + g_m2, the white density is 0.48 uV/√Hz. The one-pole bandwidth (g_m1 + g_m2)/(2πC_avg) = 6.4 MHz lies above the band, so the density integrates to 0.48 mV rms from 10 Hz to 1 MHz. The noise bench reads 0.591 mV.

The per-source breakdown of a copy of the noise bench (`noise v(avg) vin dec 20 10 1meg 1`) accounts for the difference. Each source's spectrum in the noise1 plot was integrated over the band, and the power sum of the sources is the bench's 0.591 mV. The per-device totals of the noise2 plot were not used, because they do not add up to its onoise_total. The channel noise of the pairs and the load sums in power to 0.47 mV, close to the hand value. PSP also gives these devices gate noise (its igig terms), 0.31 mV in power sum, most of it from the load. The tail mirror adds 0.14 mV, 0.115 mV of it from the reference diode mb, whose noise reaches every tail and does not cancel fully at `avg`. Flicker noise of every device sums to 0.09 mV over the band, of which 0.07 mV falls from 10 Hz to 10 kHz. The output density is 0.56 uV/√Hz at 100 kHz and 0.64 uV/√Hz at 1 MHz.

## 8 Figures

The figures that the benches print on the schematic at the five corners of the specification are given below, from `signoff sim signoff/tab_neuron_sg13g2.toml dc --schematic` and the same command for `noise` and `step`.

| figure                 | tt     | ss_low | ff_high | sf     | fs     | limit        |
|------------------------|--------|--------|---------|--------|--------|--------------|
| dc.supply_current_na   | 21.36  | 20.50  | 23.88   | 21.05  | 21.84  | at most 30   |
| dc.tail_current_na     | 5.453  | 5.168  | 6.293   | 5.350  | 5.615  | 4.5 to 5.5   |
| dc.ihid_swing_ratio    | 1.049  | 1.059  | 1.042   | 1.052  | 1.046  | at least 0.9 |
| dc.sigmoid_width_mv    | 152.2  | 153.2  | 150.1   | 151.7  | 151.9  | at most 250  |
| dc.sigmoid_midpoint_mv | −9.92  | −5.25  | −14.28  | −9.95  | −9.72  | none         |
| noise.avg_noise_mv     | 0.591  | 0.603  | 0.544   | 0.595  | 0.581  | at most 5    |
| step.avg_tau_us        | 0.0436 | 0.0467 | 0.0368  | 0.0442 | 0.0422 | at most 10   |

The tail current misses its row at ff_high by 0.793 nA and at fs by 0.115 nA. The cell built from this schematic by `.venv/bin/python -m goplin.build --kit sg13g2` measures 25.625 × 21.995 um, 563.6 um², against the cell_area row of at most 600 um². That layout was not run through DRC, LVS or extraction.

The same dc command runs 30 mismatch samples at tt. The midpoint spread is 13.22 mV (sigma). In those samples the mean tail current ranges from 4.144 to 6.782 nA (sigma 0.709 nA), the supply current from 17.43 to 25.35 nA, the swing ratio from 1.045 to 1.054 and the width from 150.0 to 154.4 mV.

The crosscheck module (`python -m goplin.analysis.crosscheck`) is bound to the SKY130 schematic and to BSIM4 parameter names, so it was not run for this kit. The comparisons below come from the probe decks of sections 3 to 7 at tt. The bounds are those that the crosscheck applies on SKY130, with the tail estimate of section 3 held to the mirror's 10 percent.

| comparison                                                       | simulated | hand calculation | ratio | accepted            |
|------------------------------------------------------------------|-----------|------------------|-------|---------------------|
| supply current, 4 × 5 nA                                         | 21.36 nA  | 20 nA            | 1.068 | within 10 %         |
| mean tail current, I_mb/(1 − exp(−V_GS/U_T)) + g_ds(V_DS − V_GS) | 5.453 nA  | 5.417 nA         | 1.007 | within 10 %         |
| g_m of m1x, I_b/(2nU_T)                                          | 87.5 nS   | 87.7 nS          | 0.997 | within 10 %         |
| g_m of m1y, I_b/(2nU_T)                                          | 87.5 nS   | 87.7 nS          | 0.997 | within 10 %         |
| τ, C_avg/(g_m1 + g_m2)                                           | 0.0436 us | 0.0250 us        | 1.746 | within 30 %, missed |
| τ, with the mirror pole                                          | 0.0436 us | 0.0415 us        | 1.051 | within 15 %         |
| τ increase for 1 pF at `avg`                                     | 5.56 us   | 5.71 us          | 0.973 | within 15 %         |
| sigmoid width, 2 ln 9 · nU_T                                     | 152.2 mV  | 136.2 mV         | 1.118 | within 15 %         |
| noise, 2qI_d through g_m1 + g_m2                                 | 0.591 mV  | 0.477 mV         | 1.237 | none                |

The one-pole comparison misses because the mirror pole of section 5 is five times slower than the averaging node. The noise comparison has no bound, because the hand model leaves out the gate noise and the mirror noise of section 7.

## 9 Sizing

### 9.1 Tail mirror

With the SKY130 sizes carried over (attempt 1), the copies carry 6.25 to 8.42 nA and the supply current reaches 30.26 nA at ff_high. The reference is a fixed 5 nA and is never trimmed. A cascode would add devices that the SKY130 schematic does not have, so only the sizes were varied. With the low-voltage devices and this topology the tail_current row cannot be met at ff_high within the cell area, for the reasons below.

A probe of a diode and one copy, each of m = 2, with 5 nA into the diode and the copy's drain held at 0.45 V, was run at tt, ff and ss. The ratio of the copy's current to the reference, the diode voltage and the output conductance of the copy are given below.

| W (um) | L (um) | ratio tt | ratio ff | ratio ss | V_GS tt (V) | V_GS ff (V) | V_GS ss (V) | g_ds tt (nS) | g_ds ff (nS) |
|--------|--------|----------|----------|----------|-------------|-------------|-------------|--------------|--------------|
| 0.15   | 2      | 1.108    | 1.269    | 1.079    | 0.129       | 0.055       | 0.208       | 1.42         | 1.56         |
| 0.15   | 2.8    | 1.094    | 1.233    | 1.070    | 0.131       | 0.058       | 0.208       | 1.25         | 1.34         |
| 0.15   | 5      | 1.075    | 1.173    | 1.056    | 0.137       | 0.066       | 0.211       | 1.01         | 1.06         |
| 0.15   | 10     | 1.057    | 1.115    | 1.043    | 0.148       | 0.080       | 0.218       | 0.79         | 0.81         |
| 0.15   | 20     | 1.042    | 1.072    | 1.031    | 0.164       | 0.098       | 0.230       | 0.62         | 0.62         |
| 0.3    | 2      | 1.234    | 1.344    | 1.190    | 0.125       | 0.069       | 0.185       | 3.27         | 3.37         |
| 0.3    | 2.8    | 1.207    | 1.298    | 1.170    | 0.127       | 0.072       | 0.185       | 2.88         | 2.94         |
| 0.3    | 5      | 1.166    | 1.228    | 1.138    | 0.133       | 0.080       | 0.188       | 2.32         | 2.32         |
| 0.3    | 10     | 1.125    | 1.160    | 1.105    | 0.143       | 0.093       | 0.194       | 1.78         | 1.75         |
| 0.3    | 20     | 1.092    | 1.111    | 1.077    | 0.156       | 0.109       | 0.203       | 1.35         | 1.32         |
| 1      | 2      | 1.386    | 1.562    | 1.328    | 0.096       | 0.056       | 0.142       | 5.00         | 5.37         |
| 1      | 2.8    | 1.342    | 1.487    | 1.294    | 0.098       | 0.059       | 0.142       | 4.41         | 4.66         |
| 1      | 5      | 1.275    | 1.373    | 1.242    | 0.104       | 0.067       | 0.144       | 3.57         | 3.67         |
| 1      | 10     | 1.211    | 1.266    | 1.190    | 0.113       | 0.079       | 0.149       | 2.79         | 2.79         |
| 1      | 20     | 1.161    | 1.188    | 1.147    | 0.124       | 0.093       | 0.156       | 2.17         | 2.13         |

At ff the diode sits at 0.055 to 0.098 V for W/L from 0.15/2 to 0.15/20, which is 2.1 to 3.8 U_T. The diode itself is therefore not saturated, while the copies at V_DS of 0.3 to 0.5 V are. The copies carry 1/(1 − exp(−V_GS/U_T)) more, and their output conductance on top. At 0.15/2 the factor accounts for 1.136 of the ratio of 1.269, and at 0.15/20 for 1.023 of 1.072. The narrowest finger gives the lowest ratio at every length and corner, because its copy has less than half the output conductance of a 0.3 um finger at the same current. Its diode voltage is not what helps, since it sits above the 0.3 um diode at tt and ss and below it at ff.

A self-cascode copy was probed the same way, with each mirror device split into a bottom device 0.15 um wide and 2 to 10 um long and a wider top device 0.45 um long, the gates of both tied. The ratios at ff are given below, beside the plain copy of the bottom device.

| bottom device | plain copy | top 0.3/0.45 | top 1/0.45 | top 2/0.45 |
|---------------|------------|--------------|------------|------------|
| 0.15/2        | 1.269      | 1.302        | 1.344      | 1.285      |
| 0.15/2.8      | 1.233      | 1.283        | 1.318      | 1.260      |
| 0.15/5        | 1.173      | 1.241        | 1.261      | 1.207      |
| 0.15/10       | 1.115      | 1.183        | 1.189      | 1.144      |

The self-cascode reads 1.14 to 1.34 at ff, and 1.26 to 1.34 with bottom devices of 2 to 2.8 um, above the plain copy in every case. The whole gate sits at 0.068 to 0.105 V (2.6 to 4.1 U_T), so neither device of the diode is saturated. The middle node of the diode sits at 11 to 42 mV, and the top device of the copy, with 0.45 V across the pair, lifts the middle node of the copy to 15 to 58 mV, so the bottom copy carries more than the bottom diode. Splitting the devices does not help at ff. A wide top device does help at tt and ss (1.031 at ss with a 2/0.45 top on 0.15/2), where the row is met already.

Long mirrors meet the row on the schematic, but only far beyond the models' fitted range of L = 0.13 to 10 um. At 0.3 um width the row is met from 40 um (attempts 2 to 16), and at 0.15 um from 20 um (attempt 52, 5.416 nA at ff_high). Attempt 51 at 15 um misses by 0.004 nA, and attempt 35 at 10 um, the longest inside the range, reads 5.669 nA. Long mirrors also remove the mismatch of the tails. The tail sigma of the 30 samples falls to 0.20 nA at 0.15/20 and to 0.09 nA at 0.3/55, against 0.62 nA on SKY130 (TAB hidden neuron, SKY130: hand calculation, section 8). The random input weights come from that mismatch (goplin-cells architecture, section 2.1), so such a mirror removes the weights that the neuron exists for. No long mirror fits the area row either (section 9.2).

A wider reference finger was tried, to set a ratio just under 1:1. A probe at L = 2.8 um, with the gate held by a 0.15 um diode at 5 nA and the drains at 0.45 V, shows that a 0.16 um finger carries 1.004 times the current of a 0.15 um finger at tt, 0.936 times at ff and 1.075 times at ss. A wider reference therefore raises the diode voltage at ff and lowers it at ss, which makes ff_high worse and lowers ss_low (attempts 36 to 39). At 0.3 um width ff_high stayed where it was (attempts 22 to 24). The copies are kept exactly 1:1.

Pairs that need more gate drive lower the tail drains. On the 0.15 um mirror narrow short pairs lower ff_high only a little, from 6.394 nA with pairs 1/1 to 6.350 nA with pairs 0.3/0.35 at L = 2.5 um (attempts 44 and 45). They raise the midpoint spread from 4.99 to 15.0 mV in return, which the TAB study needs (goplin-cells architecture, section 7).

### 9.2 Cell area

The generator draws the tail mirror in two rows of six fingers, the four devices of two fingers each with a dummy at each end of each row. The mirror rows set the cell width, which grows by 6 um for each um of mirror length, or 132 um² at the cell height of 22 um. The cells built by `.venv/bin/python -m goplin.build --kit sg13g2` from copies of the project with each sizing in the schematic are listed below.

| mirror   | pairs    | cell (um)        | area (um²) |
|----------|----------|------------------|------------|
| 0.15/2   | 1/1      | 20.825 × 23.255  | 484.3      |
| 0.15/2.5 | 1/1      | 23.825 × 23.255  | 554.1      |
| 0.15/3   | 1/1      | 26.825 × 23.255  | 623.8      |
| 0.15/3   | 0.5/1    | 26.825 × 22.155  | 594.3      |
| 0.15/2.5 | 0.3/0.45 | 23.825 × 21.995  | 524.0      |
| 0.15/2.8 | 0.3/0.45 | 25.625 × 21.995  | 563.6      |
| 0.15/2.9 | 0.3/0.45 | 26.225 × 21.995  | 576.8      |
| 0.15/3   | 0.3/0.45 | 26.825 × 21.995  | 590.0      |
| 0.15/4   | 0.3/0.45 | 32.825 × 21.995  | 722.0      |
| 0.15/10  | 0.3/0.45 | 68.825 × 21.995  | 1513.8     |
| 0.15/15  | 0.3/0.45 | 98.825 × 21.995  | 2173.7     |
| 0.15/20  | 0.3/0.45 | 128.825 × 21.995 | 2833.5     |
| 0.3/55   | 0.3/0.45 | 338.465 × 21.995 | 7444.5     |

The kit refuses pairs shorter than 0.45 um, where the Via1 of a gate strap would sit within the Via1 space of the next source or drain strap. The attempts with pairs at 0.13 or 0.35 um therefore stand on the schematic only, and a build with pairs at 0.35 um stops with that message.

### 9.3 Chosen point

The chosen point (attempt 49) takes the longest mirror that keeps the cell inside the area row with margin, at the narrowest finger, which gives the lowest tail figure at each length. The cell measures 563.6 um², 36 um² (6 percent) inside the limit. A 3 um mirror would leave 10 um² and lower ff_high by about 0.04 nA (attempts 42 and 48). The pairs and the sigmoid pair are drawn at 0.3/0.45, the kit's shortest row length.

The point misses tail_current at ff_high by 0.793 nA (6.293 nA against at most 5.5 nA) and at fs by 0.115 nA (5.615 nA), and meets it at tt, ss_low and sf. It meets every other binding row, with the supply current at 23.88 nA or less, the noise at 0.603 mV or less, the time constant at 0.0467 us or less, the swing ratio at 1.042 or more and the cell at 563.6 um². The tail sigma of the 30 samples is 0.709 nA, close to the 0.62 nA of SKY130, so the neuron keeps its random weights.

### 9.4 Attempts

Every sizing simulated with `signoff sim signoff/tab_neuron_sg13g2.toml dc --schematic` is listed below. All devices have m = 2, sizes are finger width over length in um, the pairs and the sigmoid pair have the same size in every attempt, and the gate area is the sum over the 12 devices. A reference given beside the mirror is the finger of mb alone. Attempts 33, 34 and 50 use the thick-oxide sg13_hv_nmos for the four mirror devices. Attempt 49 is the schematic. Attempts 35 to 48 were run again for this note and reproduce to the digits given, as do attempts 16, 20, 33 and 34.

| attempt | mirror                     | pairs    | load   | gate area (um²) | conclusion                                                                           |
|---------|----------------------------|----------|--------|-----------------|--------------------------------------------------------------------------------------|
| 1       | 1/2                        | 1/1      | 1/2    | 36.0            | SKY130 sizes, tails 25 to 68 percent high, supply missed at ff_high                  |
| 2       | 0.3/40                     | 1/1      | 1/2    | 116.0           | every row met, ff_high only 0.015 nA inside the limit                                |
| 3       | 0.3/40                     | 0.3/5    | 1/2    | 122.0           | narrow long pairs lower ff_high by 0.03 nA                                           |
| 4       | 0.3/40                     | 0.3/10   | 1/2    | 140.0           | little further gain                                                                  |
| 5       | 0.3/40                     | 0.3/20   | 1/2    | 176.0           | over the area budget, little further gain                                            |
| 6       | 0.3/40                     | 0.3/2    | 1/2    | 111.2           | pair length scan, shorter pairs lower the tails                                      |
| 7       | 0.3/40                     | 0.3/1    | 1/2    | 107.6           | pair length scan                                                                     |
| 8       | 0.3/40                     | 0.3/0.5  | 1/2    | 105.8           | pair length scan                                                                     |
| 9       | 0.3/40                     | 0.3/0.3  | 1/2    | 105.1           | pair length scan                                                                     |
| 10      | 0.3/40                     | 0.3/0.2  | 1/2    | 104.7           | pair length scan                                                                     |
| 11      | 0.3/40                     | 0.3/0.15 | 1/2    | 104.5           | pair length scan                                                                     |
| 12      | 0.3/40                     | 0.3/0.13 | 1/2    | 104.5           | minimum pairs are best, ff_high still above 5.3 nA                                   |
| 13      | 0.3/50                     | 0.3/0.15 | 1/2    | 128.5           | ff_high 5.34 nA                                                                      |
| 14      | 0.3/50                     | 0.3/0.13 | 1/2    | 128.5           | ff_high 5.33 nA                                                                      |
| 15      | 0.3/55                     | 0.3/0.15 | 1/2    | 140.5           | ff_high 5.32 nA                                                                      |
| 16      | 0.3/55                     | 0.3/0.13 | 1/2    | 140.5           | earlier candidate, tails 4.98 to 5.30 nA, a 0.3/55 mirror draws a cell of 7444.5 um² |
| 17      | 0.3/2                      | 0.3/0.13 | 1/2    | 13.3            | mirror length scan, ff_high missed                                                   |
| 18      | 0.3/3                      | 0.3/0.13 | 1/2    | 15.7            | ff_high missed                                                                       |
| 19      | 0.3/5                      | 0.3/0.13 | 1/2    | 20.5            | ff_high missed                                                                       |
| 20      | 0.3/10                     | 0.3/0.13 | 1/2    | 32.5            | longest mirror inside the model's fitted range, ff_high missed                       |
| 21      | 0.3/20                     | 0.3/0.13 | 1/2    | 56.5            | ff_high missed                                                                       |
| 22      | 0.3/20, reference 0.31/20  | 0.3/0.13 | 1/2    | 56.9            | wider reference lowers ss_low, ff_high unchanged                                     |
| 23      | 0.3/20, reference 0.32/20  | 0.3/0.13 | 1/2    | 57.3            | as 22                                                                                |
| 24      | 0.3/20, reference 0.33/20  | 0.3/0.13 | 1/2    | 57.7            | as 22, ratio compensation dropped                                                    |
| 25      | 0.3/10                     | 0.5/0.13 | 1/2    | 32.8            | wider pairs raise the tails                                                          |
| 26      | 0.3/10                     | 1/0.13   | 1/2    | 33.6            | as 25                                                                                |
| 27      | 0.3/10                     | 0.3/0.18 | 1/2    | 32.6            | longer than minimum raises the tails                                                 |
| 28      | 0.3/10                     | 0.3/0.25 | 1/2    | 32.9            | as 27                                                                                |
| 29      | 0.3/55                     | 0.3/0.13 | 0.3/2  | 134.9           | load has no effect on the tails                                                      |
| 30      | 0.3/55                     | 0.3/0.13 | 0.3/5  | 138.5           | as 29                                                                                |
| 31      | 0.3/55                     | 0.3/0.13 | 0.3/10 | 144.5           | as 29                                                                                |
| 32      | 0.3/55                     | 0.3/0.13 | 1/5    | 152.5           | as 29, load kept at 1/2                                                              |
| 33      | 0.3/2, sg13_hv_nmos        | 1/1      | 1/2    | 24.8            | tails 4.91 to 5.06 nA, device not in the kit's list                                  |
| 34      | 0.3/2, sg13_hv_nmos        | 0.3/0.13 | 1/2    | 13.3            | tails 4.80 to 5.00 nA, device not in the kit's list                                  |
| 35      | 0.15/10                    | 1/1      | 1/2    | 32.0            | narrowest finger at the longest length in the fitted range, ff_high missed           |
| 36      | 0.15/10, reference 0.16/10 | 1/1      | 1/2    | 32.2            | wider reference raises ff_high and lowers ss_low                                     |
| 37      | 0.15/6, reference 0.16/6   | 1/1      | 1/2    | 27.3            | as 36                                                                                |
| 38      | 0.15/4, reference 0.16/4   | 1/1      | 1/2    | 24.9            | as 36                                                                                |
| 39      | 0.15/4, reference 0.17/4   | 1/1      | 1/2    | 25.0            | as 36, ratio compensation dropped                                                    |
| 40      | 0.15/3                     | 1/1      | 1/2    | 23.6            | cell 623.8 um², over the area row                                                    |
| 41      | 0.15/2                     | 1/1      | 1/2    | 22.4            | cell 484.3 um²                                                                       |
| 42      | 0.15/3                     | 0.3/0.35 | 1/2    | 12.9            | pairs below the kit's row length                                                     |
| 43      | 0.3/3                      | 1/1      | 1/2    | 27.2            | wider finger raises every corner                                                     |
| 44      | 0.15/2.5                   | 1/1      | 1/2    | 23.0            | cell 554.1 um²                                                                       |
| 45      | 0.15/2.5                   | 0.3/0.35 | 1/2    | 12.3            | narrow short pairs lower ff_high by 0.04 nA                                          |
| 46      | 0.15/2.5                   | 0.5/0.5  | 1/2    | 14.0            | between 44 and 45                                                                    |
| 47      | 0.15/3                     | 0.5/0.5  | 1/2    | 14.6            | between 40 and 42                                                                    |
| 48      | 0.15/2.8                   | 0.3/0.35 | 1/2    | 12.6            | pairs below the kit's row length                                                     |
| 49      | 0.15/2.8                   | 0.3/0.45 | 1/2    | 13.0            | chosen, cell 563.6 um², ff_high and fs missed                                        |
| 50      | 0.3/2, sg13_hv_nmos        | 0.3/0.45 | 1/2    | 14.4            | tails 4.87 to 5.05 nA, device not in the kit's list                                  |
| 51      | 0.15/15                    | 0.3/0.45 | 1/2    | 27.6            | ff_high 0.004 nA over the limit, cell 2173.7 um²                                     |
| 52      | 0.15/20                    | 0.3/0.45 | 1/2    | 33.6            | every row met on the schematic, cell 2833.5 um², tail sigma 0.20 nA                  |

The tail current of each attempt at the five corners, in nA, is given below (row tail_current, 4.5 to 5.5 nA).

| attempt | tt    | ss_low | ff_high | sf    | fs    |
|---------|-------|--------|---------|-------|-------|
| 1       | 7.040 | 6.246  | 8.420   | 6.769 | 7.430 |
| 2       | 5.346 | 5.192  | 5.485   | 5.301 | 5.389 |
| 3       | 5.306 | 5.145  | 5.453   | 5.257 | 5.353 |
| 4       | 5.297 | 5.138  | 5.442   | 5.249 | 5.343 |
| 5       | 5.285 | 5.130  | 5.429   | 5.239 | 5.330 |
| 6       | 5.315 | 5.148  | 5.465   | 5.264 | 5.363 |
| 7       | 5.316 | 5.145  | 5.469   | 5.263 | 5.365 |
| 8       | 5.306 | 5.128  | 5.464   | 5.251 | 5.358 |
| 9       | 5.286 | 5.100  | 5.449   | 5.228 | 5.340 |
| 10      | 5.255 | 5.058  | 5.423   | 5.193 | 5.310 |
| 11      | 5.221 | 5.013  | 5.395   | 5.155 | 5.278 |
| 12      | 5.204 | 4.988  | 5.381   | 5.135 | 5.262 |
| 13      | 5.189 | 5.004  | 5.339   | 5.131 | 5.239 |
| 14      | 5.174 | 4.982  | 5.326   | 5.113 | 5.224 |
| 15      | 5.176 | 5.001  | 5.316   | 5.122 | 5.222 |
| 16      | 5.161 | 4.979  | 5.303   | 5.104 | 5.208 |
| 17      | 5.796 | 5.087  | 6.743   | 5.550 | 6.056 |
| 18      | 5.686 | 5.076  | 6.471   | 5.478 | 5.901 |
| 19      | 5.563 | 5.059  | 6.162   | 5.394 | 5.729 |
| 20      | 5.422 | 5.034  | 5.822   | 5.294 | 5.539 |
| 21      | 5.304 | 5.010  | 5.570   | 5.208 | 5.388 |
| 22      | 5.219 | 4.843  | 5.580   | 5.080 | 5.350 |
| 23      | 5.136 | 4.686  | 5.584   | 4.957 | 5.309 |
| 24      | 5.054 | 4.539  | 5.584   | 4.840 | 5.267 |
| 25      | 5.465 | 5.086  | 5.855   | 5.341 | 5.576 |
| 26      | 5.522 | 5.153  | 5.902   | 5.403 | 5.628 |
| 27      | 5.492 | 5.127  | 5.882   | 5.373 | 5.606 |
| 28      | 5.547 | 5.198  | 5.928   | 5.434 | 5.657 |
| 29      | 5.160 | 4.978  | 5.303   | 5.103 | 5.207 |
| 30      | 5.159 | 4.977  | 5.302   | 5.103 | 5.206 |
| 31      | 5.158 | 4.976  | 5.301   | 5.102 | 5.205 |
| 32      | 5.160 | 4.978  | 5.303   | 5.104 | 5.207 |
| 33      | 4.984 | 4.905  | 5.061   | 4.961 | 5.008 |
| 34      | 4.908 | 4.797  | 5.001   | 4.873 | 4.938 |
| 35      | 5.308 | 5.153  | 5.669   | 5.255 | 5.375 |
| 36      | 5.304 | 4.842  | 5.998   | 5.092 | 5.540 |
| 37      | 5.394 | 4.875  | 6.278   | 5.157 | 5.672 |
| 38      | 5.471 | 4.904  | 6.528   | 5.213 | 5.786 |
| 39      | 5.479 | 4.619  | 6.903   | 5.064 | 5.972 |
| 40      | 5.493 | 5.246  | 6.284   | 5.406 | 5.638 |
| 41      | 5.578 | 5.285  | 6.529   | 5.473 | 5.755 |
| 42      | 5.429 | 5.148  | 6.243   | 5.328 | 5.586 |
| 43      | 6.081 | 5.611  | 6.783   | 5.931 | 6.257 |
| 44      | 5.529 | 5.263  | 6.394   | 5.435 | 5.689 |
| 45      | 5.461 | 5.158  | 6.350   | 5.352 | 5.634 |
| 46      | 5.495 | 5.209  | 6.372   | 5.392 | 5.660 |
| 47      | 5.460 | 5.196  | 6.263   | 5.366 | 5.611 |
| 48      | 5.441 | 5.152  | 6.283   | 5.337 | 5.604 |
| 49      | 5.453 | 5.168  | 6.293   | 5.350 | 5.615 |
| 50      | 4.961 | 4.870  | 5.048   | 4.932 | 4.989 |
| 51      | 5.230 | 5.079  | 5.504   | 5.177 | 5.289 |
| 52      | 5.200 | 5.066  | 5.416   | 5.154 | 5.250 |

The supply current of each attempt at the five corners, in nA, is given below (row supply_current, at most 30 nA).

| attempt | tt    | ss_low | ff_high | sf    | fs    |
|---------|-------|--------|---------|-------|-------|
| 1       | 26.12 | 23.74  | 30.26   | 25.31 | 27.29 |
| 2       | 21.04 | 20.58  | 21.46   | 20.90 | 21.17 |
| 3       | 20.92 | 20.43  | 21.36   | 20.77 | 21.06 |
| 4       | 20.89 | 20.41  | 21.33   | 20.75 | 21.03 |
| 5       | 20.86 | 20.39  | 21.29   | 20.72 | 20.99 |
| 6       | 20.94 | 20.45  | 21.39   | 20.79 | 21.09 |
| 7       | 20.95 | 20.43  | 21.41   | 20.79 | 21.10 |
| 8       | 20.92 | 20.39  | 21.39   | 20.75 | 21.07 |
| 9       | 20.86 | 20.30  | 21.35   | 20.68 | 21.02 |
| 10      | 20.76 | 20.18  | 21.27   | 20.58 | 20.93 |
| 11      | 20.66 | 20.04  | 21.18   | 20.46 | 20.84 |
| 12      | 20.61 | 19.96  | 21.14   | 20.41 | 20.79 |
| 13      | 20.57 | 20.01  | 21.02   | 20.39 | 20.72 |
| 14      | 20.52 | 19.95  | 20.98   | 20.34 | 20.67 |
| 15      | 20.53 | 20.00  | 20.95   | 20.36 | 20.67 |
| 16      | 20.48 | 19.94  | 20.91   | 20.31 | 20.62 |
| 17      | 22.39 | 20.26  | 25.23   | 21.65 | 23.17 |
| 18      | 22.06 | 20.23  | 24.41   | 21.43 | 22.70 |
| 19      | 21.69 | 20.18  | 23.49   | 21.18 | 22.19 |
| 20      | 21.27 | 20.10  | 22.47   | 20.88 | 21.62 |
| 21      | 20.91 | 20.03  | 21.71   | 20.62 | 21.16 |
| 22      | 20.66 | 19.53  | 21.74   | 20.24 | 21.05 |
| 23      | 20.41 | 19.06  | 21.75   | 19.87 | 20.93 |
| 24      | 20.16 | 18.62  | 21.75   | 19.52 | 20.80 |
| 25      | 21.39 | 20.26  | 22.57   | 21.02 | 21.73 |
| 26      | 21.57 | 20.46  | 22.71   | 21.21 | 21.88 |
| 27      | 21.48 | 20.38  | 22.65   | 21.12 | 21.82 |
| 28      | 21.64 | 20.59  | 22.79   | 21.30 | 21.97 |
| 29      | 20.48 | 19.93  | 20.91   | 20.31 | 20.62 |
| 30      | 20.48 | 19.93  | 20.91   | 20.31 | 20.62 |
| 31      | 20.48 | 19.93  | 20.90   | 20.31 | 20.61 |
| 32      | 20.48 | 19.93  | 20.91   | 20.31 | 20.62 |
| 33      | 19.95 | 19.72  | 20.18   | 19.88 | 20.02 |
| 34      | 19.72 | 19.39  | 20.00   | 19.62 | 19.82 |
| 35      | 20.92 | 20.46  | 22.01   | 20.76 | 21.12 |
| 36      | 20.91 | 19.53  | 22.99   | 20.28 | 21.62 |
| 37      | 21.18 | 19.62  | 23.83   | 20.47 | 22.01 |
| 38      | 21.41 | 19.71  | 24.58   | 20.64 | 22.36 |
| 39      | 21.44 | 18.86  | 25.71   | 20.19 | 22.92 |
| 40      | 21.48 | 20.74  | 23.85   | 21.22 | 21.91 |
| 41      | 21.73 | 20.85  | 24.59   | 21.42 | 22.26 |
| 42      | 21.29 | 20.44  | 23.73   | 20.98 | 21.76 |
| 43      | 23.24 | 21.83  | 25.35   | 22.79 | 23.77 |
| 44      | 21.59 | 20.79  | 24.18   | 21.30 | 22.07 |
| 45      | 21.38 | 20.47  | 24.05   | 21.05 | 21.90 |
| 46      | 21.48 | 20.63  | 24.11   | 21.18 | 21.98 |
| 47      | 21.38 | 20.59  | 23.79   | 21.10 | 21.83 |
| 48      | 21.32 | 20.45  | 23.85   | 21.01 | 21.81 |
| 49      | 21.36 | 20.50  | 23.88   | 21.05 | 21.84 |
| 50      | 19.88 | 19.61  | 20.14   | 19.80 | 19.97 |
| 51      | 20.69 | 20.24  | 21.51   | 20.53 | 20.87 |
| 52      | 20.60 | 20.20  | 21.25   | 20.46 | 20.75 |

Attempt 49 holds the tails at 5.168 to 6.293 nA and the supply current at 23.88 nA or less. Attempts 29 to 32 show that the load can shrink to 0.3/2 and save 5.6 um² of gate without moving the tails. It is kept at 1/2 because no row needs the change. Attempt 52 is the shortest 0.15 um mirror that meets the row on the schematic, at nearly five times the area limit and with a third of the tail sigma of SKY130.

The spread of the 30 mismatch samples at tt, printed by the same command, is given below for the attempts run for this note (tail current in nA, midpoint spread as sigma in mV).

| attempt | tail current, range | tail sigma | midpoint spread |
|---------|---------------------|------------|-----------------|
| 16      | 4.966 to 5.303      | 0.089      | 24.6            |
| 20      | 4.884 to 5.856      | 0.251      | 24.3            |
| 33      | 3.393 to 6.808      | 0.918      | 4.99            |
| 34      | 3.347 to 6.692      | 0.900      | 24.7            |
| 35      | 4.634 to 5.865      | 0.324      | 4.98            |
| 36      | 4.642 to 5.857      | 0.317      | 4.98            |
| 37      | 4.509 to 6.187      | 0.442      | 4.98            |
| 38      | 4.374 to 6.516      | 0.569      | 4.98            |
| 39      | 4.400 to 6.514      | 0.558      | 4.98            |
| 40      | 4.213 to 6.769      | 0.687      | 4.98            |
| 41      | 4.032 to 7.254      | 0.871      | 4.99            |
| 42      | 4.166 to 6.697      | 0.680      | 15.0            |
| 43      | 5.003 to 7.061      | 0.538      | 4.89            |
| 44      | 4.134 to 6.972      | 0.765      | 4.99            |
| 45      | 4.085 to 6.892      | 0.756      | 15.0            |
| 46      | 4.109 to 6.931      | 0.760      | 9.75            |
| 47      | 4.189 to 6.732      | 0.683      | 9.75            |
| 48      | 4.135 to 6.768      | 0.708      | 15.0            |
| 49      | 4.144 to 6.782      | 0.709      | 13.2            |
| 50      | 3.379 to 6.773      | 0.913      | 13.3            |
| 51      | 4.705 to 5.645      | 0.244      | 13.3            |
| 52      | 4.762 to 5.535      | 0.199      | 13.3            |

### 9.5 Open item

With the plain mirror the tail_current row stayed unmet at ff_high and fs, and it stood as an open item of the sign-off (goplin-cells architecture, section 8.2). The cascoded mirror of section 11 meets it at every corner, and the row has been dropped from the open items.

The thick-oxide mirror of attempts 33, 34 and 50 was the other way out. It keeps the devices and nets of the SKY130 schematic and changes only the model of the four mirror devices, to sg13_hv_nmos at 0.3/2. The probe of section 9.1, run with `cornerMOShv.lib`, puts its diode at 0.511 V at tt, 0.465 V at ff and 0.555 V at ss, and the copy at 0.45 V carries 0.989 to 0.998 of the reference. With the chosen pairs (attempt 50) the tails read 4.870 to 5.048 nA at the five corners and the supply current 20.14 nA or less, and the 30 samples give a tail sigma of 0.913 nA. It is not used, because the architecture names sg13_lv_nmos and sg13_lv_pmos as the devices of this kit (goplin-cells architecture, section 2.3).

### 9.6 Caveats

The kit's low-voltage MOS models state a fitted range of L = 0.13 to 10 um and W = 0.15 to 10 um. The chosen sizes lie inside it, with the mirror finger at the smallest width of the range. Every attempt that meets the tail_current row with these devices (attempts 2 to 16, 29 to 32 and 52) lies outside it, so those figures rest on the models' length scaling.

The probes of sections 3 to 7 were run at tt unless a corner is named, and the mirror probes of section 9.1 at 27 °C and the process corners alone. The noise and step benches were run for the chosen point only, and the other attempts of this note were run with the dc bench alone. The copy of the step bench with 1 pF at `avg` was run at tt only.

The figures of this note are those of the schematic and the cell builds. The drawn cell of the chosen point is judged by `signoff run signoff/tab_neuron_sg13g2.toml`, which passes DRC and LVS and runs the same benches on the extracted netlist. There the tail current reads 5.453, 5.168, 6.293, 5.350 and 5.615 nA at tt, ss_low, ff_high, sf and fs, as on the schematic, and the time constant rises to 0.257 us at ss_low with the wiring capacitance. The temperature crossings, the population bench (row square_fit_error), the crosscheck module and the sizing study were not run for this sizing.

## 10 Sizing study

The noise-only study (`python -m goplin.sizing.study --kit sg13g2` as it stood then) was run on the cascoded neuron of section 11, with the cascode's finger width and length among its sizes and its constraints held at the five sign-off corners alone (design review, section 5, finding R21). It ran 160 trials in batches of 8 on 4 workers in 24.3 min, 6.6 trials per minute, with no failed trial. Its first trial was the hand-sized cascoded point with the largest MIM that fits over its groups (22.0 × 19.9 um, `sizing/sg13g2/start.json`). The ranges stay near that point, because its cell is already within 6 percent of the area row: finger widths 0.15 to 0.8 um for the pairs, 0.15 to 1.5 um for the load and 0.15 to 0.4 um for the tail mirror and the cascodes, lengths from 0.45 um up to 1.2, 2.5, 3.5 and 3.0 um, and 2 or 4 fingers a device.

80 trials meet every row with margin at the sign-off corners, and none of them meets the supply and tail rows at ff, 85 °C and 1.08 V as well. The study chose trial 54, the feasible trial of least worst-corner noise (0.1705 mV, at that crossing), with a cell of 592.74 um². Its tail mirror is 0.24/0.97 um and its cascodes 0.22/0.64 um, and it reads 5.163 nA at ff_high on the schematic, and 7.569 nA and 27.71 nA on the tail and supply rows at the fast and hot crossing, against 8.485 nA and 30.46 nA for the hand-sized point. The report lists both crossing misses as open. Those sizes were not written into `tab_neuron.spice`, and the study's report has since been replaced by that of the population study of section 13, which added the fit error as a second objective and whose point the schematic now carries.

The earlier run of the study, on the plain mirror with the crossings held as constraints, had no feasible trial and chose its first trial, whose MIM of 20.4 × 20.7 um was written into the schematic then. With the cascode and the largest MIM that fits, `python -m goplin.sizing.gm_check --kit sg13g2` read g_m = 80.43 nS for both input devices against I_b/(2nU_T) = 80.64 nS, a ratio of 0.997, with n = 1.200 and I_b = 5.006 nA, and a time constant of 4.07 us against C_avg/(g_m1 + g_m2) = 669 fF/160.9 nS = 4.159 us, a ratio of 0.979.

The plain-mirror cell with the MIM of the earlier run was signed off by `signoff run signoff/tab_neuron_sg13g2.toml` with SIGNOFF OPEN on the tail row alone, and its extracted netlist gave the following figures. Section 11.5 gives those of the cascoded cell.

| figure | tt | ss_low | ff_high | sf | fs | limit |
|---|---|---|---|---|---|---|
| dc.supply_current_na | 21.36 | 20.50 | 23.88 | 21.05 | 21.84 | at most 30 |
| dc.tail_current_na | 5.453 | 5.168 | 6.293 | 5.350 | 5.615 | 4.5 to 5.5 |
| dc.ihid_swing_ratio | 1.049 | 1.059 | 1.042 | 1.052 | 1.046 | at least 0.9 |
| noise.avg_noise_mv | 0.161 | 0.156 | 0.166 | 0.160 | 0.161 | at most 5 |
| step.avg_tau_us | 3.74 | 4.28 | 2.93 | 3.79 | 3.64 | at most 10 |

The midpoint spread on that extracted netlist was 12.71 mV (sigma of 30 samples at tt). The tail row stayed open at ff_high and fs with the figures of section 9.3, and that run of the study added 160 trials to the attempts of section 9.4 without a closer one.

## 11 Cascoded tail mirror

### 11.1 Ratio at every corner

The diode mb sits under the diode-connected cascode mcb, and each copy's cascode holds its drain (`cx`, `cy`, `cs`) near the diode voltage on `nb`. All eight devices are sg13_lv_nmos 0.15/1.0 um with m = 2. The ratios of each copy to the 5 nA reference at V_cm, from a probe copy of the dc bench with an ammeter at each copy's drain, are given below with the node voltages.

| corner  | V(ibias) | V(nb)   | V(cx)   | V(sx)  | ratio x | ratio y | ratio s | dc.tail_current_na |
|---------|----------|---------|---------|--------|---------|---------|---------|--------------------|
| tt      | 0.2786   | 0.1305  | 0.1325  | 0.4347 | 1.0011  | 1.0011  | 1.0012  | 5.006              |
| ss_low  | 0.4559   | 0.2140  | 0.2118  | 0.3153 | 0.9990  | 0.9990  | 0.9991  | 4.995              |
| ff_high | 0.1124   | 0.0530  | 0.0593  | 0.5499 | 1.0353  | 1.0353  | 1.0357  | 5.177              |
| sf      | 0.3672   | 0.1722  | 0.1727  | 0.4039 | 1.0002  | 1.0002  | 1.0003  | 5.001              |
| fs      | 0.1930   | 0.0904  | 0.0937  | 0.4636 | 1.0045  | 1.0045  | 1.0047  | 5.023              |

At ff_high the cascode diode itself sits at 59 mV (2.3 U_T) and is not saturated, so the output cascode lifts `cx` 6.3 mV above `nb`. A bottom device in weak inversion below saturation carries 1 − exp(−V_DS/U_T), which gives 0.8987/0.8713 = 1.031 for the two drain voltages, most of the 1.035 read.

### 11.2 Headroom at ss_low

The probe swept the common input (`vx` = `vy` = `vsysoff`) from 0.05 to 0.8 V in 1 mV steps at ss_low. The lowest input at which each tail still copies within 10 percent is given below.

| mirror            | x and y tails | sigmoid tail | ratio at V_cm (0.54 V) | largest ratio |
|-------------------|---------------|--------------|------------------------|---------------|
| plain, 0.15/2.8   | 0.252 V       | 0.239 V      | 1.033                  | 1.091         |
| cascoded, 0.15/1.0| 0.261 V       | 0.248 V      | 0.999                  | 1.0005        |

The stacked diode costs 9 mV of input range, and V_cm sits 0.28 V above the edge, so the cascode gates are biased from the stacked diode and no low-voltage branch is drawn.

### 11.3 Attempts

Each attempt below was simulated with `signoff sim signoff/tab_neuron_sg13g2.toml dc --schematic`, in the table format of section 9.4. The pairs are 0.3/0.45 and the load 1/2 in every one, and the mirror column gives the bottom devices and then the cascodes. Attempt 54 is the schematic.

| attempt | mirror                     | pairs    | load   | gate area (um²) | conclusion                                                     |
|---------|----------------------------|----------|--------|-----------------|----------------------------------------------------------------|
| 53      | 0.15/2.8, cascode 0.15/2.8 | 0.3/0.45 | 1/2    | 16.34           | ff_high 5.114 nA, tail sigma 0.653 nA, too long to sit beside  |
| 54      | 0.15/1, cascode 0.15/1     | 0.3/0.45 | 1/2    | 12.02           | ff_high 5.177 nA, tail sigma 1.13 nA, chosen                   |
| 55      | 0.15/0.6, cascode 0.15/0.6 | 0.3/0.45 | 1/2    | 11.06           | ff_high 5.150 nA, tail sigma 1.48 nA                           |
| 56      | 0.15/0.45, cascode 0.15/0.45 | 0.3/0.45 | 1/2  | 10.70           | ff_high 5.115 nA, tail sigma 1.73 nA                           |
| 57      | 0.15/1, cascode 0.15/0.45  | 0.3/0.45 | 1/2    | 11.36           | ff_high 5.193 nA                                               |
| 58      | 0.15/1.4, cascode 0.15/0.7 | 0.3/0.45 | 1/2    | 12.14           | ff_high 5.187 nA, tail sigma 0.946 nA                          |
| 59      | 0.15/2, cascode 0.15/1     | 0.3/0.45 | 1/2    | 13.22           | ff_high 5.167 nA, tail sigma 0.782 nA                          |
| 60      | 0.15/1, cascode 0.15/2     | 0.3/0.45 | 1/2    | 13.22           | ff_high 5.151 nA, tail sigma 1.14 nA                           |
| 61      | 0.3/1, cascode 0.3/1       | 0.3/0.45 | 1/2    | 14.42           | ff_high 5.161 nA, tail sigma 0.774 nA                          |

Every attempt meets tail_current at all five corners on the schematic (4.986 to 5.193 nA) and the supply row (20.58 nA or less). The midpoint spread stays at 14.9 to 15.2 mV. At 1.0 um the bottom and cascode groups stand side by side in the cell, which measures 26.775 × 21.165 um (566.7 um²) with the MIM at 22.08 × 19.965 um, the largest that fits over the groups.

### 11.4 Crossings

On the schematic, dc reads a tail current of 8.49 nA and a supply current of 30.46 nA at ff, 85 °C and 1.08 V, and 4.99 nA and 19.98 nA at ss, −40 °C and 1.32 V (`--corner ff_high --at temp=85 --at vdd=1.08` and `--corner ss_low --at temp=-40 --at vdd=1.32`). The fast and hot crossing is missed.

The same two runs on the extracted cell, without `--schematic`, read 8.485 nA and 30.456 nA at ff, 85 °C and 1.08 V, and 4.993 nA and 19.978 nA at ss, −40 °C and 1.32 V. Both rows miss at the fast and hot crossing on the extracted cell as on the schematic: the bottom diode sits below one thermal voltage there, where no copy of a weak-inversion mirror holds its ratio (design review, section 5, finding R21). Section 13 gives every row at the four crossings for the sizes of the population study.

### 11.5 Extracted cell

`signoff run signoff/tab_neuron_sg13g2.toml` on the hand-sized cascoded cell (kept as `sizing/sg13g2/earlier.spice`) passed drc, lvs and pex, its seven spec items and its three planted faults, and ended with SIGNOFF PASS. The figures of its extracted netlist are given below.

| figure | tt | ss_low | ff_high | sf | fs | limit |
|---|---|---|---|---|---|---|
| dc.supply_current_na | 20.02 | 19.99 | 20.53 | 20.00 | 20.07 | at most 30 |
| dc.tail_current_na | 5.006 | 4.995 | 5.177 | 5.001 | 5.023 | 4.5 to 5.5 |
| dc.ihid_swing_ratio | 1.001 | 1.001 | 1.007 | 1.001 | 1.002 | at least 0.9 |
| noise.avg_noise_mv | 0.158 | 0.153 | 0.164 | 0.158 | 0.158 | at most 5 |
| step.avg_tau_us | 4.26 | 4.63 | 3.72 | 4.23 | 4.25 | at most 10 |

The cell measures 26.775 × 21.165 um (566.69 um²), the widest sigmoid reads 140.88 mV at ff_high, and the midpoint spread is 13.15 mV (sigma of 30 samples at tt). The fault tail_mirror_x4, a bottom device four times wider in the x tail, is caught by the supply row at ss_low (37.79 nA against 30); at the other corners the supply current stays under its limit (29.46 nA at sf, 24.17 nA at tt, 20.80 nA at fs and 19.20 nA at ff_high). Runs of `signoff sim signoff/tab_neuron_sg13g2.toml dc` on a faulted copy give the tail row, the mean of the three copies, outside its limit at tt, ss_low and sf (6.39, 10.93 and 8.15 nA) and inside it at ff_high and fs (4.73 and 5.27 nA). At ff_high the faulted cell meets both rows, and its supply current falls below the clean cell's; the node voltages of that corner were not probed, so the cause is not given here.


## 12 Diversity

The fit of x² + y² needs tuning curves whose midpoints spread across the input range, because the target is even about the centre of the grid and a sigmoid centred there adds only a constant and an odd part, so a spread of the weights alone does not help it.

Each row below was measured by `.venv/bin/python -m goplin.sizing.diversity --kit sg13g2 --schematic FILE --label NAME`, run from the project root, with the settings given below the table. Every run works on the schematic netlist, three ngspice processes at a time. The weight ratio is the drain current of the bottom device mtx over that of mty at the operating point with `vx`, `vy` and `vsysoff` at V_cm, read from the PSP instance inside each kit subcircuit. The ratio and the sigmoid midpoint of the dc bench's sweep are taken at tt over 30 mismatch samples with the sign-off's seeds 1 to 30, and both sigmas use n − 1. The fit errors are those of the whole population bench at tt for mismatch draws 1 to 3. The binding rows are simulated at the five sign-off corners by the sizing study's trial evaluation, and the least-margin row is the one whose worst value lies closest to its bound less the study's margin, or furthest past it. The area is that row's only value and is marked (layout).

The figures of each sizing are given in the following table. Sizes are finger widths and lengths in um, with two fingers a device, and every variant starts from the schematic as signed off before the population study (`sizing/sg13g2/earlier.spice`), labelled earlier. The cascodes stay at 0.15/1.0 in every row.

| sizing | pair W/L | tail W/L | weight-ratio sigma | midpoint sigma (mV) | square fit error, draws 1 to 3 | ladder fit error, draws 1 to 3 | worst-corner noise (mV) | least-margin binding row, worst value |
|---|---|---|---|---|---|---|---|---|
| hand-sized | 0.3/0.45 | 0.15/1 | 0.385 | 15.1 | 0.536, 0.563, 0.558 | 0.136, 0.230, 0.150 | 0.621 | cell_area, 566.7 um² (layout) |
| earlier | 0.3/0.45 | 0.15/1 | 0.385 | 15.1 | 0.549, 0.524, 0.529 | 0.177, 0.209, 0.211 | 0.166 | cell_area, 566.7 um² (layout) |
| pairs 0.25/0.5 | 0.25/0.5 | 0.15/1 | 0.385 | 15.3 | 0.551, 0.524, 0.529 | 0.181, 0.212, 0.215 | 0.167 | cell_area, 566.7 um² (layout) |
| pairs 0.15/0.45 | 0.15/0.45 | 0.15/1 | 0.385 | 18.0 | 0.535, 0.524, 0.531 | 0.190, 0.224, 0.222 | 0.179 | cell_area, 567.1 um² (layout) |
| tails 0.15/0.6 | 0.3/0.45 | 0.15/0.6 | 0.514 | 15.1 | 0.557, 0.527, 0.617 | 0.187, 0.196, 0.226 | 0.166 | cell_area, 566.7 um² (layout) |
| tails 0.15/0.45 | 0.3/0.45 | 0.15/0.45 | 0.609 | 15.2 | 0.571, 0.526, 0.625 | 0.186, 0.189, 0.226 | 0.166 | cell_area, 566.7 um² (layout) |
| pairs and sigmoid pair 0.15/0.45 | 0.15/0.45 | 0.15/1 | 0.385 | 21.4 | 0.537, 0.523, 0.528 | 0.204, 0.219, 0.223 | 0.179 | cell_area, 567.1 um² (layout) |
| chosen | 0.23/0.51 | 0.25/0.56 | 0.392 | 19.0 | 0.524, 0.518, 0.526 | 0.200, 0.196, 0.208 | 0.191 | cell_area, 544.0 um² (layout) |

The chosen row is the point of the population study of section 13, measured the same way on the schematic that the sign-off now holds. The settings of each row are listed below.

| sizing | FILE | settings |
|---|---|---|
| hand-sized | sizing/sg13g2/hand_sized.spice | none |
| earlier | sizing/sg13g2/earlier.spice | none |
| chosen | schematics/sg13g2/tab_neuron.spice | none |
| pairs 0.25/0.5 | sizing/sg13g2/earlier.spice | `--set pair_w=0.25 --set pair_l=0.5` |
| pairs 0.15/0.45 | sizing/sg13g2/earlier.spice | `--set pair_w=0.15 --set pair_l=0.45` |
| tails 0.15/0.6 | sizing/sg13g2/earlier.spice | `--set tail_w=0.15 --set tail_l=0.6` |
| tails 0.15/0.45 | sizing/sg13g2/earlier.spice | `--set tail_w=0.15 --set tail_l=0.45` |
| pairs and sigmoid pair 0.15/0.45 | sizing/sg13g2/earlier.spice | `--set pair_w=0.15 --set pair_l=0.45 --set sigmoid_w=0.15 --set sigmoid_l=0.45` |

The pair settings resize m1x, m2x, m1y and m2y, the tail settings resize the bottom devices mb, mtx, mty and mts, and the sigmoid settings resize m3a and m3b. The tails already sit at the kit's least width, so only their length shrinks, and no length in these rows goes under the 0.45 um that a finger row allows. The seven runs took 129 s together on a machine shared with two sizing studies, 16 to 22 s each.

The weights follow the tail mirror alone. Shortening the bottom devices from 1.0 to 0.6 and 0.45 um raises the ratio sigma from 0.385 to 0.514 and 0.609, and the pair sizes leave it at 0.385. The kit gives each device a threshold deviation of 3.9 mV/√(m·W·L) and a mobility factor deviation of 0.005/√(m·W·L), with W and L in um, and a width deviation of 4 nm. For a tail device of 2 × 0.15/1.0 these are 7.12 mV, 0.9 percent and 2.7 percent. With g_m/I_D = 31.9 V⁻¹ of mtx at tt, read as `@n.xdut.xmtx.nsg13_lv_nmos[gm]` and `[ids]` in a probe copy of the dc bench, each tail spreads by 0.229 in the logarithm of its current, and the ratio of two independent tails by 0.323. The same command with `--samples 200` on the earlier schematic reads 0.318 in the logarithm of the ratio and a ratio sigma of 0.327, within 2 percent of the estimate. The 30 samples of the table read 0.377 in the logarithm, 17 percent high by the spread of 30 samples, and the 0.6 and 0.45 um tails read 0.487 and 0.560 against estimates of 0.417 and 0.479, high by the same 17 percent, because all rows share those draws.

The midpoints spread little on this kit. Pairs at 0.25/0.5 leave the sigma at 15.3 mV, pairs at 0.15/0.45 raise it to 18.0 mV, and with the sigmoid pair at 0.15/0.45 as well it reaches 21.4 mV. The tails move it by 0.13 mV at most. Over 200 samples the earlier schematic reads 13.9 mV.

The square fit error stays at 0.523 to 0.625 in every row, against 0.532 for the best constant, so no size of the pairs, the sigmoid pair or the tails drawn here lets the offset-free case learn the target. The ladder fit error lies at 0.136 to 0.230 in every row.

The noise rises from 0.166 mV to 0.167 mV with pairs at 0.25/0.5 and to 0.179 mV at 0.15/0.45, and the tails leave it as it is. The hand-sized schematic, without its MIM, reads 0.621 mV.

Every sizing meets every binding row with the study's margins, and the cell area is the least margin in each, at 566.7 to 567.1 um² against 600. The time constant falls from 4.44 us to 4.41 us at ss_low with the smallest pairs, and the shorter tails lower the tail current at ff_high from 5.177 nA to 5.141 nA (0.6 um) and 5.105 nA (0.45 um).

The kit draws one deviation of each kind a device instance, and scales the threshold and mobility deviations by the device's area. The variants change sizes only, so every sample and draw uses the same random numbers as the earlier schematic, and the differences between the variants are paired. The hand-sized schematic holds the same devices as the earlier one, and its sample decks read the same figures. Its population draws are other draws, because the MIM of the earlier schematic draws a mismatch of its own, which moves the random numbers of every later neuron in the population deck. The midpoint sigma of the earlier schematic (15.05 mV) equals the midpoint_spread that `signoff sim signoff/tab_neuron_sg13g2.toml dc --schematic --samples 30` printed while that schematic was committed. The device probes were compared with 0 V ammeters in the drains of mtx and mty by the same command with `--ammeters` on the earlier schematic, and the 30 ratios agree within 10⁻⁶.

## 13 Population study

The sizing study (`python -m goplin.sizing.study --kit sg13g2`, report `sizing/sg13g2/report.md`) now minimises two objectives, the worst-corner noise at `avg` and the square fit error of the population bench, the mean over mismatch draws 1 to 3 at tt on the schematic. Every binding row stays a constraint at the five sign-off corners, and device widths and lengths are drawn on a log scale. It ran 160 trials in batches of 8 on 3 workers in 45.1 min, with no failed trial. 92 trials are feasible, none of them meets the tail row at ff and 85 °C as well, and the front of the feasible trials holds 8 points.

The front is flat in fit error, 0.5230 to 0.5245, against 0.5323 for the best constant, because no size in the study's ranges spreads the midpoints by more than about 20 mV (section 12). Trial 120 was chosen, the point of least fit error on that front, and `python -m goplin.sizing.apply --kit sg13g2 --write` wrote it into the schematic. Its sizes are listed below against the hand-sized cascoded point of section 11, with widths per finger and 2 fingers a device.

| group | devices | earlier W/L (um) | chosen W/L (um) |
|---|---|---|---|
| input pairs | m1x, m2x, m1y, m2y | 0.3 / 0.45 | 0.23 / 0.51 |
| load | mp1, mp2 | 1.0 / 2.0 | 1.01 / 2.14 |
| tail mirror | mb, mtx, mty, mts | 0.15 / 1.0 | 0.25 / 0.56 |
| cascodes | mcb, mcx, mcy, mcs | 0.15 / 1.0 | 0.16 / 1.26 |
| sigmoid pair | m3a, m3b | 0.3 / 0.45 | 0.15 / 0.48 |
| MIM at `avg` | xcavg | 22.08 × 19.965 | 20.0 × 16.1 |

On the schematic the chosen point reads a worst-corner noise of 0.2032 mV, at ff and 85 °C, and a fit error of 0.5230 (0.524, 0.518 and 0.526), against 0.6212 mV and 0.5526 for the hand-sized point. The cell is 25.695 × 21.17 um (543.96 um²).

`python -m goplin.sizing.gm_check --kit sg13g2` checks the chosen point at tt (report `sizing/sg13g2/gm_check.md`). Both input devices read g_m = 81.28 nS against I_b/(2nU_T) = 81.47 nS, a ratio of 0.998, with n = 1.189 and I_b = 5.01 nA. The step bench reads 2.963 us against C_avg/(g_m1 + g_m2) = 489.5 fF/162.6 nS = 3.011 us, a ratio of 0.984.

The extracted netlist, signed off by `signoff run signoff/tab_neuron_sg13g2.toml -j 3` with SIGNOFF PASS, gives the following figures.

| figure | tt | ss_low | ff_high | sf | fs | limit |
|---|---|---|---|---|---|---|
| dc.supply_current_na | 20.03 | 19.96 | 20.29 | 20.01 | 20.07 | at most 30 |
| dc.tail_current_na | 5.010 | 4.988 | 5.095 | 5.002 | 5.023 | 4.5 to 5.5 |
| dc.ihid_swing_ratio | 1.003 | 1.004 | 1.005 | 1.003 | 1.003 | at least 0.9 |
| dc.sigmoid_width_mv | 136.5 | 136.1 | 136.4 | 135.7 | 136.8 | at most 250 |
| noise.avg_noise_mv | 0.181 | 0.175 | 0.187 | 0.181 | 0.181 | at most 5 |
| step.avg_tau_us | 3.16 | 3.45 | 2.81 | 3.15 | 3.16 | at most 10 |

The midpoint spread on the extracted netlist is 18.66 mV (sigma of 30 samples at tt). The population bench on the extracted netlist gives the fit errors below for the three draws of the sign-off.

| draw | square_fit_error | normalised | largest weight | ladder_fit_error | normalised | largest weight |
|---|---|---|---|---|---|---|
| 1 | 0.5363 | 1.008 | 19.1 | 0.1631 | 0.306 | 15.8 |
| 2 | 0.5257 | 0.988 | 12.7 | 0.1062 | 0.199 | 8.0 |
| 3 | 0.5404 | 1.015 | 17.4 | 0.1671 | 0.314 | 4.8 |

The offset-free case reads the constant's 0.5323 within 0.01 on every draw, so it learns the mean alone, and only the offset ladder lets the population fit the target. The fault tail_mirror_x4, the bottom device of the x tail four times wider, is caught by the supply row at ss_low (40.79 nA) and sf (34.50 nA); at tt it reads 29.74 nA, at fs 26.05 nA and at ff_high 23.46 nA.

The crossings (`make crossings CROSSINGS_KIT=sg13g2`, report `sizing/sg13g2/crossings.md`) meet every row at ss and -40 °C and with the passives crossed against the transistors. At ff, 85 °C and 1.08 V the tail reads 7.387 nA on the extracted netlist, against 8.485 nA at the earlier point, and the supply 27.16 nA, which now meets its row. An operating point of the schematic there puts the reference diode `nb` at 22.4 mV, below one thermal voltage (30.9 mV), and the drains of the copies at 42.3 mV, so each copy follows its own drain voltage (design review, section 5, finding R21). The tail row at that crossing stays open.

## 14 Reference diode

### 14.1 Design

The bottom diode under the stacked cascode sets the gate of the three bottom copies, so its threshold deviation moves the three tails together. It widens the spread of the supply current, but not that of the weights, which follow the bottom copies against each other, or that of the midpoints, which follow the pairs. With the bottom diode as small as a copy, 100 mismatch samples of the extracted cell at tt (seed 7331) read supplies of 12.35 to 34.15 nA, 2 of them over 30 nA, and the sign-off's own 30 samples reached 31.94 nA (design review, finding R35). The bottom diode is therefore drawn as four units of the bottom copy's own size, 0.25/0.56 um with m = 2, two in parallel over two, under the unchanged cascode diode mcb. The group has the unit's W/L and four times its area, so its threshold deviation is half that of a copy. The copies and the cascodes are unchanged. The devices of the tail mirror are listed below.

| device | drain | gate | source | function |
|---|---|---|---|---|
| xmb1, xmb2 | nb | nb | nbm | upper units of the bottom diode |
| xmb3, xmb4 | nbm | nb | vss | lower units of the bottom diode |
| xmtx, xmty, xmts | cx, cy, cs | nb | vss | bottom copies |
| xmcb | ibias | ibias | nb | cascode diode |
| xmcx, xmcy, xmcs | sx, sy, ss | ibias | cx, cy, cs | cascodes of the copies |

The layout draws the four units among the bottom copies in the tail group, in two rows that are mirror images of each other, as on SKY130 (TAB hidden neuron, SKY130: hand calculation, section 12.1). The tail level grows 3 um wider, so the sigmoid group stands beside the load and the pairs share the next level. The cell measures 28.695 × 17.30 um (496.42 um²) against 25.695 × 21.17 um (543.96 um²) before. Its groups end 0.32 um lower than the MIM that the study chose for the earlier arrangement, so the MIM now sets the cell's height, which `tests/test_tab_neuron.py` lists as a miss.

### 14.2 Ratio at the corners

The node voltages and the tail current of the dc bench at V_cm are given below for the single bottom diode and for the group, on the schematic at the five corners. The tails are `signoff sim signoff/tab_neuron_sg13g2.toml dc --schematic` on the schematic of each diode, and the node voltages come from an operating point of a probe copy of the same decks.

| corner | V(nb), one unit | V(nb), group | V(nbm) | V(cx), group | tail, one unit (nA) | tail, group (nA) | group against unit |
|---|---|---|---|---|---|---|---|
| tt | 0.1388 | 0.1400 | 0.0196 | 0.1408 | 5.010 | 5.208 | 1.040 |
| ss_low | 0.2111 | 0.2136 | 0.0206 | 0.2092 | 4.988 | 5.406 | 1.084 |
| ff_high | 0.0714 | 0.0717 | 0.0173 | 0.0776 | 5.096 | 5.147 | 1.010 |
| sf | 0.1749 | 0.1768 | 0.0201 | 0.1756 | 5.002 | 5.306 | 1.061 |
| fs | 0.1046 | 0.1053 | 0.0189 | 0.1079 | 5.023 | 5.132 | 1.022 |

Here the group is weaker than one unit, the opposite of SKY130. It needs 0.3 to 2.5 mV more on `nb`, so each copy carries 1.0 to 8.4 percent more. An operating point of one unit at tt, with gate and drain at 0.140 V, shows why. Its source acts almost as a long channel's, exp(−0.96 V_S/U_T), so the middle node sits near U_T ln 2 (19.6 mV at tt against 17.9 mV). Its drain-induced barrier lowering is strong, though: 40 mV less on its drain lowers its current by 5.2 percent at tt and by 4.2 percent at ss_low. The lower units sit at 17 to 21 mV on their drains, while each bottom copy's drain is held by its cascode at V(cx), within 6 mV of V(nb). The copies keep a lowering that half of the group loses, so they carry more than the group, and the more so the higher `nb` sits, from 1.0 percent at ff_high (72 mV) to 8.4 percent at ss_low (214 mV).

The tail row on the extracted cell reads 5.132 to 5.406 nA at the five corners. Its least margin is at ss_low, 0.094 nA under the limit of 5.5 nA, and 0.006 nA past the study's margin of 5.4 nA, so a study run on this arrangement would count the point as just outside its constraints. The cascode diode could lower the copies' drains and take back part of the shift. Probes with mcb at 0.20, 0.24 and 0.32 um moved ss_low to 5.373, 5.345 and 5.299 nA but raised ff_high to 5.215, 5.247 and 5.270 nA, and a wider mcb no longer fits the cascode group, whose devices share one size, so mcb stays as the copies' cascodes.

### 14.3 Spread before and after

The figures below were taken with the single bottom diode on the tree of commit 4bf9de9 and with the group on the tree of commit bc41dd8, by the commands listed after the table. The sign-off's figures are those of `signoff run signoff/tab_neuron_sg13g2.toml` on each tree.

| figure | netlist | single diode | group | command |
|---|---|---|---|---|
| supply current, 100 samples at tt, seed 7331 (nA) | extracted | 12.35 to 34.15, sigma 4.18, 2 over 30 | 15.62 to 26.45, sigma 2.65, none over 30 | A |
| mean tail current, the same samples (nA) | extracted | 2.45 to 9.72, sigma 1.39 | 3.54 to 7.15, sigma 0.88 | A |
| midpoint sigma, the same samples (mV) | extracted | 16.2 | 16.1 | A |
| supply current, the sign-off's 30 samples (nA) | extracted | 13.75 to 31.94, 1 over 30 | 14.65 to 27.14 | B |
| midpoint spread, the sign-off's 30 samples (mV) | extracted | 18.66 | 14.31 | B |
| weight-ratio sigma, 30 samples | schematic | 0.392 | 0.345 | C |
| midpoint sigma, 30 samples (mV) | schematic | 19.0 | 16.6 | C |
| weight-ratio sigma, 200 samples | schematic | 0.331 | 0.353 | C with `--samples 200` |
| midpoint sigma, 200 samples (mV) | schematic | 17.5 | 17.3 | C with `--samples 200` |
| square fit error, draws 1 to 3 | extracted | 0.5363, 0.5257, 0.5404 | 0.5232, 0.5345, 0.5311 | B |
| ladder fit error, draws 1 to 3 | extracted | 0.1631, 0.1062, 0.1671 | 0.1436, 0.1529, 0.1184 | B |
| square fit error, draws 1 to 10, mean and range | extracted | 0.536, 0.526 to 0.548 | 0.533, 0.523 to 0.544 | D |
| ladder fit error, draws 1 to 10, mean and range | extracted | 0.177, 0.106 to 0.241 | 0.178, 0.106 to 0.234 | D |
| square fit error, draws 1 to 3 | schematic | 0.524, 0.518, 0.526 | 0.538, 0.539, 0.544 | C |
| ladder fit error, draws 1 to 3 | schematic | 0.200, 0.196, 0.208 | 0.142, 0.159, 0.173 | C |

The commands are the following, each run from the project root.

| command | run |
|---|---|
| A | `signoff sim signoff/tab_neuron_sg13g2.toml dc --corner tt --samples 100 --seed 7331 -j 2` |
| B | `signoff sim signoff/tab_neuron_sg13g2.toml dc --corner tt -j 1` and the sign-off run |
| C | `.venv/bin/python -m goplin.sizing.diversity --kit sg13g2 --schematic schematics/sg13g2/tab_neuron.spice --label NAME` |
| D | `signoff sim signoff/tab_neuron_sg13g2.toml population --corner tt --samples 10 -j 3` |

The group narrows the supply spread from a sigma of 4.18 to 2.65 nA, and the sign-off's 30 samples now meet the stretch row supply_current_mismatch, their largest at 27.14 nA. The mean tail's sigma falls from 1.39 to 0.88 nA, 0.63 of its former value against the 0.66 that halving the diode's deviation gives (TAB hidden neuron, SKY130: hand calculation, section 12.3). The supply is not held in every sample beyond those rows, though. Of the 160 neurons of command D, whose post script prints the largest supply of each draw, one in draw 6 reads 32.15 nA, and the largest of each of the other nine draws lies between 22.63 and 29.00 nA.

Two 30-sample figures fall by more than 10 percent, the weight-ratio sigma on the schematic by 12 percent and the midpoint sigma by 13 percent on the schematic and 23 percent in the sign-off. Neither comes from the design. The group adds three instances ahead of the copies in the schematic and six fingers in the extracted cell, so every sample draws other random numbers for the copies and the pairs. A probe copy of the schematic with xmb2, xmb3 and xmb4 moved to the end of the subcircuit, where every other device keeps its draws, reads a weight-ratio sigma of 0.391 and a midpoint sigma of 19.0 mV by command C, and 0.330 and 17.5 mV with `--samples 200`, the single diode's figures. Over 100 extracted samples the midpoint sigma reads 16.2 and 16.1 mV, and over ten draws on the extracted cell the fit errors average the same with either diode.

### 14.4 Sizing study

The sizing study now holds the supply current on every neuron of its three population draws with the supply row's margin (at most 27 nA), as on SKY130 (TAB hidden neuron, SKY130: hand calculation, section 12.4). On the schematic with the group, `trial.simulate_population` at tt reads the 48 neurons of draws 1 to 3 at 15.06 to 26.15 nA, inside the margin. The tail row at ss_low, 5.406 nA on the schematic, lies 0.006 nA past the study's margin of 5.4 nA, so the chosen point would count as just outside the study's constraints. The full study was not run again with the group, so `sizing/sg13g2/report.md` still gives the single diode's figures. The short study of CI and its trial table were run again with the group.
