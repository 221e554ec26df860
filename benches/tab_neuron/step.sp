TAB hidden neuron, averaging-node step response
* ----------------------------------------------------------------------------
* step.sp  10 mV step on both inputs at the mid-supply point
* ----------------------------------------------------------------------------

.param vcm={vdd/2}

* supply and bias
vdd     vdd     0       {vdd}
iref    vdd     ibias   5n

* inputs, vy tied to vx
vcm     cm      0       {vcm}
vstep   vx      cm      pwl(0 0 1u 0 1.001u 10m)
vlink   vy      vx      0
vsys    vsysoff 0       {vcm}

* sigmoid drains
vhid    ihid    0       {vdd}
vhidb   ihidb   0       {vdd}

xdut vdd 0 vx vy vsysoff ibias ihid ihidb avg tab_neuron

.control
set num_threads=1

* The run lasts 200 us after the step, 20 times the largest time constant
* allowed, and the time step is capped at 10 ns so that short ones resolve.
tran 10n 201u 0 10n
let v_in  = v(vx) - v(cm)
let v_avg = v(avg)
set wr_singlescale
set wr_vecnames
wrdata step.dat v_in v_avg
.endc

.end
