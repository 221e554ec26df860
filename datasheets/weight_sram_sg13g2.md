# Weight store, SG13G2: 6T bitcell and 8x8 array

## 1 Design

The weight store holds the output weights of the TAB in 6T SRAM bitcells. The bitcell is two cross-coupled inverters and two access devices, all 1.2 V low-voltage devices at 0.13 um, placed as SG13_dev PCells by the library under the kit's logic rules. Each access device stands on its own diffusion, the two pull-downs share their `vss` diffusion and the two pull-ups their `vdd` diffusion, the local wiring is on Metal1 and the cross-couple on Metal2. The cell carries its own n-well tie under the `vdd` rail and its own substrate tie under the `vss` rail, on the two edges that a mirrored row abuts, so the cell is tied when it stands alone and an abutting row shares its ties. The 8x8 array is drawn with the `tiled_array` primitive, every odd row flipped about the x axis, with `vss` strapped on the left and `vdd` on the right in Metal2. The hand sizing and its estimates are in the bitcell sizing note (Weight-store bitcell, SG13G2: hand sizing).

All figures below are from the extracted netlists (Magic extraction with wiring capacitance) of the sign-off run `taskset -c 0,1 signoff run signoff/weight_sram_sg13g2.toml -j 2` on the tree of commit 4b544bc, unless another run is named.

## 2 Ports

The bitcell's ports are listed below. The storage nodes `q` and `qb` are labelled in the bitcell's top cell, so benches reach them in the extracted netlist as `xdut.q` and `xdut.qb`.

| port | direction | function |
|---|---|---|
| bl | inout | bit line, `q` side (Metal2) |
| blb | inout | complementary bit line, `qb` side (Metal2) |
| wl | input | word line (Metal1) |
| vdd | supply | 1.2 V, rail on the n-well tie (Metal1) |
| vss | supply | ground, rail on the substrate tie (Metal1) |

The array's ports are `bl0` to `bl7`, `blb0` to `blb7`, `wl0` to `wl7`, `vdd` and `vss`, in that order. Column j holds the cells on `blj` and `blbj`, and row i the cells on `wli`.

## 3 Devices

The bitcell's devices are listed below.

| device | model | W (um) | L (um) | function |
|---|---|---|---|---|
| xpgl, xpgr | sg13_lv_nmos | 0.3 | 0.13 | access devices |
| xpdl, xpdr | sg13_lv_nmos | 0.6 | 0.13 | pull-down devices |
| xpul, xpur | sg13_lv_pmos | 0.3 | 0.13 | pull-up devices |

The cell ratio is 2 and the pull-up ratio is 1, as on SKY130. Every finger is at least 0.3 um wide, where the PCell contacts it. The array holds 384 devices, which LVS matches with 26 ports. The extracted wiring capacitance is 4.15 fF for the bitcell and 268.9 fF for the array.

## 4 Specification

The rows of the specification at the five corners are given below. Every corner is an ngspice run on the extracted netlists. The noise-margin rows come from one bitcell instance whose `q` and `qb` are forced in turn through series resistors altered between the sweeps, and the pattern rows from the extracted 8x8 array.

| row | limit | tt | ss_cold | ff_hot | fs_hot | sf_cold | kind |
|---|---|---|---|---|---|---|---|
| pattern_errors | at most 0 | 0 | 0 | 0 | 0 | 0 | binding |
| pattern_coverage | at least 256 | 512 | 512 | 512 | 512 | 512 | binding |
| hold_snm (mV) | at least 300 | 473.7 | 477.3 | 465.3 | 402.9 | 463.6 | stretch |
| read_snm (mV) | at least 150 | 260.4 | 267.4 | 238.8 | 204.7 | 272.7 | stretch |
| write_margin (mV) | measured | 338.7 | 249.6 | 412.2 | 348.0 | 218.8 | stretch |

The corners are tt (1.2 V, 27 °C), ss_cold (1.08 V, -40 °C), ff_hot (1.32 V, 85 °C), fs_hot (1.08 V, 85 °C) and sf_cold (1.08 V, -40 °C). The write margin is the voltage of the falling bit line at which the held cell flips with `wl` high, the smaller of the two sides, so a larger figure means an easier write.

The mismatch rows take 30 samples at tt with fixed seeds, as the table below gives. Every sample holds both limits.

| row | limit | least | mean | σ |
|---|---|---|---|---|
| hold_snm_mismatch (mV) | at least 300 | 456.5 (sample 14) | 467.8 | 5.3 |
| read_snm_mismatch (mV) | at least 150 | 235.8 (sample 14) | 252.1 | 7.3 |

## 5 Butterfly curves

The hold and read butterflies at tt and at fs_hot, the corner of the smallest margins, are drawn below with the largest square of each lobe. They are plotted by `python -m goplin.analysis.snm FOLDER --plot PNG` from the run folders of the sign-off run. At fs_hot the fast pull-downs and slow pull-ups lower the trip point of both inverters to about 0.45 V.

![Hold and read butterflies at tt](weight_sram_sg13g2_butterfly_tt.png)

![Hold and read butterflies at fs_hot](weight_sram_sg13g2_butterfly_fs_hot.png)

