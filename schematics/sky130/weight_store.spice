* ----------------------------------------------------------------------------
* weight_store.spice  Serially loaded 8x8 weight store, SKY130
* ----------------------------------------------------------------------------

.subckt weight_store din dout clk we re vdd vss
xloader din dout clk we re bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vdd vss loader
xarray  bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vdd vss sram_array_8x8
.ends
