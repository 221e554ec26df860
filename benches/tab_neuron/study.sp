TAB hidden neuron, every figure of the sizing study in one run
* ----------------------------------------------------------------------------
* study.sp  Operating point, sigmoid sweep, noise and step at one corner
* ----------------------------------------------------------------------------

.param vcm={vdd/2}

* supply and ammeters
vdd     vdd     0       {vdd}
vmss    vss     0       0
iref    vdd     nref    5n
vmref   nref    ibias   0

* inputs, vy tied to vx; one source holds the sweep, the noise input and the step
vcm     cm      0       {vcm}
vin     vx      cm      dc 0 ac 1 pwl(0 0 1u 0 1.001u 10m)
vlink   vy      vx      0
vsys    vsysoff 0       {vcm}

* sigmoid drains
vhid    ihid    0       {vdd}
vhidb   ihidb   0       {vdd}

xdut vdd vss vx vy vsysoff ibias ihid ihidb avg tab_neuron

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* currents at the mid-supply point
op
let supply_current_na = i(vmss) * 1e9
let tail_current_na   = (i(vmss) - i(vmref)) * 1e9 / 3
print supply_current_na
print tail_current_na

* sigmoid sweep
dc vin -0.3 0.3 2.5m
let v_in   = v(vx) - v(cm)
let i_hid  = -i(vhid)
let i_hidb = -i(vhidb)
wrdata sweep.dat v_in i_hid i_hidb

* noise at avg
noise v(avg) vin dec 20 10 1meg
setplot noise2
let avg_noise_mv = onoise_total * 1e3
print avg_noise_mv

* step, as the step bench runs it
tran 10n 201u 0 10n
let v_in  = v(vx) - v(cm)
let v_avg = v(avg)
wrdata step.dat v_in v_avg
.endc

.end
