* ----------------------------------------------------------------------------
* sram_bitcell.spice  6T weight-store bitcell, SKY130
* ----------------------------------------------------------------------------

.subckt sram_bitcell bl blb wl vdd vss

* access devices
xpgl  bl   wl   q    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xpgr  blb  wl   qb   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1

* pull-down devices
xpdl  q    qb   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1
xpdr  qb   q    vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=1

* pull-up devices
xpul  q    qb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
xpur  qb   q    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1

.ends
