* ----------------------------------------------------------------------------
* avg_mim_sg13g2.spice  MIM capacitor at avg, for the g_m check
* ----------------------------------------------------------------------------
xcavg avg vss cap_cmim w=20u l=18u
