# Fanref

Fanref is a self-adjusting mid-rail bias reference for the Class-D earbud and hearing-aid driver
of a wearable audio chip, on SKY130. At start-up a comparator steps an 8-bit R-2R current DAC up
until its output passes the supply's peak VDD/2. The code then freezes and the comparator and the
divider power down, so from then on Vref depends only on the bandgap and on resistor ratios and
rejects supply ripple (62.6 to 70.2 dB at 217 Hz over the corners, where a plain 2 x 200 kΩ divider
with 100 pF rejects 6 dB).

```
                                           clk, rst_n, wide, long_win
                                                     │
                                                     ▼
 [divider] ── vdiv ──► [comparator] ── below ──► [controller] ──► done, clip, code[7:0]
     ▲                   ▲      ▲                    │
     │                   │      └─ clk, search, guard┤
     └───────── search ──┼───────────────────────────┤
                         │ vref                      │ code[7:0], search, wide_q
                         │                           ▼
 [bandgap] ── vp_tap ──► [vp buffer] ── vp ──► [DAC core] ──┬──► vref (100 pF)
                         │                                  │
                         └──────────────────────────────────┘
```

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `clk` | in | 280 kHz search clock |
| `rst_n` | in | low resets the search; release it as the datasheet's pin table says |
| `wide` | in | 1 selects 0.60 to 1.10 V (vp 0.600 V), 0 selects 0.76 to 1.04 V (vp 0.760 V) |
| `long_win` | in | 1 selects the 2048-clock quiet window, 0 the 32-clock one |
| `vref` | out | the reference, into the driver's 100 pF |
| `done`, `clip`, `code[7:0]` | out | search finished, search ended at code 255, the frozen code (for test) |

The reset contract is given once, in the datasheet's pin table. It follows from the short window.
Once the first step has come, 32 quiet clocks (114 µs) end the search. The guard is low for the
first 16 of them and up for the rest, so each further step needs VDD/2 to rise one LSB plus the guard
within the window, and the contract's slopes take the guard at its 1.0 mV bound. The controller bench
shows the limit on the model, released at 1.50 V. With the guard at that bound, narrow supplies
rising at 33 mV/ms end the search early and 37 mV/ms keep up, and in the wide range 47 mV/ms end early
and 52 mV/ms keep up. With the nominal guard the narrow search ends early at 15 to 26 mV/ms and keeps
up at 30 and 37 mV/ms, and the wide one ends early at 40 mV/ms and keeps up at 46 and 52 mV/ms. Two
cases are listed misses: the first contract's 21 mV/ms ramp, which left the guard out, and a ramp
that reaches 1.62 V at 40 mV/ms and then rises at 21 mV/ms. That one kept up before the guard delay,
because a step taken with the guard up left the next step only one LSB to find.

The cells are hand-written SPICE subcircuits under `cells/`, one block a file, and the controller
is synthesisable SystemVerilog under `rtl/`, run inside ngspice through d_cosim and Verilator. The
DAC core (ladder, leg and range switches, their drivers and the I/V amplifier) is drawn by
`layout/fanref_dac_core.py` with gdstk and simulated from its extracted netlist. The other blocks are
still simulated from their schematics with estimated wire loads. `doc/design_review.rst` keeps the
review of the plan and `doc/design_notes.md` the failures met while building it.

The datasheet (`doc/datasheet.md`) gives every row at every corner with its plots. `make datasheet`
writes it from a CI run's folder.

## Results

The figures below come from the `signoff run` that `.ci/run` made on a clean clone of commit 40ad39b
with an empty HOME. The DAC core is simulated from Magic's extraction of its layout, with each group
of parallel fingers merged as m copies at the drawn width (`make extracted`, design notes), and every
other block from its schematic. signoff labels every row "on the schematic" because not every block
is extracted. The typical column is the worst over the row's points at tt, the last column the worst
over tt, ss_cold (ss, −20 °C, 1.62 V) and ff_hot (ff, 85 °C, 1.98 V).

