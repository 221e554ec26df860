Weight store, one write of word 0 through the loader with a set we pulse
* ----------------------------------------------------------------------------
* write_pulse.sp  Shortest we pulse that writes the sign cell
* ----------------------------------------------------------------------------

* benches/tab_row/write_pulse.py sets bit_0 to bit_10 (the word in shift order, a2 first), held
* (the value of the cell of bit 7 before the write), width, clock_rise, load (on each storage
* node of that cell) and step (the largest time step).

.param cycle     = 20n
.param half      = 10n
.param data_edge = 0.2n
.param we_edge   = 0.1n
.param we_start  = {12 * cycle}
.param check     = {we_start + width + cycle}

* supply
vdd     vdd     0       {vdd}
vss     vss     0       0

* eleven rising clock edges at k cycles from one cycle, then the clock stopped low
vclk    clk     0       pwl(0 0
+ {1 * cycle} 0  {1 * cycle + clock_rise} {vdd}  {1 * cycle + half} {vdd}  {1 * cycle + half + clock_rise} 0
+ {2 * cycle} 0  {2 * cycle + clock_rise} {vdd}  {2 * cycle + half} {vdd}  {2 * cycle + half + clock_rise} 0
+ {3 * cycle} 0  {3 * cycle + clock_rise} {vdd}  {3 * cycle + half} {vdd}  {3 * cycle + half + clock_rise} 0
+ {4 * cycle} 0  {4 * cycle + clock_rise} {vdd}  {4 * cycle + half} {vdd}  {4 * cycle + half + clock_rise} 0
+ {5 * cycle} 0  {5 * cycle + clock_rise} {vdd}  {5 * cycle + half} {vdd}  {5 * cycle + half + clock_rise} 0
+ {6 * cycle} 0  {6 * cycle + clock_rise} {vdd}  {6 * cycle + half} {vdd}  {6 * cycle + half + clock_rise} 0
+ {7 * cycle} 0  {7 * cycle + clock_rise} {vdd}  {7 * cycle + half} {vdd}  {7 * cycle + half + clock_rise} 0
+ {8 * cycle} 0  {8 * cycle + clock_rise} {vdd}  {8 * cycle + half} {vdd}  {8 * cycle + half + clock_rise} 0
+ {9 * cycle} 0  {9 * cycle + clock_rise} {vdd}  {9 * cycle + half} {vdd}  {9 * cycle + half + clock_rise} 0
+ {10 * cycle} 0 {10 * cycle + clock_rise} {vdd} {10 * cycle + half} {vdd} {10 * cycle + half + clock_rise} 0
+ {11 * cycle} 0 {11 * cycle + clock_rise} {vdd} {11 * cycle + half} {vdd} {11 * cycle + half + clock_rise} 0)

* serial data, each bit from half a cycle before its capture edge
vdin    din     0       pwl(0 {vdd * bit_0}
+ {1.5 * cycle} {vdd * bit_0}  {1.5 * cycle + data_edge} {vdd * bit_1}
+ {2.5 * cycle} {vdd * bit_1}  {2.5 * cycle + data_edge} {vdd * bit_2}
+ {3.5 * cycle} {vdd * bit_2}  {3.5 * cycle + data_edge} {vdd * bit_3}
+ {4.5 * cycle} {vdd * bit_3}  {4.5 * cycle + data_edge} {vdd * bit_4}
+ {5.5 * cycle} {vdd * bit_4}  {5.5 * cycle + data_edge} {vdd * bit_5}
+ {6.5 * cycle} {vdd * bit_5}  {6.5 * cycle + data_edge} {vdd * bit_6}
+ {7.5 * cycle} {vdd * bit_6}  {7.5 * cycle + data_edge} {vdd * bit_7}
+ {8.5 * cycle} {vdd * bit_7}  {8.5 * cycle + data_edge} {vdd * bit_8}
+ {9.5 * cycle} {vdd * bit_8}  {9.5 * cycle + data_edge} {vdd * bit_9}
+ {10.5 * cycle} {vdd * bit_9} {10.5 * cycle + data_edge} {vdd * bit_10})

* write strobe, width between the starts of its two edges, so between its 50 percent points
vwe     we      0       pwl(0 0  {we_start} 0  {we_start + we_edge} {vdd}  {we_start + width} {vdd}
+                           {we_start + width + we_edge} 0)
vre     re      0       0

xdut    din     dout    clk     we      re      vdd vss  weight_store

* sign node's gate load on both storage nodes of the cell of bit 7, word 0
cq      xdut.xarray.xr0.xc7.q   0  {load}
cqb     xdut.xarray.xr0.xc7.qb  0  {load}

.ic v(xdut.xarray.xr0.xc7.q)={vdd * held} v(xdut.xarray.xr0.xc7.qb)={vdd * (1 - held)}

.option klu

.tran {step} {check}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata write.dat v(we) v(xdut.wl0) v(xdut.bl7) v(xdut.blb7) v(xdut.xarray.xr0.xc7.q) v(xdut.xarray.xr0.xc7.qb)
+ v(xdut.xloader.q0) v(xdut.xloader.q1) v(xdut.xloader.q2) v(xdut.xloader.q3) v(xdut.xloader.q4)
+ v(xdut.xloader.q5) v(xdut.xloader.q6) v(xdut.xloader.q7) v(xdut.xloader.q8) v(xdut.xloader.q9)
+ v(xdut.xloader.q10)
.endc

.end
