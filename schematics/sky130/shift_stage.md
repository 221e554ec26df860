# Shift stage, SKY130: timing and sizing

## 1 Design

The shift stage is a static master-slave flip-flop of transmission gates with its own clock inverter, and it captures `d` on the rising edge of `clk`. While `clk` is low the master's input gate conducts, so `m1` follows `d`, and the slave holds `s1` through its feedback gate. When `clk` rises the master's input gate turns off and its feedback gate closes the master's loop, while the slave's input gate passes `m2` to `s1` and the slave's feedback gate opens. The output `q` is the inverse of `s1` and so equals the captured `d`, and `qb` is the inverse of `s2`. Every device is a 1.8 V core device (nfet_01v8, pfet_01v8) at the minimum length of 0.15 um.

The loader chains eleven stages from `din` to `dout`, each fed through a two-way selector (select2), and clocks them all from one buffer (inv1 and inv4) at the `dout` end (goplin-cells architecture, section 11.2). All numbers below are for the schematic.

## 2 Ports

The ports are listed below.

| port | direction | function |
|---|---|---|
| d | input | data, captured on the rising edge of `clk` |
| clk | input | clock |
| q | output | captured data |
| qb | output | complement of `q` |
| vdd, vss | supply | 1.8 V core supply and ground |

## 3 Devices

The devices are listed below. The model names carry the prefix sky130_fd_pr__.

| device | model | drain | gate | source | bulk | W (um) | L (um) | function |
|---|---|---|---|---|---|---|---|---|
| xckn | nfet_01v8 | clkb | clk | vss | vss | 0.42 | 0.15 | local clock inverter |
| xckp | pfet_01v8 | clkb | clk | vdd | vdd | 0.84 | 0.15 | local clock inverter |
| xm1n | nfet_01v8 | d | clkb | m1 | vss | 0.42 | 0.15 | master input gate |
| xm1p | pfet_01v8 | d | clk | m1 | vdd | 0.84 | 0.15 | master input gate |
| xm2n | nfet_01v8 | m2 | m1 | vss | vss | 0.42 | 0.15 | master inverter |
| xm2p | pfet_01v8 | m2 | m1 | vdd | vdd | 0.84 | 0.15 | master inverter |
| xm3n | nfet_01v8 | m3 | m2 | vss | vss | 0.42 | 0.15 | master feedback inverter |
| xm3p | pfet_01v8 | m3 | m2 | vdd | vdd | 0.84 | 0.15 | master feedback inverter |
| xm4n | nfet_01v8 | m3 | clk | m1 | vss | 0.42 | 0.15 | master feedback gate |
| xm4p | pfet_01v8 | m3 | clkb | m1 | vdd | 0.84 | 0.15 | master feedback gate |
| xs1n | nfet_01v8 | m2 | clk | s1 | vss | 0.42 | 0.15 | slave input gate |
| xs1p | pfet_01v8 | m2 | clkb | s1 | vdd | 0.84 | 0.15 | slave input gate |
| xs2n | nfet_01v8 | s2 | s1 | vss | vss | 0.42 | 0.15 | slave inverter |
| xs2p | pfet_01v8 | s2 | s1 | vdd | vdd | 0.84 | 0.15 | slave inverter |
| xs3n | nfet_01v8 | s3 | s2 | vss | vss | 0.42 | 0.15 | slave feedback inverter |
| xs3p | pfet_01v8 | s3 | s2 | vdd | vdd | 0.84 | 0.15 | slave feedback inverter |
| xs4n | nfet_01v8 | s3 | clkb | s1 | vss | 0.42 | 0.15 | slave feedback gate |
| xs4p | pfet_01v8 | s3 | clk | s1 | vdd | 0.84 | 0.15 | slave feedback gate |
| xqn | nfet_01v8 | q | s1 | vss | vss | 0.42 | 0.15 | output inverter |
| xqp | pfet_01v8 | q | s1 | vdd | vdd | 0.84 | 0.15 | output inverter |
| xqbn | nfet_01v8 | qb | s2 | vss | vss | 0.42 | 0.15 | complement output inverter |
| xqbp | pfet_01v8 | qb | s2 | vdd | vdd | 0.84 | 0.15 | complement output inverter |

