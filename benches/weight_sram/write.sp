Weight-store bitcell, write margin
* ----------------------------------------------------------------------------
* write.sp  Bit-line voltage at which a held bitcell flips
* ----------------------------------------------------------------------------

.csparam vsupply={vdd}

* supply and word line
vdd     vdd     0       {vdd}
vss     vss     0       0
vwl     wl      0       {vdd}

* bl falls slowly with q held high, then blb falls with qb held high
vbl     bl      0       pwl(0 {vdd} 10n {vdd} 210n 0 220n {vdd})
vblb    blb     0       pwl(0 {vdd} 230n {vdd} 430n 0)

xdut bl blb wl vdd vss sram_bitcell

.ic v(xdut.q)={vdd} v(xdut.qb)=0

.control
set num_threads=1
tran 0.1n 440n

* the flip is where q and qb cross
meas tran bl_flip  find v(bl)  when v(xdut.q)=v(xdut.qb) cross=1
meas tran blb_flip find v(blb) when v(xdut.q)=v(xdut.qb) cross=2
let write_margin_mv = bl_flip * 1000
if blb_flip < bl_flip
  let write_margin_mv = blb_flip * 1000
end
print write_margin_mv
.endc

.end
