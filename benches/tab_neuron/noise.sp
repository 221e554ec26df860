TAB hidden neuron, averaging-node noise
* ----------------------------------------------------------------------------
* noise.sp  Integrated noise at avg, 10 Hz to 1 MHz
* ----------------------------------------------------------------------------

.param vcm={vdd/2}

* supply and bias
vdd     vdd     0       {vdd}
iref    vdd     ibias   5n

* inputs, vy tied to vx
vcm     cm      0       {vcm}
vin     vx      cm      dc 0 ac 1
vlink   vy      vx      0
vsys    vsysoff 0       {vcm}

* sigmoid drains
vhid    ihid    0       {vdd}
vhidb   ihidb   0       {vdd}

xdut vdd 0 vx vy vsysoff ibias ihid ihidb avg tab_neuron

.control
set num_threads=1
noise v(avg) vin dec 20 10 1meg
setplot noise2
let avg_noise_mv = onoise_total * 1e3
print avg_noise_mv
.endc

.end
