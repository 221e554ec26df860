Shift stage, one capture edge against a moved data edge
* ----------------------------------------------------------------------------
* stage_timing.sp  Setup, hold and clock-to-q of one shift stage
* ----------------------------------------------------------------------------

* goplin.analysis.stage_timing sets level (the value captured on the measured edge), lead and
* lag (source times of the arriving and departing data edges before and after the measured
* clock edge's midpoint) and clock_edge (the clock source's ramp).

.param data_edge = 0.2n
.param first     = 1n
.param high      = 3n
.param low       = 5n
.param capture   = {first + 2 * clock_edge + high + low}
.param mid       = {capture + clock_edge / 2}
.param stop      = {mid + clock_edge / 2 + 6n}
.param start     = {vdd * level}
.param other     = {vdd * (1 - level)}

* supply
vdd     vdd     0       {vdd}
vss     vss     0       0

* clock through the loader's buffer: the first edge sets q to the opposite value
vclk    clkin   0       pwl(0 0  {first} 0  {first + clock_edge} {vdd}  {first + clock_edge + high} {vdd}
+                           {first + 2 * clock_edge + high} 0  {capture} 0  {capture + clock_edge} {vdd})
xck1    clkin   clkn    vdd vss  inv1
xck2    clkn    ck      vdd vss  inv4

* data through an inverter of a stage's output size and the selector of the chain
vdata   din     0       pwl(0 {start}  {mid - lead} {start}  {mid - lead + data_edge} {other}
+                           {mid + lag} {other}  {mid + lag + data_edge} {start})
xdrv    din     qprev   vdd vss  inv1
xmux    qprev   vss     vss vdd  d  vdd vss  select2

xdut    d       ck      q       qb      vdd vss  shift_stage

* load of a data stage: the next selector and stage, and the write driver of its column
xnext   q       vss     vss vdd  dnext  vdd vss  select2
xstage  dnext   ck      qnext   qbnext  vdd vss  shift_stage
xcol    bl      blb     q       qb      vss vss sense  vdd vss  column

* rest of the clock load, nine more stages
xd1     vss     ck      o1      ob1     vdd vss  shift_stage
xd2     vss     ck      o2      ob2     vdd vss  shift_stage
xd3     vss     ck      o3      ob3     vdd vss  shift_stage
xd4     vss     ck      o4      ob4     vdd vss  shift_stage
xd5     vss     ck      o5      ob5     vdd vss  shift_stage
xd6     vss     ck      o6      ob6     vdd vss  shift_stage
xd7     vss     ck      o7      ob7     vdd vss  shift_stage
xd8     vss     ck      o8      ob8     vdd vss  shift_stage
xd9     vss     ck      o9      ob9     vdd vss  shift_stage

.tran 5p {stop} 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata stage.dat v(ck) v(d) v(q) v(qprev)
.endc

.end
