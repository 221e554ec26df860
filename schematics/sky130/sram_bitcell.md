# Weight-store bitcell, SKY130: hand sizing

## 1 Design

The bitcell is a 6T SRAM cell of two cross-coupled inverters (xpdl/xpul driving `q`, xpdr/xpur driving `qb`) and two access devices (xpgl from `bl` to `q`, xpgr from `blb` to `qb`) gated by `wl`. Every device is a 1.8 V core device (nfet_01v8, pfet_01v8) at the minimum length of 0.15 um, drawn under the kit's logic rules. The 8x8 array repeats the cell with mirrored rows.

All numbers below are for the schematic at tt, 27 °C and 1.8 V unless a corner is named.

## 2 Devices

The devices are listed below. The model names carry the prefix sky130_fd_pr__.

| device | model | drain | gate | source | bulk | W (um) | L (um) | function |
|---|---|---|---|---|---|---|---|---|
| xpgl | nfet_01v8 | bl | wl | q | vss | 0.42 | 0.15 | access, `q` side |
| xpgr | nfet_01v8 | blb | wl | qb | vss | 0.42 | 0.15 | access, `qb` side |
| xpdl | nfet_01v8 | q | qb | vss | vss | 0.84 | 0.15 | pull-down of `q` |
| xpdr | nfet_01v8 | qb | q | vss | vss | 0.84 | 0.15 | pull-down of `qb` |
| xpul | pfet_01v8 | q | qb | vdd | vdd | 0.42 | 0.15 | pull-up of `q` |
| xpur | pfet_01v8 | qb | q | vdd | vdd | 0.42 | 0.15 | pull-up of `qb` |

## 3 Ratios

The cell ratio is (W/L) of the pull-down over (W/L) of the access device, 0.84 / 0.42 = 2. It keeps the low node of a read below the trip point of the other inverter. The pull-up ratio is (W/L) of the pull-up over (W/L) of the access device, 0.42 / 0.42 = 1, and because holes are slower than electrons the access device overpowers the pull-up in a write. The access and pull-up devices are at the smallest width that the 1.8 V models are binned for (0.42 um), so the cell ratio is set by the pull-down width alone.

## 4 Hand estimate of the noise margins

The estimate uses the square law with the threshold voltages that the models give at the bias of each device (op at tt): 0.77 V for xpdl, 0.83 V for the access device with its source at the low node, and 0.70 V for the pull-up. The trip point of one inverter follows from equal currents in xpd and xpu, with k_p/k_n = (μp/μn)(W_pu/W_pd) ≈ (1/4)(0.5) = 1/8 and r = √(1/8) = 0.354.

V_M = (V_tn + r (V_DD − |V_tp|)) / (1 + r) = (0.77 + 0.354 × 1.10) / 1.354 = 0.86 V

The low node of a read, V_q, is where the saturated access device (drain at `bl` = 1.8 V) and the pull-down in its linear region carry the same current. With a cell ratio of 2 and a = V_DD − V_tn = 1.03 V, (a − V_q)² / 2 = 2 (a V_q − V_q² / 2) gives 3 V_q² − 6 a V_q + a² = 0, so V_q = a (1 − √(2/3)) = 0.19 V.

A piecewise-linear inverter with a gain of g ≈ 18 (the steepest slope of the simulated curve) changes its output over about V_DD / g = 0.10 V around V_M. The largest square of a hold lobe then spans from the low level (0 V) to the start of the other curve's transition.

| figure | hand estimate | simulated (schematic, tt) |
|---|---|---|
| trip point V_M | 0.86 V | 0.79 V (hold), 0.835 V (read) |
| low node in a read, V_q | 0.19 V | 0.165 V |
| hold SNM ≈ V_M − V_DD / (2g) | 0.81 V | 0.705 V |
| read SNM ≈ V_M − V_DD / (2g) − V_q | 0.62 V | 0.417 V |

The estimate is an upper bound, because the loaded inverter of a read leaves its low level gradually rather than at a knee, and the curve of the other inverter is bent the same way, so the square meets both curves before their straight parts. The simulated figures come from `signoff sim signoff/weight_sram_sky130.toml snm --schematic` with the margins taken by goplin.analysis.snm.

## 5 Schematic figures at the corners

The margins of the schematic at the five corners of the specification are given below, from `signoff sim signoff/weight_sram_sky130.toml snm --schematic --samples 30` and `signoff sim signoff/weight_sram_sky130.toml write --schematic`. The write margin is the voltage of the falling bit line at which the held cell flips, the smaller of the two sides.

| corner | hold SNM (mV) | read SNM (mV) | write margin (mV) |
|---|---|---|---|
| tt | 704.9 | 416.6 | 628.1 |
| ss_cold | 674.9 | 419.0 | 482.5 |
| ff_hot | 692.6 | 384.7 | 758.5 |
| fs_hot | 650.6 | 426.0 | 379.4 |
| sf_cold | 582.1 | 336.1 | 687.5 |

Over 30 mismatch samples at tt, the hold SNM reads 653.0 mV at the least (mean 690.3 mV, σ 13.6 mV) and the read SNM 357.5 mV at the least (mean 391.6 mV, σ 19.4 mV). Every figure holds the stretch limits (hold at least 300 mV, read at least 150 mV) with more than twice the margin.

## 6 The access_stronger fault

The planted fault draws both access devices four times as wide as the pull-downs (W = 3.36 um), a cell ratio of 0.25. The same hand estimate then gives (a − V_q)² / 2 = 0.25 (a V_q − V_q² / 2), so V_q = a (1 − √0.2) = 0.57 V against V_M = 0.86 V, and the square law leaves the faulted cell stable in a read by about 0.3 V. The simulation agrees in kind. The table below gives the read SNM of the faulted schematic at the corners (`signoff sim ... snm --schematic` with the fault's sizes).

| corner | read SNM of the faulted cell (mV) |
|---|---|
| tt | 68.7 |
| ss_cold | 110.8 |
| ff_hot | 154.6 |
| fs_hot | 131.0 |
| sf_cold | 100.8 |

With the bit lines held at 1.8 V and `wl` raised in 50 ps, the low node of the faulted cell settles at 0.715 V and its partner at 1.66 V, and the cell keeps its data. A read of this cell is therefore not destructive at any corner of the specification, and the pattern test reads it back without error. Three bench settings were tried on the schematic array, and none flipped a faulted cell: a bit-line load of 20 fF, 100 fF and 300 fF at all five corners. Wider pull-downs with the fault scaled with them (0.84, 1.26 and 1.68 um, each with access devices four times as wide) left the faulted read SNM between 69 and 208 mV at the five corners. With the bit lines held at 1.8 V, the faulted cell loses its data in a read only once the pull-ups are lengthened to 0.25 um or more (at tt), which would weaken the design's hold and read margins and is not done. The fault is listed as not caught in the open items.

That lengthened variant (access devices at 3.36 um and pull-ups at 0.25 um) was also run through the pattern test on the schematic array, as a probe of the test itself. Its read SNM reads 0 mV at tt, ff_hot and sf_cold (the curves cross once), and 88 and 94 mV at ss_cold and fs_hot, yet the pattern test found no bit error at any corner with a bit-line load of 20 fF or of 300 fF. A symmetric cell at a process corner has no side that it prefers, and the bit line on the side that holds 0 discharges first, so the cell falls back to its data when the word line closes. The pattern test therefore catches a read that flips a cell only when the flip outruns the bit-line discharge, and a cell that sits at the edge of read stability passes it. The noise-margin rows under mismatch are the rows that cover read stability.
