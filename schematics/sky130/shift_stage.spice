* ----------------------------------------------------------------------------
* shift_stage.spice  Static master-slave shift-register stage, SKY130
* ----------------------------------------------------------------------------

.subckt shift_stage d clk q qb vdd vss

* local clock inverter
xckn  clkb  clk   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xckp  clkb  clk   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1

* master input gate, open while clk is low
xm1n  d     clkb  m1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xm1p  d     clk   m1    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1

* master inverter
xm2n  m2    m1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xm2p  m2    m1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1

* master feedback, closed while clk is high
xm3n  m3    m2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xm3p  m3    m2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
xm4n  m3    clk   m1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xm4p  m3    clkb  m1    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1

* slave input gate, open while clk is high
xs1n  m2    clk   s1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xs1p  m2    clkb  s1    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1

* slave inverter
xs2n  s2    s1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xs2p  s2    s1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1

* slave feedback, closed while clk is low
xs3n  s3    s2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xs3p  s3    s2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
xs4n  s3    clkb  s1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xs4p  s3    clk   s1    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1

* output inverters, q from s1 and qb from s2
xqn   q     s1    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xqp   q     s1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
xqbn  qb    s2    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xqbp  qb    s2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1

.ends
