* ----------------------------------------------------------------------------
* tab_neuron.spice  TAB hidden neuron schematic, SG13G2
* ----------------------------------------------------------------------------

.subckt tab_neuron vdd vss vx vy vsysoff ibias ihid ihidb avg

* tail mirror
xmb   ibias ibias   vss vss sg13_lv_nmos w=0.15u l=2.8u  m=2
xmtx  sx    ibias   vss vss sg13_lv_nmos w=0.15u l=2.8u  m=2
xmty  sy    ibias   vss vss sg13_lv_nmos w=0.15u l=2.8u  m=2
xmts  ss    ibias   vss vss sg13_lv_nmos w=0.15u l=2.8u  m=2

* buffer pairs of the averaging circuit
xm1x  n1    vx      sx  vss sg13_lv_nmos w=0.3u  l=0.45u m=2
xm2x  avg   avg     sx  vss sg13_lv_nmos w=0.3u  l=0.45u m=2
xm1y  n1    vy      sy  vss sg13_lv_nmos w=0.3u  l=0.45u m=2
xm2y  avg   avg     sy  vss sg13_lv_nmos w=0.3u  l=0.45u m=2

* shared load
xmp1  n1    n1      vdd vdd sg13_lv_pmos w=1u    l=2u    m=2
xmp2  avg   n1      vdd vdd sg13_lv_pmos w=1u    l=2u    m=2

* sigmoid pair
xm3a  ihid  avg     ss  vss sg13_lv_nmos w=0.3u  l=0.45u m=2
xm3b  ihidb vsysoff ss  vss sg13_lv_nmos w=0.3u  l=0.45u m=2

* averaging capacitor
xcavg avg   vss     cap_cmim w=20.4u l=20.7u

.ends
