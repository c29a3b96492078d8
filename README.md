# Fanref

Fanref is a self-adjusting mid-rail bias reference for the Class-D earbud and hearing-aid driver
of a wearable audio chip, on SKY130. At start-up a comparator steps an 8-bit R-2R current DAC up
until its output passes the supply's peak VDD/2. The code then freezes and the comparator and the
divider power down, so from then on Vref depends only on the bandgap and on resistor ratios and
rejects supply ripple (55.7 to 65.0 dB at 217 Hz over the corners, where a plain 2 x 200 kΩ divider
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

The figures below come from the `signoff run` that `.ci/run` made on a clean clone of commit
e62f4ed with an empty HOME (the rows of release 0.2 printed the same figures in the CI run of
d776e58, to within 0.05 µV). The DAC core is simulated from Magic's extraction of its layout, with
the parallel unit devices merged (`make extracted`, design notes), and every other block from its
schematic. signoff labels every row "on the schematic" because not every block is extracted. The
typical column is the worst over the row's points at tt, the last column the worst over tt, ss_cold
(ss, −20 °C, 1.62 V) and ff_hot (ff, 85 °C, 1.98 V).

Release 0.4 merges the extracted core's fingers as m copies at the drawn width (design notes), which
moves every figure on the extracted core. Those rows were therefore rerun at tt, ss_cold and ff_hot
with `signoff sim signoff/fanref.toml BENCH --corner C` on commits 039b035 to 2ebdfaa, which differ
only in the dip-edge deck's start value for Vref. `dnl_narrow` and the dip rows of the model were
rerun at tt alone, so their worst corner still comes from e62f4ed, like the rows off the extracted
core.

| Row | Limit | Typical (tt) | Worst corner | Netlist | Status |
|---|---|---|---|---|---|
| `lock_tt` | ±4 mV | −0.49 mV (narrow), −0.65 mV (wide) | tt only | core extracted | met |
| `lock_error` | ±4 mV at 1.62 and 1.98 V | −0.74 mV (1.98 V, wide) | −0.76 mV (ff_hot, 1.62 V, wide) | core extracted | met |
| `lock_time` | at most 1.1 ms | 0.905 ms (1.98 V, narrow) | 0.916 ms (ss_cold, 1.98 V, narrow) | core extracted | met |
| `idd_locked` | at most 140 µA | 82.8 µA (narrow) | tt only | core extracted | met |
| `lock_sigma` | ±8 mV at 3σ, 50 samples | −3.35 to 3.86 mV (narrow), −3.89 to 4.35 mV (wide) | tt only | core extracted | met |
| `psrr` | at least 50 dB at 217 Hz | 64.8 dB (narrow) | 55.7 dB (ff_hot, wide) | core extracted | met |
| `psrr_stretch` | at least 60 dB (stretch) | 64.8 dB (narrow) | 55.7 dB (ff_hot, wide), 57.8 dB (ss_cold, wide) | core extracted | missed at ss_cold and ff_hot |
| `iv_pm` | at least 55° | 66.2° (code 0, wide) | 64.5° (ff_hot, code 0, wide) | core extracted, vp from the bandgap and buffer | met |
| `buf_pm` | at least 45° | 93.9° (code 255, narrow) | 88.2° (ff_hot, code 255, narrow) | core extracted | met |
| `bg_pm` | at least 45° | 76.0° | 74.3° (ss_cold) | schematic | met |
| `bg_startup` | at most 50 µs | 16.3 µs (10 µs ramp) | 19.3 µs (ss_cold, 10 µs ramp) | schematic | met |
| `bg_tap` | ±5 % | +0.002 % | −0.32 % (ss_cold) | schematic | met |
| `lock_early` (own) | ±4 mV | −0.49 mV, narrow | tt only | core extracted | met |
| `vp_sigma` (own) | ±4 % at 3σ, 50 samples | −2.39 to 3.10 % (wide) | −2.84 % (ss_cold, wide), 3.25 % (ff_hot, wide) | core extracted | met |
| `guard_mv` (own) | 0.3 to 1.0 mV at 3σ, 50 samples | 0.50 to 0.56 mV | 0.42 mV (ss_cold), 0.64 mV (ff_hot) | schematic comparator | met |
| `dip_edges` (own) | at most 0.1 mV | 0.034 mV (1.98 V, wide) | 0.036 mV (ss_cold, 1.98 V, wide) | core extracted | met |
| `refpath_start` (own) | ±5 % | +0.017 % | −0.31 % (ss_cold, tap held at 1.21 V, 1 ms ramp) | core extracted | met |
| `silent_below` (own) | no "below" in 10 strobes, 50 samples at 1.40 V | 0 of 50 samples | tt only | core extracted | met |
| `dips_code` | within 1 LSB of the undipped lock | 1 LSB | 1 LSB at every point | model | met |
| `dips_time` | at most 10 ms, long window | 15.15 ms (1.98 V, narrow) | 15.20 ms (ff_hot, 1.98 V, narrow) | model | missed, three attempts in the design notes |
| `model_agreement` | ±2 mV | −0.0004 mV (narrow), −0.00006 mV (wide), same codes as the transistors | tt only | model against the transistor lock, core extracted | met |
| `dnl_narrow` | at most 0.5 LSB (stretch), 20 samples | 0.386 LSB (sample 19, code 128), 20 samples from 0.036 to 0.386 LSB | tt only | model from transistor levels, core extracted | met (stretch) |
| `ctrl_failures`, `ctrl_checks` | no failure, at least one check | 0 failures in 205 checks, one listed miss | no corners | model with the RTL controller | met |
| `reset_unknown` | no unknown output | 0 | no corners | RTL in Icarus | met |
| `flow_violations`, `flow_antenna` | none | 0 and 0 | no corners | routed controller | met |
| `setup_slow`, `hold_slow`, `setup_fast`, `hold_fast` | at least 0 ns, 5 % derate | setup 2674.9 and 2677.1 ns, hold 0.772 and 0.177 ns (slow, fast) | no corners | routed controller, extracted wires | met |

The DAC core's own configuration (`signoff/fanref_dac_core.toml`, kind analog) holds `iv_pm` on the
extracted core alone: 64.5° at worst (ff_hot, code 0, wide) over its 24 points. The models
configuration's merged netlist read 61.8° at the same point in that run, and now reads 64.5° there
as well (`iv_loop` at ff_hot on commit 039b035), because the merge keeps each finger's width. It is clean in Magic's DRC and the
kit's KLayout deck, matches the schematic in netgen, and the layout fault (a screening well under
the ladder tied to the summing node) is caught by `iv_pm`. `signoff run` ends in SIGNOFF PASS there,
and in SIGNOFF OPEN for the whole reference. Its open items are `dips_time`, which the model misses
because of the decision noise (see the model section below), and the false DC state of the reference
path, which we could not make again and whose loop is therefore not identified (design notes). Both
stand in `signoff/pending`. All four planted faults are caught: the controller's short window before
the first step by `lock_early`, a divider unit's length by `lock_tt`, the bandgap pair's well on
`vdd` by `dips_code` (3 LSB), and the layout's screening well by `iv_pm`.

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