| Row | Limit | Typical (tt) | Worst corner | Netlist | Status |
|---|---|---|---|---|---|
| `lock_tt` | ±4 mV | −0.26 mV (narrow), +0.05 mV (wide) | tt only | core extracted | met |
| `lock_error` | ±4 mV at 1.62 and 1.98 V | −0.41 mV (1.62 V, narrow) | +0.93 mV (ff_hot, 1.98 V, wide) | core extracted | met |
| `lock_time` | at most 1.1 ms | 0.909 ms (1.98 V, narrow) | 0.916 ms (ss_cold, 1.98 V, narrow) | core extracted | met |
| `idd_locked` | at most 140 µA | 81.9 µA (narrow) | tt only | core extracted | met |
| `lock_sigma` | ±8 mV at 3σ, 50 samples | −3.75 to 4.28 mV (narrow), −4.14 to 4.45 mV (wide) | tt only | core extracted | met |
| `psrr` | at least 50 dB at 217 Hz | 69.8 dB (narrow) | 62.6 dB (ss_cold, wide) | core extracted | met |
| `psrr_stretch` | at least 60 dB (stretch) | 69.8 dB (narrow) | 62.6 dB (ss_cold, wide) | core extracted | met |
| `iv_pm` | at least 55° | 61.0° (code 0, wide) | 58.9° (ff_hot, code 0, wide) | core extracted, vp from the bandgap and buffer | met |
| `buf_pm` | at least 45° | 94.3° (code 255, narrow) | 88.7° (ff_hot, code 255, narrow) | core extracted | met |
| `bg_pm` | at least 45° | 69.7° | 69.3° (ss_cold) | schematic | met |
| `bg_startup` | at most 50 µs | 11.4 µs (10 µs ramp) | 22.0 µs (ss_cold, 10 µs ramp) | schematic | met |
| `bg_tap` | ±5 % | −0.03 % | −0.27 % (ss_cold) | schematic | met |
| `lock_early` (own) | ±4 mV | −0.24 mV, narrow | tt only | core extracted | met |
| `vp_sigma` (own) | ±4 % at 3σ, 50 samples | −1.59 to 1.66 % (wide) | −1.91 % (ss_cold, wide), 1.93 % (ff_hot, wide) | core extracted | met |
| `guard_mv` (own) | 0.45 to 1.0 mV at 3σ, 50 samples | 0.59 to 0.69 mV | 0.52 mV (ss_cold), 0.78 mV (ff_hot) | schematic comparator | met |
| `dip_edges` (own) | at most 0.1 mV | 0 mV | 0 mV at every point | core extracted | met |
| `refpath_start` (own) | ±5 % | −0.02 % | +0.27 % (ff_hot), −0.26 % (ss_cold) | core extracted | met |
| `silent_below` (own) | no "below" in 10 strobes, 50 samples at 1.40 V | 0 of 50 samples | tt only | core extracted | met |
| `dips_code` | within 1 LSB of the undipped lock | 1 LSB | 1 LSB at every point | model | met |
| `dips_time` | at most 10 ms, long window | 8.71 ms (1.98 V, narrow) | 8.81 ms (ss_cold, 1.98 V, narrow) | model | met |
| `lock_noisy` (own) | ±4 mV, noise on | +0.92 mV (1.98 V, narrow) | +1.40 mV (ss_cold, 1.98 V, wide) | model | met |
| `model_agreement` | ±2 mV | −0.0025 mV (both ranges), same codes as the transistors | tt only | model against the transistor lock, core extracted | met |
| `dnl_narrow` | at most 0.5 LSB (stretch), 20 samples | 0.480 LSB (sample 1, code 128), 20 samples from 0.032 to 0.480 LSB | tt only | model from transistor levels, core extracted | met (stretch) |
| `ctrl_failures`, `ctrl_checks` | no failure, at least one check | 0 failures in 260 checks, two listed miss cases | no corners | model with the RTL controller | met |
| `reset_unknown` | no unknown output | 0 | no corners | RTL in Icarus | met |
| `flow_violations`, `flow_antenna` | none | 0 and 0 | no corners | routed controller | met |
| `setup_slow`, `hold_slow`, `setup_fast`, `hold_fast` | at least 0 ns, 5 % derate | setup 2675 and 2677 ns, hold 0.803 and 0.178 ns (slow, fast) | no corners | routed controller, extracted wires | met |