## 4 Sizing

Every nfet is at the smallest width that the 1.8 V models are binned for (0.42 um) and every pfet is twice as wide, which brings each inverter's trip point near mid-supply despite the lower mobility of holes. Nothing in the chain asks for more. A stage drives only the next stage's selector and one write-driver gate (4.3 fF at `q`, section 6), and its slowest clock-to-q (260 ps at ss_cold) is about 1 percent of the chain's 20 ns clock period. Minimum devices also keep the clock load of a stage at 3.78 um of gate width, so that the loader's one inv4 drives all eleven stages with a clock edge of 165 to 246 ps (10 to 90 percent).

Each latch closes its loop through a transmission gate of its own, which conducts only in the clock phase in which the latch's input gate is off. A latch that is being written is therefore never held by its own feedback, no device is sized against another, and the stage needs neither a weak keeper nor a ratio. The two gates overlap only during a clock edge, for about the delay of the local clock inverter, and the stage captures the right value in every settled run at the three corners below.

## 5 Timing

### 5.1 Definitions

The clock-to-q delay is the time from the 50 percent point of `clk` to that of `q`, settled, with `d` moved 4.5 ns of source time ahead of the clock edge. The setup time is the least time from the 50 percent point of an arriving `d` edge to that of `clk` at which the stage still captures the new value with a clock-to-q no more than 10 percent above the settled value of the same `q` edge. The hold time is the least time from the 50 percent point of `clk` to that of a departing `d` edge at which the stage still captures the old value under the same condition. A negative time means that `d` may move on the other side of the clock edge. All times are taken at the stage's own pins. A run captures when `q` crosses mid-supply exactly once after the clock edge and ends within 10 percent of the supply of the captured value.

Setup and hold are named by the `d` edge that moves, so the hold of a rising edge is that of a captured 0 followed by a rising `d`. Each is found for both edges by bisection of the data source's time, 12 halvings from a failing end to a passing end that are both simulated first, which gives a resolution of 1.5 ps (6 ns over 2^12), and the worse edge of the two is reported. The transient steps at most 10 ps, and a crossing read from it moves by about 1 ps between neighbouring runs.

### 5.2 Bench

The bench (`benches/tab_row/stage_timing.sp`) places the stage in its surroundings in the loader. The clock comes from a source with a 1 ns linear ramp through the loader's own buffer (inv1, then inv4), which also drives the clock inputs of ten more stages, the eleven of the chain. The data comes from a source with a 0.2 ns ramp through an inverter of the stage's output size (inv1) and a select2 whose `a0` gate conducts, as `d` reaches a stage in the chain. The stage's `q` drives the next select2 at `a0`, whose conducting gate passes it to a further stage's `d`, and a column's write driver (the gate of xwr2, 2 × 0.42 um), and `qb` drives that column's xwl2. This is the load of a data stage. An address stage drives four word-line gates in place of the column and is not measured. A first clock edge sets `q` to the opposite value, and the second edge is measured.

### 5.3 Results

The timing of the stage at the three corners of the weight store's load test is given below, from `PYTHONPATH=. .venv/bin/python -m goplin.analysis.stage_timing` at commit c78355a (58 runs a corner, 204 s on three cores), which the same command repeated to the picosecond at commit a92305b.

| corner | setup (ps) | worse d edge | hold (ps) | worse d edge | clock-to-q (ps) | slower q edge |
|---|---|---|---|---|---|---|
| tt | 105.0 | rising | -3.5 | falling | 159.0 | falling |
| ss_cold | 195.0 | rising | 13.7 | falling | 260.0 | falling |
| ff_hot | 72.3 | rising | -7.4 | falling | 113.5 | falling |

Both edges of each figure are given below from the same run, with the selector's delay (from the driving inverter's output to `d`) and the clock edge at the stage.