The bench meets the row at 0.386 LSB (sample 19, at code 128), with the 20 samples from 0.036 to
0.386 LSB (tt on commit 2ebdfaa) and the largest steps always at the carry into bit 5, 6 or 7.

A few more figures come from the `lock` and `psrr` runs of release 0.4 at tt, ss_cold and ff_hot
(commits 039b035 to 2ebdfaa, core extracted), 14 lock runs in all. Vref never dips more than
0.002 mV below its frozen value after `done`, where it used to fall 62 mV (`done_dip_mv`). The
search leg leaving at `done` moves Vref down by 0.49 to 0.52 LSB, and Vref then settles within
0.05 LSB of the frozen value in 1.36 to 2.18 µs (`settle_us`, slowest at ss_cold, 1.98 V, wide).
The bench fails a run whose half-LSB step is missing before `done`. The `psrr` bench prints the
bandgap tap's own rejection beside Vref's (59.7 dB at ff_hot, narrow) and the plain 2 x 200 kΩ
divider with 100 pF, 6.0 dB. That divider's pole lies at 15.9 kHz, so at 217 Hz it rejects only its
own division by two, where the specification quotes about 11 dB. After lock the frozen Vref moves
by 4.5 to 7.2 mV over −20 to 85 °C with the code held (`temperature_span_mv`, most at ff_hot, wide),
which the search takes out only at the next start-up.

Runs outside CI, each made with the command named:

| What | Figures | Command and netlist |
|---|---|---|
| Lock under 200 mV dips at 217 Hz, 12.5 % duty, 5 µs edges (tt, narrow, 1.98 V peak, long window) | undipped: code 206, `done` 8.105 ms after release; first dip at 0.60 ms (during the climb): code 206 (+0 LSB), 8.673 ms; first dip at 2.00 ms (after it): code 206 (+0 LSB), 8.105 ms. The same figures came from commit a5389cf with the schematic core | `make dips JOBS=3` on commit 362fe79, DAC core extracted, 85.7 CPU-minutes (29.8 minutes on three cores) |
| DAC transfer, INL and DNL of every code with `search` low (endpoint line) | tt: DNL 0.022 LSB, INL 0.058 LSB (narrow), DNL 0.029 LSB, INL 0.068 LSB (wide); ss_cold: DNL −0.036 LSB, INL 0.071 LSB (narrow), DNL 0.027 LSB, INL 0.066 LSB (wide); ff_hot: DNL 0.036 LSB, INL −0.57 LSB (narrow), DNL −0.034 LSB, INL −0.39 LSB (wide); half leg 0.49 to 0.51 LSB | `signoff sim signoff/fanref.toml dac_transfer --corner C --at wide=0,1` (as `make dac`) on the circuits of commit 362fe79, DAC core extracted, no mismatch |
| Crossings of the ranges (ss at −20 °C and 1.98 V, ff at 85 °C and 1.62 V, sf and fs at both temperature ends, passives against transistors) | 48 of 48 rows met at the eight crossings; tightest: `bg_startup` 20.2 µs (ss_cold_hv), `bg_tap` −0.61 % (sf_cold), `bg_pm` 73.7° (ss_cold_hv), `buf_pm` 88.7° (ff_hot_lv), `iv_pm` 64.9° (ss_cold_rc_low), guard 0.46 mV (sf_hot); 17.3 CPU-minutes | `make crossings JOBS=4` on commit 43759b6 (circuits as in 362fe79), model check on, table in `doc/crossings.md`, schematic |
| Device sizes against the kit's model | every cell at tt and at ss, ff, sf and fs at both supply and temperature ends: 54 of 54 runs and all 60 MOSFET sizes pass | `make devices` on commit 1e6c18a, whose cells differ from 362fe79 only in a comment, schematic |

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