The DAC core's own configuration (`signoff/fanref_dac_core.toml`, kind analog) holds `iv_pm` on the
extracted core alone: 58.9° at worst (ff_hot, code 0, wide) over its 24 points, the same figure as
the models configuration's merged netlist, because the merge keeps each finger's width. It is clean
in Magic's DRC and the kit's KLayout deck and matches the schematic in netgen, and the layout fault
(a screening well under the ladder tied to the summing node) is caught by `iv_pm`. `signoff run`
ends in SIGNOFF PASS on both configurations, and `signoff/pending` holds no open item. All four
planted faults are caught: the controller's short window before the first step by `lock_early`, a
divider unit's length by `lock_tt`, the bandgap pair's well on `vdd` by `dip_edges`, and the layout's
screening well by `iv_pm`. Behind the tap filter the well fault no longer moves `dips_code` (design
notes), so it is aimed at the row that measures the edge itself.

The stretch row `dnl_narrow` is judged by `model_dnl`, which runs once for each of 20 mismatch
samples at tt, narrow. Each sample runs 16 operating points of the bandgap, buffer and DAC core,
loaded as in the mismatch bench: code 0, both sides of the first carry into each bit, and code 255.
Every code's level with search high is then built from the step of its carry, scaled to the measured
span, and written into the model's parameter file with the run's vp and nominal values for the rest.
The model reads it in Icarus (`benches/model_dnl.sv`) and prints the largest DNL and its code.
Plain superposition of code 0 and each bit alone would take nine points, but it misses about 20 µV
for every further bit set. `python3 -m fanref.dnl SAMPLE OUT` runs every code in the draw of a
bench sample folder and compares (at tt, narrow, sample 1 and without mismatch):

| Levels | Level error | DNL error | Largest DNL |
|---|---|---|---|
| every code, 256 points | | | 0.059 LSB at code 32 (sample 1), 0.011 LSB at code 1 (no mismatch) |
| superposition, 9 points | 241 µV (0.22 LSB), 193 µV (0.17 LSB) | 0.149 LSB, 0.116 LSB | 0.122 LSB, 0.117 LSB, both at code 128 |
| carry steps, 16 points (the bench) | 66 µV (0.06 LSB), 51 µV (0.05 LSB) | 0.016 LSB, 0.012 LSB | 0.049 LSB at code 32, 0.009 LSB at code 128 |

In the CI run of 40ad39b the bench meets the row at 0.480 LSB (sample 1, at code 128), with the 20
samples from 0.032 to 0.480 LSB. Release 0.3's reference path read 0.386 LSB at most, so the stretch
row now has 0.02 LSB of margin.

A few more figures come from the `lock` and `psrr` runs of that CI run (core extracted), 14 lock
runs in all. Vref never dips more than 0.006 mV below its frozen value after `done`
(`done_dip_mv`). The search leg leaving at `done` moves Vref down by 0.46 to 0.50 LSB, and Vref then
settles within 0.05 LSB of the frozen value in 1.34 to 2.15 µs (`settle_us`, slowest at ss_cold,
1.98 V, wide). A run whose half-LSB step is missing before `done` prints no `settle_us`. The `psrr`
bench prints the bandgap tap's own rejection beside Vref's (63.3 dB at worst, ss_cold, narrow) and
the plain 2 x 200 kΩ divider with 100 pF, 6.0 dB. That divider's pole lies at 15.9 kHz, so at 217 Hz
it rejects only its own division by two, where the specification quotes about 11 dB. After lock the
frozen Vref moves by 2.0 to 5.6 mV over −20 to 85 °C with the code held (`temperature_span_mv`, most
at ff_hot, where it still rises across the whole range), which the search takes out only at the next
start-up. The driver hears 42 to 69 µV rms of Vref noise from 20 Hz to 20 kHz and 0.62 to
0.97 µV/√Hz at 1 kHz (estimates from `.noise` of the frozen path, ss_cold narrow to ff_hot wide),
against 284 µV and 2.57 µV/√Hz at tt in release 0.3. The noise at the comparator's decision is 107
to 165 µV rms over the model points, against the plan's 192 µV (estimates from `.noise`, 20 Hz up,
through the preamplifier).

Runs outside CI, each made with the command named. The first four predate the quiet reference path
of release 0.4 (new bandgap, tap filter and I/V amplifier loads) and were not rerun on it. The device
check of the changed cells and the homotopy were.

| What | Figures | Command and netlist |
|---|---|---|
| Lock under 200 mV dips at 217 Hz, 12.5 % duty, 5 µs edges (tt, narrow, 1.98 V peak, long window) | undipped: code 206, `done` 8.105 ms after release; first dip at 0.60 ms (during the climb): code 206 (+0 LSB), 8.673 ms; first dip at 2.00 ms (after it): code 206 (+0 LSB), 8.105 ms. The same figures came from commit a5389cf with the schematic core | `make dips JOBS=3` on commit 362fe79, DAC core extracted, 85.7 CPU-minutes (29.8 minutes on three cores) |
| DAC transfer, INL and DNL of every code with `search` low (endpoint line) | tt: DNL 0.022 LSB, INL 0.058 LSB (narrow), DNL 0.029 LSB, INL 0.068 LSB (wide); ss_cold: DNL −0.036 LSB, INL 0.071 LSB (narrow), DNL 0.027 LSB, INL 0.066 LSB (wide); ff_hot: DNL 0.036 LSB, INL −0.57 LSB (narrow), DNL −0.034 LSB, INL −0.39 LSB (wide); half leg 0.49 to 0.51 LSB | `signoff sim signoff/fanref.toml dac_transfer --corner C --at wide=0,1` (as `make dac`) on the circuits of commit 362fe79, DAC core extracted, no mismatch |
| Crossings of the ranges (ss at −20 °C and 1.98 V, ff at 85 °C and 1.62 V, sf and fs at both temperature ends, passives against transistors) | 48 of 48 rows met at the eight crossings; tightest: `bg_startup` 20.2 µs (ss_cold_hv), `bg_tap` −0.61 % (sf_cold), `bg_pm` 73.7° (ss_cold_hv), `buf_pm` 88.7° (ff_hot_lv), `iv_pm` 64.9° (ss_cold_rc_low), guard 0.46 mV (sf_hot); 17.3 CPU-minutes | `make crossings JOBS=4` on commit 43759b6 (circuits as in 362fe79), model check on, table in `doc/crossings.md`, schematic |
| Device sizes against the kit's model | every cell at tt and at ss, ff, sf and fs at both supply and temperature ends: 54 of 54 runs and all 60 MOSFET sizes pass | `make devices` on commit 1e6c18a, whose cells differ from 362fe79 only in a comment, schematic |
| Device sizes of the changed cells (bandgap, tap filter, I/V amplifier, DAC core) | 36 of 36 cell runs at the nine points and every MOSFET size pass | `python3 -m fanref.device_check` on the cells of 8b2d794, schematic |
| Reference path released in DC from `vp`, the tap and the filtered tap at 1.21 V | `vp` ends at 0.59991 V (tt), 0.59845 V (ss_cold), 0.60164 V (ff_hot) | `make homotopy` on commit 12d52f8, core extracted |

![Lock transient at tt](doc/lock_transient.png)

