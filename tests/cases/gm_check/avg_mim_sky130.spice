* ----------------------------------------------------------------------------
* avg_mim_sky130.spice  MIM capacitor at avg, for the g_m check
* ----------------------------------------------------------------------------
xcavg avg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=18 m=1
