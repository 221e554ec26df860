* ----------------------------------------------------------------------------
* diff_pair.spice  Common-centroid pair on its own, SG13G2
* ----------------------------------------------------------------------------

.subckt diff_pair inp inn outa outb tail vss
xma  outa inp tail vss sg13_lv_nmos w=1u l=1u m=2
xmb  outb inn tail vss sg13_lv_nmos w=1u l=1u m=2
.ends
