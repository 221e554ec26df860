TAB hidden neuron, population of 16 for the pseudoinverse fit
* ----------------------------------------------------------------------------
* population.sp  Supplies and tuning curves of 16 neurons
* ----------------------------------------------------------------------------

.param vcm={vdd/2}

* supply and inputs, both swept about the mid-supply point
vdd     vdd     0       {vdd}
vcm     cm      0       {vcm}
vxs     vx      cm      0
vys     vy      cm      0

* one reference, sigmoid offset, drain pair and supply ammeter for each neuron
iref0   vdd     nref0   5n
vsys0   vsys0   cm      0
vhid0   hid0    0       {vdd}
vhidb0  hidb0   0       {vdd}
vmss0   vss0    0       0
x0  vdd vss0 vx vy vsys0 nref0 hid0 hidb0 avg0 tab_neuron

iref1   vdd     nref1   5n
vsys1   vsys1   cm      0
vhid1   hid1    0       {vdd}
vhidb1  hidb1   0       {vdd}
vmss1   vss1    0       0
x1  vdd vss1 vx vy vsys1 nref1 hid1 hidb1 avg1 tab_neuron

iref2   vdd     nref2   5n
vsys2   vsys2   cm      0
vhid2   hid2    0       {vdd}
vhidb2  hidb2   0       {vdd}
vmss2   vss2    0       0
x2  vdd vss2 vx vy vsys2 nref2 hid2 hidb2 avg2 tab_neuron

iref3   vdd     nref3   5n
vsys3   vsys3   cm      0
vhid3   hid3    0       {vdd}
vhidb3  hidb3   0       {vdd}
vmss3   vss3    0       0
x3  vdd vss3 vx vy vsys3 nref3 hid3 hidb3 avg3 tab_neuron

iref4   vdd     nref4   5n
vsys4   vsys4   cm      0
vhid4   hid4    0       {vdd}
vhidb4  hidb4   0       {vdd}
vmss4   vss4    0       0
x4  vdd vss4 vx vy vsys4 nref4 hid4 hidb4 avg4 tab_neuron

iref5   vdd     nref5   5n
vsys5   vsys5   cm      0
vhid5   hid5    0       {vdd}
vhidb5  hidb5   0       {vdd}
vmss5   vss5    0       0
x5  vdd vss5 vx vy vsys5 nref5 hid5 hidb5 avg5 tab_neuron

iref6   vdd     nref6   5n
vsys6   vsys6   cm      0
vhid6   hid6    0       {vdd}
vhidb6  hidb6   0       {vdd}
vmss6   vss6    0       0
x6  vdd vss6 vx vy vsys6 nref6 hid6 hidb6 avg6 tab_neuron

iref7   vdd     nref7   5n
vsys7   vsys7   cm      0
vhid7   hid7    0       {vdd}
vhidb7  hidb7   0       {vdd}
vmss7   vss7    0       0
x7  vdd vss7 vx vy vsys7 nref7 hid7 hidb7 avg7 tab_neuron

iref8   vdd     nref8   5n
vsys8   vsys8   cm      0
vhid8   hid8    0       {vdd}
vhidb8  hidb8   0       {vdd}
vmss8   vss8    0       0
x8  vdd vss8 vx vy vsys8 nref8 hid8 hidb8 avg8 tab_neuron

iref9   vdd     nref9   5n
vsys9   vsys9   cm      0
vhid9   hid9    0       {vdd}
vhidb9  hidb9   0       {vdd}
vmss9   vss9    0       0
x9  vdd vss9 vx vy vsys9 nref9 hid9 hidb9 avg9 tab_neuron

iref10  vdd     nref10  5n
vsys10  vsys10  cm      0
vhid10  hid10   0       {vdd}
vhidb10 hidb10  0       {vdd}
vmss10  vss10   0       0
x10 vdd vss10 vx vy vsys10 nref10 hid10 hidb10 avg10 tab_neuron

iref11  vdd     nref11  5n
vsys11  vsys11  cm      0
vhid11  hid11   0       {vdd}
vhidb11 hidb11  0       {vdd}
vmss11  vss11   0       0
x11 vdd vss11 vx vy vsys11 nref11 hid11 hidb11 avg11 tab_neuron

iref12  vdd     nref12  5n
vsys12  vsys12  cm      0
vhid12  hid12   0       {vdd}
vhidb12 hidb12  0       {vdd}
vmss12  vss12   0       0
x12 vdd vss12 vx vy vsys12 nref12 hid12 hidb12 avg12 tab_neuron

iref13  vdd     nref13  5n
vsys13  vsys13  cm      0
vhid13  hid13   0       {vdd}
vhidb13 hidb13  0       {vdd}
vmss13  vss13   0       0
x13 vdd vss13 vx vy vsys13 nref13 hid13 hidb13 avg13 tab_neuron

