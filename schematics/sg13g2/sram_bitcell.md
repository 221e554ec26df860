# Weight-store bitcell, SG13G2: hand sizing

## 1 Design

The bitcell is the 6T cell of the SKY130 weight store, with the same ports, devices and nets: two cross-coupled inverters (xpdl/xpul driving `q`, xpdr/xpur driving `qb`) and two access devices (xpgl from `bl` to `q`, xpgr from `blb` to `qb`) gated by `wl`. Every device is a 1.2 V low-voltage device (sg13_lv_nmos, sg13_lv_pmos) at the kit's least length of 0.13 um, drawn from the SG13_dev PCells under the logic rules. The 8x8 array repeats the cell with mirrored rows.

All numbers below are for the schematic at tt, 27 °C and 1.2 V unless a corner is named.

## 2 Devices

The devices are listed below.

| device | model | drain | gate | source | bulk | W (um) | L (um) | function |
|---|---|---|---|---|---|---|---|---|
| xpgl | sg13_lv_nmos | bl | wl | q | vss | 0.3 | 0.13 | access, `q` side |
| xpgr | sg13_lv_nmos | blb | wl | qb | vss | 0.3 | 0.13 | access, `qb` side |
| xpdl | sg13_lv_nmos | q | qb | vss | vss | 0.6 | 0.13 | pull-down of `q` |
| xpdr | sg13_lv_nmos | qb | q | vss | vss | 0.6 | 0.13 | pull-down of `qb` |
| xpul | sg13_lv_pmos | q | qb | vdd | vdd | 0.3 | 0.13 | pull-up of `q` |
| xpur | sg13_lv_pmos | qb | q | vdd | vdd | 0.3 | 0.13 | pull-up of `qb` |

The widths are whole fingers of at least 0.3 um, where the PCell draws its contacts on every finger.

## 3 Ratios

The cell ratio is (W/L) of the pull-down over (W/L) of the access device, 0.6 / 0.3 = 2, and the pull-up ratio is 0.3 / 0.3 = 1, as on SKY130. The access and pull-up devices sit at the least contacted finger width, so the cell ratio is set by the pull-down width alone.

## 4 Hand estimate of the noise margins

The estimate follows the SKY130 note, with the threshold voltages that the models give at the bias of a read (op at tt, bit lines at 1.2 V, `wl` high, `q` low): 0.459 V for xpdl, 0.468 V for the access device with its source at the low node, and 0.417 V for the conducting pull-up. With k_p/k_n ≈ (1/4)(0.5) = 1/8 and r = 0.354, the trip point of one inverter is

V_M = (V_tn + r (V_DD − |V_tp|)) / (1 + r) = (0.459 + 0.354 × 0.783) / 1.354 = 0.544 V

The low node of a read follows from a cell ratio of 2 and a = V_DD − V_tn = 0.741 V as V_q = a (1 − √(2/3)) = 0.136 V. The steepest slope of the simulated hold curve is g = 18.1, so the transition spans about V_DD / g = 66 mV.

| figure | hand estimate | simulated (schematic, tt) |
|---|---|---|
| trip point V_M | 0.544 V | 0.550 V (hold), 0.575 V (read) |
| low node in a read, V_q | 0.136 V | 0.115 V |
| hold SNM ≈ V_M − V_DD / (2g) | 0.511 V | 0.474 V |
| read SNM ≈ V_M − V_DD / (2g) − V_q | 0.375 V | 0.260 V |

As on SKY130 the estimate is an upper bound, because the square meets both curves before their straight parts. The short-channel devices at 1.2 V leave the square law further than the 1.8 V devices of SKY130, and the read estimate is 44 percent above the simulation against 49 percent there. The simulated trip points and the low node come from `signoff sim signoff/weight_sram_sg13g2.toml snm --schematic --corner tt` and an operating point of one cell in a read with the same model deck.

## 5 Schematic figures at the corners

The margins of the schematic at the five corners of the specification are given below, from `signoff sim signoff/weight_sram_sg13g2.toml snm --schematic --samples 30` and `signoff sim signoff/weight_sram_sg13g2.toml write --schematic`. The write margin is the voltage of the falling bit line at which the held cell flips, the smaller of the two sides.

