* ----------------------------------------------------------------------------
* tiled_array.spice  Tapped nfet tile in 3 rows by 2 columns, SKY130
* ----------------------------------------------------------------------------

.subckt tiled_array c0 c1 r0 r1 r2 vss
xm00  c0  r0  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xm01  c1  r0  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xm10  c0  r1  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xm11  c1  r1  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xm20  c0  r2  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xm21  c1  r2  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends
