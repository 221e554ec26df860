* ----------------------------------------------------------------------------
* tab_neuron_mim_sky130.spice  TAB hidden neuron with a MIM at avg, SKY130
* ----------------------------------------------------------------------------

.subckt tab_neuron vdd vss vx vy vsysoff ibias ihid ihidb avg

* tail mirror, reference diode of two units over two
xmb1  ibias ibias   nbm vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2
xmb2  ibias ibias   nbm vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2
xmb3  nbm   ibias   vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2
xmb4  nbm   ibias   vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2

* tail mirror, copies
xmtx  sx    ibias   vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2
xmty  sy    ibias   vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2
xmts  ss    ibias   vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2

* buffer pairs of the averaging circuit
xm1x  n1    vx      sx  vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2
xm2x  avg   avg     sx  vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2
xm1y  n1    vy      sy  vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2
xm2y  avg   avg     sy  vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2

* shared load
xmp1  n1    n1      vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=2
xmp2  avg   n1      vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=2

* sigmoid pair
xm3a  ihid  avg     ss  vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2
xm3b  ihidb vsysoff ss  vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2

* averaging capacitor
xcavg avg vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 m=1

.ends
