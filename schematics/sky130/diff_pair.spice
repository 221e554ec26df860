* ----------------------------------------------------------------------------
* diff_pair.spice  Common-centroid pair on its own, SKY130
* ----------------------------------------------------------------------------

.subckt diff_pair inp inn outa outb tail vss
xma  outa inp tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2
xmb  outb inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2
.ends
