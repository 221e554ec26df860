Weight-store bitcell, hold and read butterfly curves
* ----------------------------------------------------------------------------
* snm.sp  Hold and read static noise margins of one bitcell
* ----------------------------------------------------------------------------

* supply, bitlines clamped at the supply; the sweeps read the supply through csparam
.csparam vsupply={vdd}
vdd     vdd     0       {vdd}
vss     vss     0       0
vbl     bl      0       {vdd}
vblb    blb     0       {vdd}
vwl     wl      0       0

* forcing sources, each through a resistor that is altered between the sweeps
vfq     fq      0       0
vfqb    fqb     0       0
rfq     fq      xdut.q  1
rfqb    fqb     xdut.qb 1e12

xdut bl blb wl vdd vss sram_bitcell

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* hold: qb against forced q, then q against forced qb
dc vfq 0 $&vsupply 5m
let force = v(xdut.q)
let sense = v(xdut.qb)
wrdata hold_q.dat force sense
alter rfq  = 1e12
alter rfqb = 1
dc vfqb 0 $&vsupply 5m
let force = v(xdut.qb)
let sense = v(xdut.q)
wrdata hold_qb.dat force sense

* read: word line at the supply
alter vwl dc = $&vsupply
alter rfq  = 1
alter rfqb = 1e12
dc vfq 0 $&vsupply 5m
let force = v(xdut.q)
let sense = v(xdut.qb)
wrdata read_q.dat force sense
alter rfq  = 1e12
alter rfqb = 1
dc vfqb 0 $&vsupply 5m
let force = v(xdut.qb)
let sense = v(xdut.q)
wrdata read_qb.dat force sense
.endc

.end
