Weight store's write path, one write of word 0 with the chain replaced by sources
* ----------------------------------------------------------------------------
* write_path.sp  The write of the sign cell without the shift chain
* ----------------------------------------------------------------------------

* benches/tab_row/write_pulse.py sets bit_0 to bit_10 (the word in shift order, a2 first), held,
* width, load and step as for the store's deck, and defines loader_write, the loader of the
* schematic without its chain, clock buffer and dout, with the stage outputs as ports.

.param we_edge   = 0.1n
.param we_start  = 2n
.param check     = {we_start + width + 20n}

* supply
vdd     vdd     0       {vdd}
vss     vss     0       0

* stage outputs holding the word: stage k holds bit_(10 - k)
vq0     q0      0       {vdd * bit_10}
vq1     q1      0       {vdd * bit_9}
vq2     q2      0       {vdd * bit_8}
vq3     q3      0       {vdd * bit_7}
vq4     q4      0       {vdd * bit_6}
vq5     q5      0       {vdd * bit_5}
vq6     q6      0       {vdd * bit_4}
vq7     q7      0       {vdd * bit_3}
vq8     q8      0       {vdd * bit_2}
vq9     q9      0       {vdd * bit_1}
vq10    q10     0       {vdd * bit_0}
vqb0    qb0     0       {vdd * (1 - bit_10)}
vqb1    qb1     0       {vdd * (1 - bit_9)}
vqb2    qb2     0       {vdd * (1 - bit_8)}
vqb3    qb3     0       {vdd * (1 - bit_7)}
vqb4    qb4     0       {vdd * (1 - bit_6)}
vqb5    qb5     0       {vdd * (1 - bit_5)}
vqb6    qb6     0       {vdd * (1 - bit_4)}
vqb7    qb7     0       {vdd * (1 - bit_3)}
vqb8    qb8     0       {vdd * (1 - bit_2)}
vqb9    qb9     0       {vdd * (1 - bit_1)}
vqb10   qb10    0       {vdd * (1 - bit_0)}

* write strobe, width between the starts of its two edges
vwe     we      0       pwl(0 0  {we_start} 0  {we_start + we_edge} {vdd}  {we_start + width} {vdd}
+                           {we_start + width + we_edge} 0)
vre     re      0       0

xwrite  we re q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vdd vss  loader_write
xarray  bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vdd vss  sram_array_8x8

* sign node's gate load on both storage nodes of the cell of bit 7, word 0
cq      xarray.xr0.xc7.q   0  {load}
cqb     xarray.xr0.xc7.qb  0  {load}

.ic v(xarray.xr0.xc7.q)={vdd * held} v(xarray.xr0.xc7.qb)={vdd * (1 - held)}

.option klu

.tran {step} {check}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata write.dat v(we) v(wl0) v(bl7) v(blb7) v(xarray.xr0.xc7.q) v(xarray.xr0.xc7.qb)
.endc

.end