iref14  vdd     nref14  5n
vsys14  vsys14  cm      0
vhid14  hid14   0       {vdd}
vhidb14 hidb14  0       {vdd}
vmss14  vss14   0       0
x14 vdd vss14 vx vy vsys14 nref14 hid14 hidb14 avg14 tab_neuron

iref15  vdd     nref15  5n
vsys15  vsys15  cm      0
vhid15  hid15   0       {vdd}
vhidb15 hidb15  0       {vdd}
vmss15  vss15   0       0
x15 vdd vss15 vx vy vsys15 nref15 hid15 hidb15 avg15 tab_neuron

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* supply current of every neuron at the mid-supply point
op
let i_vss0 = i(vmss0)
let i_vss1 = i(vmss1)
let i_vss2 = i(vmss2)
let i_vss3 = i(vmss3)
let i_vss4 = i(vmss4)
let i_vss5 = i(vmss5)
let i_vss6 = i(vmss6)
let i_vss7 = i(vmss7)
let i_vss8 = i(vmss8)
let i_vss9 = i(vmss9)
let i_vss10 = i(vmss10)
let i_vss11 = i(vmss11)
let i_vss12 = i(vmss12)
let i_vss13 = i(vmss13)
let i_vss14 = i(vmss14)
let i_vss15 = i(vmss15)
wrdata supply.dat i_vss0 i_vss1 i_vss2 i_vss3 i_vss4 i_vss5 i_vss6 i_vss7 i_vss8 i_vss9 i_vss10 i_vss11 i_vss12 i_vss13 i_vss14 i_vss15

* every sigmoid at the mid-supply point
dc vxs -0.3 0.3 0.04 vys -0.3 0.3 0.04
let x_in = v(vx) - v(cm)
let y_in = v(vy) - v(cm)
let i_hid0 = -i(vhid0)
let i_hid1 = -i(vhid1)
let i_hid2 = -i(vhid2)
let i_hid3 = -i(vhid3)
let i_hid4 = -i(vhid4)
let i_hid5 = -i(vhid5)
let i_hid6 = -i(vhid6)
let i_hid7 = -i(vhid7)
let i_hid8 = -i(vhid8)
let i_hid9 = -i(vhid9)
let i_hid10 = -i(vhid10)
let i_hid11 = -i(vhid11)
let i_hid12 = -i(vhid12)
let i_hid13 = -i(vhid13)
let i_hid14 = -i(vhid14)
let i_hid15 = -i(vhid15)
wrdata square.dat x_in y_in i_hid0 i_hid1 i_hid2 i_hid3 i_hid4 i_hid5 i_hid6 i_hid7 i_hid8 i_hid9 i_hid10 i_hid11 i_hid12 i_hid13 i_hid14 i_hid15 

* offset ladder, 35 mV a neuron about the mid-supply point
alter vsys0   dc = -0.2625
alter vsys1   dc = -0.2275
alter vsys2   dc = -0.1925
alter vsys3   dc = -0.1575
alter vsys4   dc = -0.1225
alter vsys5   dc = -0.0875
alter vsys6   dc = -0.0525
alter vsys7   dc = -0.0175
alter vsys8   dc = 0.0175
alter vsys9   dc = 0.0525
alter vsys10  dc = 0.0875
alter vsys11  dc = 0.1225
alter vsys12  dc = 0.1575
alter vsys13  dc = 0.1925
alter vsys14  dc = 0.2275
alter vsys15  dc = 0.2625
dc vxs -0.3 0.3 0.04 vys -0.3 0.3 0.04
let x_in = v(vx) - v(cm)
let y_in = v(vy) - v(cm)
let i_hid0 = -i(vhid0)
let i_hid1 = -i(vhid1)
let i_hid2 = -i(vhid2)
let i_hid3 = -i(vhid3)
let i_hid4 = -i(vhid4)
let i_hid5 = -i(vhid5)
let i_hid6 = -i(vhid6)
let i_hid7 = -i(vhid7)
let i_hid8 = -i(vhid8)
let i_hid9 = -i(vhid9)
let i_hid10 = -i(vhid10)
let i_hid11 = -i(vhid11)
let i_hid12 = -i(vhid12)
let i_hid13 = -i(vhid13)
let i_hid14 = -i(vhid14)
let i_hid15 = -i(vhid15)
wrdata ladder.dat x_in y_in i_hid0 i_hid1 i_hid2 i_hid3 i_hid4 i_hid5 i_hid6 i_hid7 i_hid8 i_hid9 i_hid10 i_hid11 i_hid12 i_hid13 i_hid14 i_hid15 
.endc

.end
