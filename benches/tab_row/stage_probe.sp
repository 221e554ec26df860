Shift stage, device drive and node capacitances at an operating point
* ----------------------------------------------------------------------------
* stage_probe.sp  Figures of the hand estimate of clock-to-q
* ----------------------------------------------------------------------------

* goplin.analysis.stage_timing sets level, the value that the stage holds with its clock high,
* and adds the prints of the device capacitances.

.param half = {vdd / 2}

* supply, clock held high
vdd     vdd     0       {vdd}
vss     vss     0       0
vck     ck      0       {vdd}
vd      d       0       {vdd * level}

xdut    d       ck      q       qb      vdd vss  shift_stage

* load of a data stage, as in the timing bench
xnext   q       vss     vss vdd  dnext  vdd vss  select2
xstage  dnext   ck      qnext   qbnext  vdd vss  shift_stage
xcol    bl      blb     q       qb      vss vss sense  vdd vss  column

* drive at full gate voltage, drain at the supply and at half of it
vnf     nf      0       {vdd}
vnh     nh      0       {half}
vpf     pf      0       0
vph     ph      0       {half}
xnf     nf      vdd     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xnh     nh      vdd     vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
xpf     pf      vss     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
xph     ph      vss     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1

* A latch has no state of its own at an operating point, so the master is set to the level.
.nodeset v(xdut.m1)={vdd * level} v(xstage.m1)=0

.control
set num_threads=1
op
let n_full = abs(i(vnf))
let n_half = abs(i(vnh))
let p_full = abs(i(vpf))
let p_half = abs(i(vph))
print n_full
print n_half
print p_full
print p_half
.endc

.end
