* ----------------------------------------------------------------------------
* sram_bitcell.spice  6T weight-store bitcell, SG13G2
* ----------------------------------------------------------------------------

.subckt sram_bitcell bl blb wl vdd vss

* access devices
xpgl  bl   wl   q    vss sg13_lv_nmos w=0.3u l=0.13u m=1
xpgr  blb  wl   qb   vss sg13_lv_nmos w=0.3u l=0.13u m=1

* pull-down devices
xpdl  q    qb   vss  vss sg13_lv_nmos w=0.6u l=0.13u m=1
xpdr  qb   q    vss  vss sg13_lv_nmos w=0.6u l=0.13u m=1

* pull-up devices
xpul  q    qb   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u m=1
xpur  qb   q    vdd  vdd sg13_lv_pmos w=0.3u l=0.13u m=1

.ends