The lock plot shows the two tt lock runs at 1.8 V of the `lock` bench on commit 039b035 (core
extracted), drawn by `python3 -m fanref.lock_plot`.

### Real-number model

`model/fanref_model.sv` is one SystemVerilog module that runs `rtl/fanref_ctrl.sv` unchanged inside
an analog model evaluated at the events that matter to the search. A code or `search` change starts
Vref toward the DAC level of the new code, after a dead time and with a time constant, and every
falling clock edge strobes the comparator on Vref − `vdiv` against its trip point, the guard's trip
point while `guard` is high, plus the decision noise, a sum of seeded first-order processes that
follows the estimated spectrum (model README). `vdiv` is the divider's ratio times the
supply a lag earlier. A dip's edges add the Vref and `vdiv` responses that a transistor run
measured for a 200 mV, 5 µs edge. It runs in Icarus (`iverilog -g2012`), which reads real
parameters from a file and draws `$dist_normal` with a fixed seed, so every run repeats exactly.

The model benches take no typed-in parameter. Each runs its blocks through the kit at the run's own
corner and point, writes `model.params` in its run folder and then runs the model:

| Parameter | Block run |
|---|---|
| trip points with `guard` low and high, divider ratio | comparator and divider, staircase on Vref (as the mismatch bench) |
| `vp` and the DAC levels around the lock code, `search` high and low | bandgap, buffer and DAC core, a few operating points around the predicted lock code |
| Vref's dead time and time constant after a one-code step | bandgap, buffer and DAC core, transient step |
| divider lag | divider with the comparator as load, AC |
| decision noise, rms and pole of one process a decade from 1 Hz | one `.noise` run of the connected search path at the preamplifier's differential output, referred to the input by its gain at 20 Hz, an estimate, because ngspice has no periodic noise analysis |
| Vref and `vdiv` after both dip edges | the frozen path and its undisturbed twin, 200 mV edges of 5 µs |

`model_dips` sweeps four lock margins across one LSB, and at each margin 16 dip phases and falling
edges 1 to 8 clocks after the climb's last step (100 searches, noise on). It sweeps once with the
comparator's own guard and once with the guard at its 3σ low from the mismatch bench, and prints the
worst final code against the undipped lock and the worst time from release to `done`. `model_lock`
locks the model on a settled supply with the noise on, 16 fixed seeds with each window, and prints
the error furthest from VDD/2 (own row `lock_noisy`). `model_agreement` locks the model with the noise draw off and with it on, runs the
transistor lock bench in the same folder, and prints the difference of the locked Vref and the
margins of the last two decisions. With the noise draw off the model repeats the transistor runs
of `make dips` exactly (`make dips-model`, on the parameters of the CI run's tt, 1.98 V, narrow
point):

| Tt, narrow, 1.98 V peak, long window | Transistors (`make dips`) | Model, noise off | Model, noise on (white draw of release 0.3) |
|---|---|---|---|
| undipped | code 206, 8.105 ms | code 206, 8.112 ms | code 208, 10.230 ms |
| first dip at 0.60 ms | code 206, 8.673 ms | code 206, 8.677 ms | code 208, 10.895 ms |
| first dip at 2.00 ms | code 206, 8.105 ms | code 206, 8.112 ms | code 208, 10.895 ms |

With noise on, the model shows what the transistor transient cannot. In the CI run of 40ad39b the
estimated noise per decision is 107 to 165 µV over the points, against 192 µV in the budget, and
`dips_time` reads 8.43 to 8.81 ms against 10 ms with `dips_code` at 1 LSB, with the comparator's own
guard and with its 3σ low alike. Release 0.3 had 0.56 to 0.69 mV and missed at 14.0 to 15.2 ms. The
transistor runs of `make dips` and the table above predate the quiet reference path and were not
rerun on it.

### Controller bench and reset test

