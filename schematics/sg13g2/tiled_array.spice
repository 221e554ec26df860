* ----------------------------------------------------------------------------
* tiled_array.spice  Tapped nfet tile in 3 rows by 2 columns, SG13G2
* ----------------------------------------------------------------------------
* The length is 0.26 um, the least at which the kit's gate pad lies on the grid
* and keeps the Metal1 space from the source and drain straps.

.subckt tiled_array c0 c1 r0 r1 r2 vss
xm00  c0  r0  vss  vss  sg13_lv_nmos w=0.3u l=0.26u m=1
xm01  c1  r0  vss  vss  sg13_lv_nmos w=0.3u l=0.26u m=1
xm10  c0  r1  vss  vss  sg13_lv_nmos w=0.3u l=0.26u m=1
xm11  c1  r1  vss  vss  sg13_lv_nmos w=0.3u l=0.26u m=1
xm20  c0  r2  vss  vss  sg13_lv_nmos w=0.3u l=0.26u m=1
xm21  c1  r2  vss  vss  sg13_lv_nmos w=0.3u l=0.26u m=1
.ends
