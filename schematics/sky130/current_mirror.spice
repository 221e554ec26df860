* ----------------------------------------------------------------------------
* current_mirror.spice  Reference and three outputs on their own, SKY130
* ----------------------------------------------------------------------------

.subckt current_mirror bias out0 out1 out2 vss
xmr   bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2
xmo0  out0 bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2
xmo1  out1 bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2
xmo2  out2 bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=2
.ends
