* ----------------------------------------------------------------------------
* guard_ring.spice  One ringed device on its own, SKY130
* ----------------------------------------------------------------------------

.subckt guard_ring d g s vss
xm  d g s vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2
.ends
