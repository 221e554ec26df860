TAB hidden neuron, supply current and sigmoid sweep
* ----------------------------------------------------------------------------
* dc.sp  Supply, tail and sigmoid figures of the neuron
* ----------------------------------------------------------------------------

.param vcm={vdd/2}

* supply and ammeters
vdd     vdd     0       {vdd}
vmss    vss     0       0
iref    vdd     nref    5n
vmref   nref    ibias   0

* inputs, vy tied to vx
vcm     cm      0       {vcm}
vsweep  vx      cm      0
vlink   vy      vx      0
vsys    vsysoff 0       {vcm}

* sigmoid drains
vhid    ihid    0       {vdd}
vhidb   ihidb   0       {vdd}

xdut vdd vss vx vy vsysoff ibias ihid ihidb avg tab_neuron

.control
set num_threads=1

* currents at the mid-supply point
op
let supply_current_na = i(vmss) * 1e9
let tail_current_na   = (i(vmss) - i(vmref)) * 1e9 / 3
print supply_current_na
print tail_current_na

* sweep for the post script
dc vsweep -0.3 0.3 2.5m
let v_in   = v(vx) - v(cm)
let i_hid  = -i(vhid)
let i_hidb = -i(vhidb)
set wr_singlescale
set wr_vecnames
wrdata sweep.dat v_in i_hid i_hidb
.endc

.end