With noise on, the model shows what the transistor transient cannot: the estimated noise per
decision is 0.56 to 0.69 mV over the points, against 192 µV in the budget, and the 2048-clock
window then takes late steps. `dips_code` holds at 1 LSB, but `dips_time` reads 9.1 to 15.3 ms
against 10 ms and stays open with three recorded attempts (design notes). With the noise scaled to
the budget, as an exploration only, the same sweeps end by 8.7 ms. Most of that noise is white
noise above 2 kHz from the bandgap amplifier's mirror and tap resistors.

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

That CI run took 26.3 minutes on eight cores, with 163.8 CPU-minutes of user time and 3.4 of
system time (from `/usr/bin/time` around `.ci/run`), against the 200 CPU-minutes that CI's
120 minutes on a two-core machine allow. A last run on a clean clone of 0f1afd6, whose benches
print the same figures to the last digit, took 24.1 minutes and 152.6 CPU-minutes. These figures move with the host's load. The run before
it, of the same benches with the lock decks still running to a fixed 1.3 ms, took 227 CPU-minutes,
with every bench 20 to 80 % slower than in the run before that (171 CPU-minutes without the DNL
bench). One fixed deck (`dip_edges` at tt, 1.98 V, wide) took 62 s of CPU time right after the slow
run and 39 s right after this one (design notes). The lock decks now stop 120 µs after `done`.

Release 0.2 brought the run from 412 to 125 CPU-minutes (d776e58): `psrr` locks with the lock
bench's own deck and runs its frozen copy in a second short run, the mismatch bench's DAC run
measures only the codes next to the predicted lock code, and `dip_edges` runs at RELTOL 1e-4 with a
100 ns step. Each kept its figures (design notes).

The table gives each bench's time summed over its runs in that CI run, from the run folders' file
times. Each run is one ngspice or Icarus process, so these are close to CPU time. The rest of the
total goes to the build, the tests and the DAC core's configuration (DRC, LVS, extraction, `iv_pm`
and its fault).

| Bench | Runs | CPU time |
|---|---|---|
| `mismatch` | 200 samples | 43.8 min |
| `lock` | 14 | 24.7 min |
| `model_dips` | 12 | 14.4 min |
| `vp_sigma` | 300 samples | 13.3 min |
| `psrr` | 6 | 11.9 min |
| `dip_edges` | 12 | 7.1 min |
| `model_dnl` | 20 samples | 5.7 min |
| `model_agreement` | 2 | 5.5 min |
| `silent_start` | 50 samples | 4.4 min |
| `lock_early` | 1 | 2.7 min |
| `flow` | 1 | 1.5 min |
| `iv_loop` | 24 | 1.3 min |
| `refpath_startup` | 12 | 1.1 min |
| `buf_loop`, `bg_startup`, `bg_loop` | 21 | 1.0 min |
| `controller_bench`, `reset_test` | 2 | 0.1 min |
| all rows of `signoff/fanref.toml` | | 138.5 min |
| planted faults: bandgap pair's well (`model_dips` again), divider unit (`lock`, 2 runs), short window (`lock_early`) | | 13.1, 3.3 and 0.6 min |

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
| `make datasheet` | `doc/datasheet.md` and its plots from the CI run in `build/signoff` |

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. `signoff run
signoff/fanref.toml` runs every bench at the corners of the specification and judges each figure, and
`signoff run signoff/fanref_dac_core.toml` checks the drawn DAC core. The last line of each is the
verdict, and only SIGNOFF PASS is signed off. Until then the run ends in SIGNOFF OPEN, and every item
still open stands in `signoff/pending` with its reason. CI prints that list. Both configurations turn
the kit's model check back on, which signoff turns off by default, so a device size outside the kit's
model voids its run. The mismatch bench writes its own ngspice set-up, also with the check on.
