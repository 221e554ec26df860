* ----------------------------------------------------------------------------
* tab_neuron_mim_sg13g2.spice  TAB hidden neuron with a MIM at avg, SG13G2
* ----------------------------------------------------------------------------

.subckt tab_neuron vdd vss vx vy vsysoff ibias ihid ihidb avg

* tail mirror, reference diode of two units over two
xmb1  ibias ibias   nbm vss sg13_lv_nmos w=0.15u l=2.8u  m=2
xmb2  ibias ibias   nbm vss sg13_lv_nmos w=0.15u l=2.8u  m=2
xmb3  nbm   ibias   vss vss sg13_lv_nmos w=0.15u l=2.8u  m=2
xmb4  nbm   ibias   vss vss sg13_lv_nmos w=0.15u l=2.8u  m=2

* tail mirror, copies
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
xcavg avg vss cap_cmim w=12u l=12u

.ends
