* ----------------------------------------------------------------------------
* sram_array_8x8.spice  8x8 weight-store array of bitcells, SG13G2
* ----------------------------------------------------------------------------

* one word line of eight bitcells
.subckt sram_row8 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 wl vdd vss
xc0  bl0  blb0  wl  vdd  vss  sram_bitcell
xc1  bl1  blb1  wl  vdd  vss  sram_bitcell
xc2  bl2  blb2  wl  vdd  vss  sram_bitcell
xc3  bl3  blb3  wl  vdd  vss  sram_bitcell
xc4  bl4  blb4  wl  vdd  vss  sram_bitcell
xc5  bl5  blb5  wl  vdd  vss  sram_bitcell
xc6  bl6  blb6  wl  vdd  vss  sram_bitcell
xc7  bl7  blb7  wl  vdd  vss  sram_bitcell
.ends

.subckt sram_array_8x8 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vdd vss
xr0  bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 wl0 vdd vss sram_row8
xr1  bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 wl1 vdd vss sram_row8
xr2  bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 wl2 vdd vss sram_row8
xr3  bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 wl3 vdd vss sram_row8
xr4  bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 wl4 vdd vss sram_row8
xr5  bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 wl5 vdd vss sram_row8
xr6  bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 wl6 vdd vss sram_row8
xr7  bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 wl7 vdd vss sram_row8
.ends
