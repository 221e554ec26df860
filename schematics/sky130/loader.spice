* ----------------------------------------------------------------------------
* loader.spice  Serial weight loader of the 8x8 weight store, SKY130
* ----------------------------------------------------------------------------

* two-way selector of transmission gates, y from a1 while sel is high
.subckt select2 a0 a1 sel selb y vdd vss
xn0   a0    selb  y     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xp0   a0    sel   y     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
xn1   a1    sel   y     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xp1   a1    selb  y     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
.ends

* word-line gate: wl high while en is high (enb low) and every address input is high
.subckt wl_gate a b c enb wl vdd vss
xna   na    a     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xnb   nb    b     na    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xnc   hit   c     nb    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xpa   hit   a     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
xpb   hit   b     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
xpc   hit   c     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
xdn1  wl    hit   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xdn2  wl    enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xdp1  pw    enb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=2
xdp2  wl    hit   pw    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=2
.ends

* bit-line column: precharge of both lines, write driver and sense inverter
.subckt column bl blb q qb we en sense vdd vss
xprl  bl    en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
xprr  blb   en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
xwl1  bl    we    nl    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
xwl2  nl    qb    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
xwr1  blb   we    nr    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
xwr2  nr    q     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
xsn   sense blb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xsp   sense blb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
.ends

* inverter of m fingers
.subckt inv1 a y vdd vss
xn    y     a     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xp    y     a     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
.ends

.subckt inv4 a y vdd vss
xn    y     a     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4
xp    y     a     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4
.ends

* two-input nor
.subckt nor2 a b y vdd vss
xna   y     a     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xnb   y     b     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xpa   pm    a     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
xpb   y     b     pm    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
.ends

.subckt loader din dout clk we re bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vdd vss

* clock buffer at the dout end, so the clock runs against the data
xck1   clk    clkn   vdd vss  inv1
xck2   clkn   ck     vdd vss  inv4

* strobes: we and re buffered, en = we or re, enb its complement
xwe1   we     web    vdd vss  inv1
xwe2   web    wei    vdd vss  inv4
xre1   re     reb    vdd vss  inv1
xre2   reb    rei    vdd vss  inv1
xen1   wei    rei    enb vdd vss  nor2
xen2   enb    en     vdd vss  inv4

* chain: data stages 0 to 7 from din, address stages 8 (a0) to 10 (a2) at dout
xmx0   din    sense0  rei reb d0   vdd vss  select2
xst0   d0     ck      q0    qb0    vdd vss  shift_stage
xmx1   q0     sense1  rei reb d1   vdd vss  select2
xst1   d1     ck      q1    qb1    vdd vss  shift_stage
xmx2   q1     sense2  rei reb d2   vdd vss  select2
xst2   d2     ck      q2    qb2    vdd vss  shift_stage
xmx3   q2     sense3  rei reb d3   vdd vss  select2
xst3   d3     ck      q3    qb3    vdd vss  shift_stage
xmx4   q3     sense4  rei reb d4   vdd vss  select2
xst4   d4     ck      q4    qb4    vdd vss  shift_stage
xmx5   q4     sense5  rei reb d5   vdd vss  select2
xst5   d5     ck      q5    qb5    vdd vss  shift_stage
xmx6   q5     sense6  rei reb d6   vdd vss  select2
xst6   d6     ck      q6    qb6    vdd vss  shift_stage
xmx7   q6     sense7  rei reb d7   vdd vss  select2
xst7   d7     ck      q7    qb7    vdd vss  shift_stage
xmx8   q7     q8      rei reb d8   vdd vss  select2
xst8   d8     ck      q8    qb8    vdd vss  shift_stage
xmx9   q8     q9      rei reb d9   vdd vss  select2
xst9   d9     ck      q9    qb9    vdd vss  shift_stage
xmx10  q9     q10     rei reb d10  vdd vss  select2
xst10  d10    ck      q10   qb10   vdd vss  shift_stage

* dout is the last stage's output
xout   q10    dn     vdd vss  inv1
xoutb  dn     dout   vdd vss  inv1

* bit-line columns
xcol0  bl0   blb0   q0   qb0   wei en sense0  vdd vss  column
xcol1  bl1   blb1   q1   qb1   wei en sense1  vdd vss  column
xcol2  bl2   blb2   q2   qb2   wei en sense2  vdd vss  column
xcol3  bl3   blb3   q3   qb3   wei en sense3  vdd vss  column
xcol4  bl4   blb4   q4   qb4   wei en sense4  vdd vss  column
xcol5  bl5   blb5   q5   qb5   wei en sense5  vdd vss  column
xcol6  bl6   blb6   q6   qb6   wei en sense6  vdd vss  column
xcol7  bl7   blb7   q7   qb7   wei en sense7  vdd vss  column

* decoder, a0 = q8, a1 = q9, a2 = q10
xwl0   qb10  qb9   qb8   enb wl0 vdd vss  wl_gate
xwl1   qb10  qb9   q8    enb wl1 vdd vss  wl_gate
xwl2   qb10  q9    qb8   enb wl2 vdd vss  wl_gate
xwl3   qb10  q9    q8    enb wl3 vdd vss  wl_gate
xwl4   q10   qb9   qb8   enb wl4 vdd vss  wl_gate
xwl5   q10   qb9   q8    enb wl5 vdd vss  wl_gate
xwl6   q10   q9    qb8   enb wl6 vdd vss  wl_gate
xwl7   q10   q9    q8    enb wl7 vdd vss  wl_gate

.ends