`tests/controller/controller_bench.sv` runs the model with nominal parameters
(`model/controller_nominal_*.txt`, written by `python3 -m fanref.logic nominal`) through the normal
climb in both ranges and windows, an early release on a rising supply, a part that never steps,
slow supply ramps of 15 to 52 mV/ms (also with the guard at its 1.0 mV bound), two short dips whose
rising edge ends 64 and 65 quiet clocks after the last climb step, saturation at 255, pins toggled
after release and resets in mid-search and in the quiet window. It checks the code, `done`, the
window, `clip`, `wide_q`, the guard's delay on every clock, `settling` and the frozen outputs. `tests/controller/reset_test.sv` checks every
controller output for X or Z on the first clock after reset and after resets in mid-search, with
`below` unknown at reset. Two cases are listed misses, printed as such and not counted as failures:
the first reset contract's 21 mV/ms ramp (`direct_21`), which ends at code 1 because that contract
left out the guard, and `track_21`, which ends at code 45 since the guard delay (above).

### DAC core layout

![DAC core layout](doc/fanref_dac_core.png)

The core measures 214,740 µm² as signoff prints it (`fanref_dac_core.area_um2`), of which the I/V
amplifier takes 53,734 µm². The 38 ladder and feedback units and a dummy at each end sit in one row,
each leg's two units and each feedback pair at equal distances from the centre. The leg switches are
1.25 µm unit fingers in binary weights beside their legs, sum and dump interleaved, and the I/V
amplifier's input pair and mirror loads are drawn ABBA between dummies. `make layout-plot` draws the
picture from the GDS that `make layout` writes.

### Controller flow

The `flow` bench (`fanref/flow.py`) takes `rtl/fanref_ctrl.sv` through the stock OpenROAD flow at
`$FLOW_HOME` on sky130hd, in a work folder under the bench's run folder. `flow/` holds our config.mk
and SDC: a 280 kHz clock on `clk`, a quarter of the period for the inputs and outputs, and a 5 %
derate early and late. The flow repairs timing at two Liberty corners of sky130_fd_sc_hd,
ss at 100 °C and 1.60 V and ff at −40 °C and 1.95 V. After the flow, `flow/report.tcl` reads the final
database with its extracted parasitics and our own SDC, and reports the worst slack at each corner
and the antenna check. The parasitics come from the flow's one extraction at nominal RC and serve
both corners. The flow's own `make lvs` fails as installed, so it is not run. In the CI run
above the bench printed the figures below and took about 1.2 CPU-minutes.

| Figure | Value |
|---|---|
| `route_violations` | 0 |
| `antenna_violations` | 0 |
| `setup_slack_slow_ns` | 2674.9 |
| `hold_slack_slow_ns` | 0.772 |
| `setup_slack_fast_ns` | 2677.1 |
| `hold_slack_fast_ns` | 0.177 |

Setup slack is large because the clock is slow. The worst hold slack is a register's own feedback
(`done` back to `done`) at the fast corner. The flow added six hold buffers after the clock tree,
two of them on `rst_n`, whose input delay has no minimum above zero.

### CI time

The CI run of 40ad39b took 29.1 minutes on eight cores, with 191.0 CPU-minutes of user time and 3.6
of system time (194.6 in all, from `/usr/bin/time` around `.ci/run` on a clean clone with an empty
HOME), against the 200 CPU-minutes that CI's 120 minutes on a two-core machine allow. That leaves
little room. Release 0.4 added the noisy lock row (`model_lock`, 6.2 minutes), a second dip sweep
at the guard's 3σ low with the late falling edges (`model_dips` from 14.4 to 19.4 minutes), and a
slower reference path in every transient (`lock` from 24.7 to 31.4 minutes, `dip_edges` from 7.1 to
12.7 minutes). The run of release 0.3 (dee459b) took 167 CPU-minutes. These figures move with the
host's load by up to a third (design notes), so the next release must win time back before it adds
a bench.

