* ----------------------------------------------------------------------------
* tab_neuron.spice  TAB hidden neuron schematic, SG13G2
* ----------------------------------------------------------------------------

.subckt tab_neuron vdd vss vx vy vsysoff ibias ihid ihidb avg

* tail mirror, bottom diode of two units over two
xmb1  nb    nb      nbm vss sg13_lv_nmos w=0.25u l=0.56u m=2
xmb2  nb    nb      nbm vss sg13_lv_nmos w=0.25u l=0.56u m=2
xmb3  nbm   nb      vss vss sg13_lv_nmos w=0.25u l=0.56u m=2
xmb4  nbm   nb      vss vss sg13_lv_nmos w=0.25u l=0.56u m=2

* tail mirror, bottom copies
xmtx  cx    nb      vss vss sg13_lv_nmos w=0.25u l=0.56u m=2
xmty  cy    nb      vss vss sg13_lv_nmos w=0.25u l=0.56u m=2
xmts  cs    nb      vss vss sg13_lv_nmos w=0.25u l=0.56u m=2

* tail mirror, cascodes on the stacked diode
xmcb  ibias ibias   nb  vss sg13_lv_nmos w=0.16u l=1.26u m=2
xmcx  sx    ibias   cx  vss sg13_lv_nmos w=0.16u l=1.26u m=2
xmcy  sy    ibias   cy  vss sg13_lv_nmos w=0.16u l=1.26u m=2
xmcs  ss    ibias   cs  vss sg13_lv_nmos w=0.16u l=1.26u m=2

* buffer pairs of the averaging circuit
xm1x  n1    vx      sx  vss sg13_lv_nmos w=0.23u l=0.51u m=2
xm2x  avg   avg     sx  vss sg13_lv_nmos w=0.23u l=0.51u m=2
xm1y  n1    vy      sy  vss sg13_lv_nmos w=0.23u l=0.51u m=2
xm2y  avg   avg     sy  vss sg13_lv_nmos w=0.23u l=0.51u m=2

* shared load
xmp1  n1    n1      vdd vdd sg13_lv_pmos w=1.01u l=2.14u m=2
xmp2  avg   n1      vdd vdd sg13_lv_pmos w=1.01u l=2.14u m=2

* sigmoid pair
xm3a  ihid  avg     ss  vss sg13_lv_nmos w=0.15u l=0.48u m=2
xm3b  ihidb vsysoff ss  vss sg13_lv_nmos w=0.15u l=0.48u m=2

* averaging capacitor
xcavg avg   vss     cap_cmim w=20u l=16.1u

.ends