| corner | hold SNM (mV) | read SNM (mV) | write margin (mV) |
|---|---|---|---|
| tt | 473.7 | 260.4 | 340.0 |
| ss_cold | 477.3 | 267.4 | 251.1 |
| ff_hot | 465.3 | 238.8 | 413.2 |
| fs_hot | 402.9 | 204.7 | 349.4 |
| sf_cold | 463.6 | 272.7 | 220.0 |

Over 30 mismatch samples at tt, the hold SNM reads 453.9 mV at the least (mean 466.2 mV, σ 6.0 mV) and the read SNM 222.9 mV at the least (mean 252.2 mV, σ 8.3 mV). The worst corner is fs_hot for both margins, where the fast NMOS pull-down of one inverter meets the slow PMOS pull-up and the trip point falls.

## 6 Attempts

Each attempt below changed the schematic of section 2 alone and was simulated on the schematic with the same two commands. The worst corner of each figure is given.

| attempt | access | pull-down | pull-up | hold SNM (mV) | read SNM (mV) | write margin (mV) | conclusion |
|---|---|---|---|---|---|---|---|
| 1 | 0.3/0.13 | 0.6/0.13 | 0.3/0.13 | 402.9 fs_hot | 204.7 fs_hot | 220.0 sf_cold | chosen |
| 2 | 0.3/0.13 | 0.45/0.13 | 0.3/0.13 | 411.6 fs_hot | 187.8 fs_hot | 237.8 sf_cold | read margin 17 mV lower |
| 3 | 0.3/0.13 | 0.9/0.13 | 0.3/0.13 | 388.5 fs_hot | 227.9 fs_hot | 194.7 sf_cold | 23 mV of read margin for 0.3 um of width and 25 mV of write margin |
| 4 | 0.3/0.13 | 0.6/0.13 | 0.6/0.13 | 417.9 fs_hot | 227.6 fs_hot | 119.6 sf_cold | write margin halved |
| 5 | 0.4/0.13 | 0.8/0.13 | 0.3/0.13 | 392.8 fs_hot | 199.5 fs_hot | 249.8 sf_cold | wider for no read margin |

Every attempt holds the stretch rows at every corner. Attempt 1 keeps the SKY130 ratios at the least widths. Attempt 4 first read a hold SNM of 0 at ss_cold, where both lobes measure 481.2 mV, because the stable points of that butterfly sit on the ends of the sweep and the curves differ there by 1 uV of the same sign at both ends, so no change of sign was found. The noise-margin post now counts a meeting within 0.1 mV as a crossing, the case is kept as a test, and every figure of this table comes from the corrected post.

## 7 The access_stronger fault

The planted fault draws both access devices four times as wide as the pull-downs (W = 2.4 um), a cell ratio of 0.25. The hand estimate gives V_q = a (1 − √0.2) = 0.41 V against V_M = 0.544 V, a margin of 0.13 V, which is smaller than the 0.29 V of the SKY130 cell at 1.8 V. The read SNM of the faulted schematic at the corners is given below (`signoff sim ... snm --schematic` with the fault's sizes).

| corner | read SNM of the faulted cell (mV) |
|---|---|
| tt | 48.3 |
| ss_cold | 123.5 |
| ff_hot | 0 (one crossing) |
| fs_hot | 43.2 |
| sf_cold | 128.7 |

At ff_hot the faulted cell is not read-stable with its bit lines held at the supply. The pattern test precharges the bit lines and lets them float for the read, and the bit line on the side that holds 0 discharges first, so a symmetric cell may still fall back to its data, as the SKY130 note found. Section 8 gives what the pattern test read.

## 8 The fault in the pattern test

`signoff sim signoff/weight_sram_sg13g2.toml pattern --schematic` on the faulted schematic array found no bit error at any of the five corners, with 512 bits checked at each. At ff_hot the butterfly of a read crosses only at its midpoint, yet the floating bit line on the side that holds 0 falls fast enough that the faulted cell keeps its data when the word line closes. As on SKY130 the fault is not a fault of this cell in the pattern test, and it stands in the open items with these figures. The read noise-margin rows are the rows that cover read stability.