Release 0.2 brought the run from 412 to 125 CPU-minutes (d776e58): `psrr` locks with the lock
bench's own deck and runs its frozen copy in a second short run, the mismatch bench's DAC run
measures only the codes next to the predicted lock code, and `dip_edges` runs at RELTOL 1e-4 with a
100 ns step. Each kept its figures (design notes).

The table gives each bench's time summed over its runs in the CI run of 40ad39b, from the run
folders' file times. Each run is one ngspice or Icarus process, so these are close to CPU time. The
rest of the total goes to the build, the tests, the planted faults (6.0 minutes on eight cores) and
the DAC core's configuration (DRC, LVS, extraction, `iv_pm` and its fault).

| Bench | Runs | CPU time |
|---|---|---|
| `mismatch` | 200 samples | 44.4 min |
| `lock` | 14 | 31.4 min |
| `model_dips` | 12 | 19.4 min |
| `psrr` | 6 | 13.5 min |
| `dip_edges` | 12 | 12.7 min |
| `vp_sigma` | 300 samples | 12.4 min |
| `model_lock` | 12 | 6.2 min |
| `silent_start` | 50 samples | 5.8 min |
| `model_dnl` | 20 samples | 5.6 min |
| `model_agreement` | 2 | 5.3 min |
| `lock_early` | 1 | 2.6 min |
| `refpath_startup` | 12 | 1.9 min |
| `iv_loop` | 24 | 1.4 min |
| `flow` | 1 | 1.3 min |
| `buf_loop`, `bg_startup`, `bg_loop` | 21 | 1.1 min |
| `controller_bench`, `reset_test` | 2 | 0.1 min |
| all rows of `signoff/fanref.toml` | | 165.3 min |

## Running it

Two commands set up and run Fanref on a fresh machine with ngspice, Verilator, Magic, netgen,
KLayout and `signoff` on the path. The first builds the controller, the DAC core's layout and its
extracted netlist, runs a lock at the typical corner in both ranges and at both supply ends, prints
the code, Vref and the lock time of each run and writes `doc/lock_transient.png`:

    python3 -m pip install numpy scipy matplotlib pytest gdstk && make typical

The second runs the tests and the whole sign-off, exactly as CI does:

    bash .ci/run

| Target | What it runs |
|---|---|
| `make` | the controller library, the DAC core's GDS and its merged extraction |
| `make test` | the Python tests |
| `make corners`, `make mc` | the corner and mismatch sweeps, one bench at a time |
| `make dips` | the whole-circuit lock under 217 Hz dips (about an hour on one core) |
| `make dac` | the DAC levels of every code, INL and DNL, at every corner |
| `make crossings` | each block's shortest bench at the crossings of the ranges, into `doc/crossings.md` |
| `make devices` | every cell at every process corner with the kit's model check on |
| `make layout-plot` | the layout picture |
| `make tables` | the gm/ID and delay tables of the kit's devices |
| `make flow` | the controller through the stock OpenROAD flow on sky130_fd_sc_hd, with its slack and violations |
| `make controller` | the controller bench around the model and the Icarus reset test |
| `make dips-model` | the model at the points of `make dips`, with the noise draw off and on |
| `make dips-explore` | the model's share of dipped searches done within 10 ms over guard delays, and at the noise budget (exploration only) |
| `make homotopy` | the reference path released in DC from `vp` and the tap at 1.21 V, at every corner |
| `make datasheet` | `doc/datasheet.md` and its plots from the CI run in `build/signoff` |

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. `signoff run
signoff/fanref.toml` runs every bench at the corners of the specification and judges each figure, and
`signoff run signoff/fanref_dac_core.toml` checks the drawn DAC core. The last line of each is the
verdict, and only SIGNOFF PASS is signed off. Until then the run ends in SIGNOFF OPEN, and every item
still open stands in `signoff/pending` with its reason. CI prints that list. Both configurations turn
the kit's model check back on, which signoff turns off by default, so a device size outside the kit's
model voids its run. The mismatch bench writes its own ngspice set-up, also with the check on.