| corner | setup, rising d (ps) | setup, falling d (ps) | hold, rising d (ps) | hold, falling d (ps) | clock-to-q, rising q (ps) | clock-to-q, falling q (ps) | selector, rising / falling (ps) | clock 10 to 90 % (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 105.0 | 40.9 | -69.0 | -3.5 | 122.3 | 159.0 | 28.1 / 25.7 | 184.9 |
| ss_cold | 195.0 | 63.4 | -137.0 | 13.7 | 197.5 | 260.0 | 45.7 / 34.6 | 246.2 |
| ff_hot | 72.3 | 33.2 | -39.9 | -7.4 | 88.2 | 113.5 | 20.3 / 19.8 | 165.4 |

A falling `q` is slower than a rising one, because `s1` must then rise through the master inverter's pfet and the slave gate's pfet, whose gate `clkb` switches only after the local clock inverter.

### 5.4 Check of the search

The four searches were repeated at tt on a fixed grid of 25 ps of source time from -300 to 500 ps, with the direction of each data edge read from the waveform rather than taken from the search, by `PYTHONPATH=. .venv/bin/python -m goplin.analysis.stage_timing --corners tt --sweep` at commit c78355a (132 runs, 201 s on three cores). Each bisected figure lies between the grid's last failing and first passing points, as listed below.

| figure | bisection (ps) | grid, last failing (ps) | grid, first passing (ps) |
|---|---|---|---|
| setup, rising d | 105.0 | 80.2 | 104.1 |
| setup, falling d | 40.9 | 23.2 | 46.6 |
| hold, rising d | -69.0 | -80.3 | -56.3 |
| hold, falling d | -3.5 | -23.3 | -0.4 |

The grid's passing point of the rising setup (104.1 ps) lies 0.9 ps below the bisected figure, because it falls inside the last halving's 1.5 ps interval.

## 6 Hand estimate of clock-to-q

The path from the clock edge to `q` runs through the local clock inverter, which switches the slave gate's pfet and the feedback gate's nfet, then from the master inverter through the slave gate into `s1`, and then through the output inverter into `q`. Each device's resistance is the mean of V/I over the first half of a swing at full gate drive, from the drain current at V_DS = V_DD and V_DD/2. The node capacitances are summed from the BSIM4 capacitances of every device on the node, as the operating point reports them with the clock high, averaged over the two stored values. `q` is lumped with the next stage's input behind the selector's conducting gate. The probe (`benches/tab_row/stage_probe.sp`, at tt) gives the figures below.

| quantity | value |
|---|---|
| nfet 0.42/0.15, I_D at V_DS = V_DD, V_DD/2 | 184.9 uA, 164.1 uA |
| pfet 0.84/0.15, I_D at V_DS = V_DD, V_DD/2 | 157.0 uA, 122.5 uA |
| R_n, R_p | 7.61 kΩ, 9.41 kΩ |
| C_clkb, C_s1, C_q | 2.96 fF, 3.74 fF, 4.30 fF |
| clock at the stage, 10 to 90 percent (simulated) | 184.0 ps |

The slave gate's two devices conduct in parallel over the first half of the swing, R_g = R_n ∥ R_p = 4.21 kΩ. A first estimate took a clock step at its 50 percent point and ln 2 times the Elmore time constant of each of the two stages after the gate. That gives ln 2 ((R_n + R_g) C_s1 + R_p C_q) = 58.7 ps for a rising `q` and ln 2 ((R_p + R_g) C_s1 + R_n C_q) = 58.0 ps for a falling `q`. The simulation reads 2.1 and 2.7 times these, so this estimate leaves out most of the delay.

The estimate used below was formed after that miss. It adds the local clock inverter, ln 2 R_n C_clkb = 15.6 ps, and lets every gate of the path take, besides its step delay, one sixth of its input's 10 to 90 percent time, which for an RC node is ln 9 times its time constant. The clock's own ramp at the stage is taken from the simulation. The comparison is made by `PYTHONPATH=. .venv/bin/python -m goplin.analysis.stage_timing --hand` at commit c78355a (4 runs, 8 s), which fails beyond 35 percent.

| q edge | simulated (ps) | step estimate (ps) | estimate (ps) | simulated / estimate |
|---|---|---|---|---|
| rising | 122.3 | 58.7 | 129.4 | 0.946 |
| falling | 159.0 | 58.0 | 131.1 | 1.213 |


## 7 Hold margin in the chain

The clock buffer sits at the `dout` end, so the stage that takes a bit is clocked no later than the stage that launches it. A bit launched by stage k reaches the `d` of stage k + 1 after the clock-to-q of stage k and the selector's delay, and stage k + 1 needs the old bit held for its hold time after its own clock edge. The hold margin is therefore t_cq + t_sel + t_skew - t_hold, each data edge paired with the `q` edge that launches it, where t_skew is how much later stage k is clocked than stage k + 1. The schematic has one clock node, so t_skew = 0 there, and the margins below are the least of the two edges (from the run of section 5.3).

| corner | hold margin (ps) | edge |
|---|---|---|
| tt | 188.2 | falling |
| ss_cold | 280.9 | falling |
| ff_hot | 140.7 | falling |

The skew of the drawn chain is estimated from the kit's extraction rules for metal 1 (125 mΩ per square, 25.78 aF/um² and 40.57 aF/um of perimeter), which give 0.89 Ω/um and 0.085 fF/um for a wire of 0.14 um. With a stage pitch of 20 um (the layout is not drawn) and about 4 fF of clock input a stage (3.78 um of gate), a segment is 17.9 Ω and the Elmore delay between the two stages nearest the buffer, the largest, is 17.9 Ω × 10 × (4 + 1.7) fF = 1.0 ps. The skew is small against the margin, and because the clock runs against the data it adds to the margin rather than taking from it.

A slow clock edge is the known hazard of a transmission-gate chain, since both gates of a latch conduct for longer. The loader's buffer restores the edge, and the hold time with slower clock ramps at the buffer's input is given below, from the same command with `--corners CORNER --clock-edge RAMP` (the ramp in s) at commit c78355a.

| corner | clock ramp at the buffer's input (ns) | clock at the stage, 10 to 90 % (ps) | hold (ps) | worse d edge | hold margin (ps) |
|---|---|---|---|---|---|
| tt | 1 | 184.9 | -3.5 | falling | 188.2 |
| tt | 8 | 312.3 | -4.7 | falling | 203.3 |
| ss_cold | 1 | 246.2 | 13.7 | falling | 280.9 |
| ss_cold | 2 | 255.8 | 14.0 | falling | 280.8 |
| ss_cold | 4 | 279.0 | 15.2 | falling | 281.2 |
| ss_cold | 8 | 333.8 | 18.3 | falling | 285.2 |
| ff_hot | 1 | 165.4 | -7.4 | falling | 140.7 |
| ff_hot | 4 | 241.5 | -9.7 | falling | 148.6 |
| ff_hot | 8 | 323.6 | -11.9 | falling | 156.5 |

An 8 ns ramp at the buffer's input reaches the stage as an edge of 312 to 334 ps, and the hold time moves by less than 5 ps, so the chain keeps a margin of at least 140 ps at every corner and ramp. Each of these runs took 344 to 525 s on one core.

## 8 Write pulse of the sign cell

### 8.1 Bench

The study finds the shortest `we` pulse that writes the cell of bit 7 of word 0 of the weight store's schematic through the loader's own write path. The word (address 0, bit 7 the value to write, the other data bits 0101010 from d6 to d0) is shifted in through `din` with a 20 ns clock, a2 first, with a 1 ns clock ramp unless stated. With the clock stopped low, `we` is raised and lowered with 0.1 ns edges, and the pulse width is the time between its 50 percent points. The cell starts from the opposite value (set by `.ic` on its storage nodes), and both values are written, each on its own. A run writes when `q` and `qb` of the cell lie within 10 percent of the supply of the new value one clock period (20 ns) after `we` falls. A run in which any stage holds the wrong bit before `we` rises, or the cell does not hold the old value, is an error, not a failed write. The sign node's load is a capacitor from each of `q` and `qb` of that cell (`xdut.xarray.xr0.xc7.q` and `.qb`) to ground, of 75 fF or 114 fF, the gates of seven ladder legs of 1.5 × 1.5 um units (finding R34 of the design review of the architecture).

The width is bisected from 0.15 ns (must fail) to 16.15 ns (must write) in 10 halvings, a resolution of 15.6 ps. The store's deck (`benches/tab_row/write_pulse.sp`) runs the whole weight store with a largest time step of 5 ns. A second deck (`benches/tab_row/write_path.sp`) runs the same write path with the chain, its clock buffer and `dout` replaced by sources that hold the shifted word at the stage outputs, the rest of the loader taken from its schematic unchanged, at a largest step of 10 ps, and serves as the second simulation of every figure.

### 8.2 Results

The shortest pulses are listed below, the larger of the two values written being the case's figure. The store's figures come from `PYTHONPATH=. .venv/bin/python benches/tab_row/write_pulse.py` (12 cases, 288 runs, 374 s on three cores) and the write path's from the same command with `--bench path` and the nine cases of the 1 ns clock (216 runs, 546 s on three cores), both at commit 031e8fa.

| corner | load on each node | store, write 1 (ns) | store, write 0 (ns) | store, shortest (ns) | write path, shortest (ns) |
|---|---|---|---|---|---|
| ss_cold | none | 0.634 | 0.556 | 0.634 | 0.588 |
| ss_cold | 75 fF | 3.994 | 3.978 | 3.994 | 3.978 |
| ss_cold | 114 fF | 5.697 | 5.713 | 5.713 | 5.697 |
| tt | none | 0.431 | 0.400 | 0.431 | 0.431 |
| tt | 75 fF | 2.744 | 2.791 | 2.791 | 2.806 |
| tt | 114 fF | 3.978 | 3.994 | 3.994 | 4.025 |
| ff_hot | none | 0.353 | 0.322 | 0.353 | 0.353 |
| ff_hot | 75 fF | error | error | none | 2.228 |
| ff_hot | 114 fF | 3.103 | 3.166 | 3.166 | 3.197 |

The two decks agree within 0.05 ns wherever both give a figure. With a 2 ns clock ramp the loaded write at ss_cold reads 5.713 ns, as with 1 ns. The store's run of ff_hot with 75 fF, and the first runs with 4 ns and 8 ns clock ramps at ss_cold, found a stage holding the wrong bit before the write, which section 8.5 traces to the simulator's step.

The shortest loaded write at ss_cold is 5.713 ns, so the load bench must state a `we` pulse of at least 11.43 ns. A pulse of exactly 11.43 ns writes both values at ss_cold with 114 fF in both decks, and `q` and `qb` then stand 1.50 to 1.53 V apart toward the new value when the word line falls (`--cases ss_cold_114fF --width 11.43e-9`, and with `--bench path`, at commit c78355a).

### 8.3 What limits the loaded write

The edges of the shortest write at ss_cold with 114 fF are listed below from the write path's run, in ns from the 50 percent point of `we` rising.

| edge | time (ns) |
|---|---|
| driven bit line falls through mid-supply | 0.216 |
| word line `wl0` rises through mid-supply | 0.571 |
| `we` falls | 5.697 |
| `q` and `qb` of the cell cross | 5.814 |
| driven bit line rises again (precharge) | 6.851 |
| word line falls through mid-supply | 6.943 |

The driver and the word line are not what limits the write. The driven line is down in 0.22 ns and the word line up in 0.57 ns, while the cell takes 5.2 ns more to cross. The limit is the cell itself, because the loader leaves the other bit line of the pair floating during a write. Precharge is off while `we` is high (en = we or re), and the write drivers only pull one line down, so the line on the side that is to rise is discharged by the cell's own low node through the access device. It reaches 0.0 V at ss_cold with either load (-0.002 to 0.002 V in the write path, for every loaded case at the three corners). With both lines low, the node that must rise is charged by the cell's pull-up pfet alone (0.42 um) against its access device, which holds it toward the discharged line, so the 114 fF node rises slowly and the two nodes cross only after `we` has fallen. When the word line falls, `q` and `qb` of the shortest write differ by 9 to 27 mV toward the new value, so the cell resolves the write after the word line has closed. Unloaded, the cell flips before the floating line has fallen far (1.61 V at ss_cold, 0.35 V at ff_hot).

The end of a write also opens a race. The driven line returns to the supply through the precharge 0.09 ns before the word line falls at ss_cold (0.10 ns at tt, 0.09 ns at ff_hot, all with 114 fF). Both follow `enb`, which rises through the nor2's two series pfets. The precharge turns on as soon as xen2 switches, while the word line is pulled down by one minimum nfet of wl_gate (xdn2) against the pfet stack that `enb` is still turning off. For that time the cell sees both lines at the supply with its word line open, as in a read, so a write that has not yet regenerated is pulled back toward the old value.

### 8.4 Probes of a stronger write path

Scratch copies of the schematics (not committed, the committed schematics unchanged) were run through the write path at ss_cold by `PYTHONPATH=. .venv/bin/python benches/tab_row/write_pulse.py --bench path --cases ss_cold_unloaded ss_cold_75fF ss_cold_114fF --schematics FOLDER` at commit a92305b (72 runs, 224 to 264 s on three cores for each copy). The results are listed below.

| write path | none (ns) | 75 fF (ns) | 114 fF (ns) |
|---|---|---|---|
| as drawn | 0.588 | 3.978 | 5.697 |
| write drivers at m = 4 (both devices of each stack) | 0.588 | 3.009 | 4.228 |
| undriven line held at the supply during a write | 0.619 | 2.072 | 2.884 |
| both | 0.634 | 1.775 | 2.400 |

The line was held by a pfet of 2 × 0.84 um from `vdd` in each column, gated by a nand2 of `wei` and the stage output that drives the other line down. Holding the line halves the loaded write, because the access device then helps the rising node up, and the line stays near 1.25 V. The stronger driver alone saves a quarter, and the two together bring the loaded write to 2.40 ns. The held line loads `wei` with sixteen more gates, so the word line rises 0.11 to 0.18 ns later. The precharge and word-line race of section 8.3 is not changed by either probe.

### 8.5 Simulator settings

A latch in a run whose time step is limited only by a large largest step can settle on the wrong side. With `reltol=1e-2 method=gear` and the 5 ns step (the settings of the store's first smoke test) the chain loses its word at ss_cold in the first run, `PYTHONPATH=. .venv/bin/python benches/tab_row/write_pulse.py --cases ss_cold_unloaded --options "reltol=1e-2 method=gear"` at commit 031e8fa (stage 0 holds 1.62 V before the write where the word puts 0 V). With the simulator's default method and tolerances at the same step, one run in 24 at ff_hot with 75 fF (run01, a 16.15 ns pulse), and the first run with 4 ns and with 8 ns clock ramps at ss_cold, lost bits in the same way (section 8.2). The decks of those three runs, rerun by ngspice alone with the step parameter at 20p, shifted the word correctly. Tighter tolerances at the 5 ns step (`reltol=1e-4`, or `trtol=1`) and a 1 ns step, tried on the same decks, did not mend all three. The store's figures of section 8.2 therefore stand only where their shifted word was checked, and the write path's deck, which steps at 10 ps, agrees with each of them. The stage's own bench, which steps at 10 ps, captures at every corner, and section 7 gives its hold with the slow clock ramps.

## 9 Open items

- The store's figure at ff_hot with 75 fF, and the loaded writes at ss_cold with 4 ns and 8 ns clock ramps, are not given by the store's deck, because the 5 ns step loses the shifted word there. The write path's figure (2.228 ns at ff_hot) stands in for the first.
- The write of a loaded cell ends with both bit lines low and the cell resolving after the word line closes, and the precharge returns while the word line is still open (section 8.3). The shortest pulses above are those of the schematic as drawn. A held undriven line is the larger of the two gains probed (section 8.4), and the change belongs to the loader's schematic.
- A whole-store run at a 5 ns largest step can lose the shifted word at ss_cold and ff_hot (section 8.5), so a load bench with that step can read bit errors that the design does not make. No step between 20 ps and 1 ns was tried on the whole store.
- The timing covers a data stage's load. The address stages' outputs drive four word-line gates each and are not measured.
- The hand estimate that holds within 35 percent (section 6) was formed after the first estimate missed by a factor of 2.1 to 2.7.
- The clock skew of the drawn chain is an estimate from the extraction rules with an assumed pitch, until the layout is drawn.