## 6 Pattern test

The pattern bench is the SKY130 deck, unchanged and fed from `{vdd}`. It writes all zeros, all ones, a checkerboard and its inverse into the extracted array, row by row, and reads every row twice before the next pattern is written. Bench switches precharge the bit lines and carry the write data, each bit line carries 20 fF of bench load, a cycle lasts 2 ns, and a read samples `blj − blbj` 0.9 ns after the word line rises, with a sense margin of 0.1 V.

The smallest bit-line difference of any read is given below for each corner.

| corner | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| smallest difference (mV) | 1022.6 | 884.3 | 1126.1 | 912.8 | 903.3 |

With its four planted faults, the whole configuration ran in 7 min 52 s on two cores (`taskset -c 2,3 signoff run signoff/weight_sram_sg13g2.toml -j 2` on the working tree that became commit 6b36c2c) against the 12 minutes allowed. Its spec check, the three benches at the five corners and the 30 mismatch samples on the clean cells, took 106 s of it, and the fault runs 365 s.

## 7 Corner crossings

The snm and write benches were run once outside CI on the extracted bitcell at the two crossings, with `signoff sim signoff/weight_sram_sg13g2.toml snm write --corner ff_hot --at vdd=1.08 --samples 0` and the same for ss_cold at 1.32 V. Both margins hold with room at the crossings, as the table below gives.

| crossing | hold SNM (mV) | read SNM (mV) | write margin (mV) |
|---|---|---|---|
| ff, 85 °C, 1.08 V | 399.0 | 210.5 | 309.9 |
| ss, -40 °C, 1.32 V | 552.3 | 315.0 | 353.3 |

## 8 Area

The areas below are the drawn bounding boxes that the sign-off reads, beside those of the SKY130 weight store (Weight store, SKY130: 6T bitcell and 8x8 array, section 8). The bitcell's bounding box is taller than its row pitch, because its tie strips, their implants and the n-well reach past the boundary that the array abuts on.

| cell | SG13G2 bounding box (um) | SG13G2 area (um²) | SG13G2 pitch (um) | SKY130 bounding box (um) | SKY130 area (um²) | SKY130 pitch (um) |
|---|---|---|---|---|---|---|
| sram_bitcell | 3.57 × 3.805 | 13.58 | 3.57 × 3.175 (11.33 um²) | 2.43 × 3.845 | 9.34 | 2.43 × 3.37 (8.19 um²) |
| sram_array_8x8 | 29.56 × 25.82 | 763.24 | | 20.36 × 27.38 | 557.46 | |

The SG13G2 cell is 38 percent larger in pitch area, although its devices are shorter. Each device is a PCell with its own contacted diffusion, so the access device and the pull-down do not share the storage-node diffusion as they do in the SKY130 drawing, and the cross-couple needs two Metal2 tracks between the NMOS and PMOS rows because SG13G2 has no local-interconnect layer.

## 9 Planted faults

The configuration plants four faults, as the table below gives.

| fault | change | must fail | result |
|---|---|---|---|
| bitcell_tie_deleted | the n-well tie under the `vdd` rail removed from the bitcell generator | drc | caught by LU.a on both cells (64 places on the array) |
| access_stronger | both access devices 2.4 um wide, four times the pull-downs, in the schematic and the rebuilt layout | spec:pattern_errors | not caught |
| cell_stuck | the bitcell of row 2, column 5 with its left gate line on `vdd` in place of `qb`, in the schematic and the array generator | spec:pattern_errors | caught, 4 bits wrong at every corner |
| wordline_bridge | the access devices of row 4 on word line 3 and the port `wl4` on a stub that joins nothing, in the schematic and the array generator | spec:pattern_errors | caught, 64 bits wrong at every corner |

Under access_stronger the faulted array read back every bit at the five corners, with a smallest bit-line difference of 926.1 to 1130.7 mV. With its bit lines held at the supply the faulted cell has no read noise margin at ff_hot and 43 to 129 mV at the other corners, so the cell is read-unstable at ff_hot in DC, but the pattern test's floating bit lines do not flip it. The analysis is in sections 7 and 8 of the bitcell sizing note, and the fault stands as an open item in `signoff/pending`.

The stuck cell and the bridged word line break storage without breaking lvs, so only the pattern test can see them. The stuck cell holds `q` at 0, so its two reads in the all-ones pattern and in the checkerboard that writes it a 1 read 0. Word line 3 writes rows 3 and 4 together and word line 4 opens no cell, so every read of row 4 finds no difference between the bit lines (0.0 mV at sf_cold), which counts as an error in all 8 columns, twice in each of the four patterns. Row 3 reads correctly, because both rows hold its word. The bit errors of the faulted arrays below were read with `signoff sim signoff/weight_sram_sg13g2.toml pattern --corner C -j 1` on the extracted arrays, one run a corner.

| fault | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| cell_stuck | 4 | 4 | 4 | 4 | 4 |
| wordline_bridge | 64 | 64 | 64 | 64 | 64 |

Every run checked 512 bits. On SG13G2 the cell's left pull-up is gated by `vdd` with its pull-down, because the fault is planted as on SKY130, whose cell has no room for a contact on the pull-down's gate alone.
