* ----------------------------------------------------------------------------
* current_mirror.spice  Reference and three outputs on their own, SG13G2
* ----------------------------------------------------------------------------

.subckt current_mirror bias out0 out1 out2 vss
xmr   bias bias vss vss sg13_lv_nmos w=0.15u l=10u m=2
xmo0  out0 bias vss vss sg13_lv_nmos w=0.15u l=10u m=2
xmo1  out1 bias vss vss sg13_lv_nmos w=0.15u l=10u m=2
xmo2  out2 bias vss vss sg13_lv_nmos w=0.15u l=10u m=2
.ends
