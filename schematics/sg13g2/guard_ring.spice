* ----------------------------------------------------------------------------
* guard_ring.spice  One ringed device on its own, SG13G2
* ----------------------------------------------------------------------------

.subckt guard_ring d g s vss
xm  d g s vss sg13_lv_nmos w=1u l=1u m=2
.ends
