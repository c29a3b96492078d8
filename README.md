# Fanref

Fanref is a self-adjusting mid-rail bias reference for the Class-D earbud and hearing-aid driver of
a wearable audio chip, on SKY130. It sets the driver's bias, Vref, to half the supply's peak and
then holds it from a bandgap, so ripple on the supply hardly reaches the bias. At 217 Hz, where a
radio's bursts put their ripple on the supply, the locked Vref must reject it by at least 50 dB. A
plain 2 × 200 kΩ divider with 100 pF rejects only 6.0 dB there (simulated in the `psrr` bench),
because its pole lies at 15.9 kHz. The specification quotes about 11 dB for it.

At start-up a switched resistor divider senses VDD/2, and a comparator compares it with the output
of an 8-bit current-mode R-2R DAC. The controller, clocked at 280 kHz, steps the code up on every
clock where the DAC is below the divider and never steps down, so a supply dip can only delay the
search. After a quiet window of 32 clocks without a step (2048 with `long_win` high) it raises
`done`, freezes the code and powers the comparator and the divider down. From then on Vref depends
only on the bandgap tap (0.600 V in the wide range, 0.760 V in the narrow one) and on resistor
ratios. A half-LSB leg sits on the DAC's summing node during the climb and leaves with `done`, so the
frozen Vref lands within about half an LSB of the peak VDD/2.

```
                                     clk, rst_n, wide, long_win, silent
                                                     │
                                                     ▼
 [divider] ── vdiv ──► [comparator] ── below ──► [controller] ──► done, clip, adjusting, code[7:0]
     ▲                   ▲      ▲                    │
     │                   │      └─ clk, search, guard┤
     └───────── search ──┼───────────────────────────┤
                         │ vref                      │ code[7:0], search, wide_q
                         │                           ▼
 [bandgap] ── vp_tap ──► [tap filter, vp buffer] ── vp ──► [DAC core] ──┬──► vref (100 pF)
                         │                                              │
                         └──────────────────────────────────────────────┘
```

The analog blocks are hand-written SPICE subcircuits under `cells/`, one block a file. The
controller, `rtl/fanref_ctrl.sv`, runs inside ngspice through d_cosim and Verilator. The DAC core
(ladder, switches, their drivers and the I/V amplifier) is drawn by `layout/fanref_dac_core.py` with
gdstk and simulated from its extracted netlist, and the other blocks from their schematics with
estimated wire loads. A real-number model (`model/fanref_model.sv`) runs the same controller for
records too long for transistors (supply dips, noise, DNL), with its parameters taken from block runs
at the same corner. `doc/design_review.rst` keeps the review of the plan, and `doc/design_notes.md`
the failures, explorations and earlier figures met while building it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V, −20 to 85 °C |
| `clk` | in | 280 kHz clock |
| `rst_n` | in | low resets the search. Release it once the supply has reached 1.62 V, either settled or still rising at least 37 mV/ms (narrow) or 52 mV/ms (wide) until it settles |
| `wide` | in | 1 selects 0.60 to 1.10 V, 0 selects 0.76 to 1.04 V |
| `long_win` | in | 1 selects the 2048-clock quiet window, 0 the 32-clock one |
| `silent` | in | asserted by the audio chip while the driver is muted. It is sampled on every rising edge of `clk` without a synchroniser, so it must be driven from `clk`'s domain |
| `vref` | out | the reference, into the driver's 100 pF |
| `adjusting` | out | high while a re-adjustment runs and for 8 clocks after it. The driver must stay muted while it is high |
| `done` | out | the start-up search has finished |
| `clip` | out | the search ended at code 255 |
| `code[7:0]` | out | the frozen code (for test) |

`wide` and `long_win` are sampled when `rst_n` is released and held until the next reset. The
release slopes come from the short window, in which each further step needs VDD/2 to rise by one LSB
plus the comparator's guard (at most 1.0 mV). A release below 1.62 V can fail. Below about 1.45 V
the bandgap drops out and the comparator can rightly read below, so the code climbs and freezes far
from VDD/2 (this fails at the slow corner, cold, released at 1.40 V on a 37 mV/ms ramp). Before the
first step the window is 2048 clocks, so a supply that takes longer than that to bring VDD/2 to the
code-0 level locks at code 0.

The frozen code follows the supply's peak at the time of the search. Once `silent` has been high on
2^18 clocks in a row (0.94 s) since the last lock or re-adjustment, the controller re-adjusts it. It
raises `adjusting`, drops the code by 8 and climbs again with the long window, and it drops the code
by another 8 when a window ends with no step. If `silent` falls before the climb ends, the old code
is restored. Either way `adjusting` falls 8 clocks after the search, once Vref has settled.

## Running it

Fanref needs ngspice, Verilator, Magic, netgen, KLayout and `signoff` on the path, and `PDK_ROOT`
set to the folder that holds the kit's `sky130A` (`/opt/pdk` on this machine). Two commands install
the Python packages and run a first lock:

    python3 -m pip install numpy scipy matplotlib pytest gdstk
    PDK_ROOT=/opt/pdk make typical

`make typical` checks the kit, builds the controller library, draws and extracts the DAC core, and
runs the `lock` bench at tt in both ranges at 1.62, 1.8 and 1.98 V. It prints a line for each run as
it finishes (code, Vref, lock time and error), then signoff's verdict on the four lock rows, and
draws the six runs into `build/lock_transient.png`. On a clean clone of a9923de with an empty HOME it
took 6.7 minutes on two cores and 12.4 CPU-minutes, and left `git status` clean. If `PDK_ROOT` does not hold the kit, it stops before any
tool runs and says so. The GDS and the extracted netlist are rebuilt only when their sources change.

| Target | What it runs |
|---|---|
| `make` | the controller libraries (the product's, and one with `SILENCE_CLOCKS` at 32 for the re-adjustment's transistor benches), the DAC core's GDS and its merged extraction |
| `make test` | the Python tests |
| `make typical` | the lock bench at tt, both ranges and three supplies |
| `make corners`, `make mc` | the corner and mismatch sweeps, one bench at a time |
| `make dips` | the whole-circuit lock under 217 Hz dips (about an hour on one core) |
| `make readjust` | one full re-adjustment on transistors at tt after the supply fell by 2 codes, about 9 ms of transient (outside CI) |
| `make dac` | the DAC levels of every code, INL and DNL, at every corner |
| `make crossings` | each block's shortest bench at the crossings of the ranges, into `doc/crossings.md` |
| `make devices` | every cell at every process corner with the kit's model check on |
| `make layout-plot` | the layout picture |
| `make tables` | the gm/ID and delay tables of the kit's devices |
| `make flow` | the controller through the stock OpenROAD flow on sky130_fd_sc_hd |
| `make controller` | the controller bench around the model and the Icarus reset test |
| `make dips-model` | the model at the points of `make dips`, with the noise draw off and on |
| `make dips-explore` | the model's share of dipped searches done within 10 ms over guard delays (exploration only) |
| `make homotopy` | the reference path released in DC from `vp` and the tap at 1.21 V, at every corner |
| `make datasheet` | `doc/datasheet.md` and its plots from the CI run in `build/signoff` |

## Results

The table gives the worst figure of each group of rows in the `signoff run` that CI (`.ci/run`) made
on a clean clone of commit 507714d, where the DAC core was simulated from its merged extraction
(`make extracted`) and every other block from its schematic. `doc/datasheet.md` gives every row at
every corner. The corners are tt (27 °C, 1.8 V), ss_cold (ss, −20 °C, 1.62 V) and ff_hot (ff, 85 °C,
1.98 V).

| Rows | Limit | Worst figure | Bench and point | Netlist |
|---|---|---|---|---|
| lock error (`lock_tt`, `lock_error`, `lock_early`) | ±4 mV | +0.93 mV | `lock`, ff_hot, 1.98 V, wide | transistors, core extracted |
| lock time (`lock_time`) | at most 1.1 ms | 0.916 ms | `lock`, ss_cold, 1.98 V, narrow | transistors, core extracted |
| supply current (`idd_locked`) | at most 140 µA | 81.9 µA | `lock`, tt, narrow | transistors, core extracted |
| mismatch (`lock_sigma`, `vp_sigma`, `guard_mv`) | ±8 mV, ±4 %, 0.45 to 1.0 mV at 3σ | 4.45 mV, 1.93 %, 0.51 mV | `mismatch` tt wide, `vp_sigma` ff_hot wide, `mismatch` ss_cold, 50 samples each | core extracted |
| rejection (`psrr`, stretch `psrr_stretch`) | at least 50 dB (60 dB) | 62.6 dB | `psrr`, ss_cold, wide | core extracted |
| stability (`iv_pm`, `buf_pm`, `bg_pm`) | at least 55°, 45°, 45° | 58.9°, 88.7°, 69.3° | `iv_loop` ff_hot code 0 wide, `buf_loop` ff_hot code 255 narrow, `bg_loop` ss_cold | core extracted, `bg_loop` schematic |
| start-up (`bg_startup`, `bg_tap`, `refpath_start`, `silent_below`) | at most 50 µs, ±5 %, ±5 %, no step | 22.0 µs, −0.27 %, +0.27 %, 0 of 50 | `bg_startup` ss_cold 10 µs ramp, `refpath_startup` ff_hot, `silent_start` tt | `bg_*` schematic, the rest core extracted |
| dips and noise (`dips_code`, `dips_time`, `lock_noisy`, `dip_edges`) | 1 LSB, at most 10 ms, ±4 mV, at most 0.1 mV | 1 LSB, 8.81 ms, +1.40 mV, 0 mV | `model_dips` ss_cold 1.98 V narrow, `model_lock` ss_cold 1.98 V wide, `dip_edges` every point | model, `dip_edges` core extracted |
| model (`model_agreement`, stretch `dnl_narrow`) | ±2 mV, at most 0.5 LSB | −0.0026 mV, 0.480 LSB | `model_agreement` tt, `model_dnl` tt narrow (sample 1, code 128) | model, core extracted |
| re-adjustment (`readjust_error`, `abort_error`) | ±4 mV, ±0.05 LSB | +1.08 mV, −0.0010 LSB | `model_readjust` ff_hot wide after a 120 mV fall, `abort` tt 1.62 V narrow | model, `abort` core extracted |
| controller (`ctrl_*`, `reset_unknown`, `flow_*`, slack) | no failure, unknown or violation, at least 0 ns | 0 in 568 checks, 0, 0, 0.178 ns hold | `controller_bench`, `reset_test`, `flow` fast corner | RTL, routed controller |

The controller bench prints two listed misses (four checks), which the design notes explain.

A re-adjustment takes 7.7 to 7.8 ms on the model after the supply's peak rose by 40 mV or the
temperature moved from −20 to 85 °C, one window as planned (7.4 ms), and one more window of 7.3 ms
for every further 8 codes down after a fall (22.0 ms narrow after −40 mV, 51.5 ms after −120 mV).
The datasheet gives every case, the plot of one re-adjustment and the supply current averaged over
the silence (82.0 µA narrow at tt, against 81.9 µA once locked).

One whole re-adjustment on transistors (`make readjust`, commit ee29fac, tt, narrow, schematic with
the DAC core extracted, `SILENCE_CLOCKS` at 32) locked at 1.66 V at code 63 in 0.394 ms, with −0.36
mV of lock error. The supply's peak then fell by 4.45 mV (2 LSB of VDD/2) and the driver muted. The
code dropped to 55, climbed back to 61 in one window, and `adjusting` fell 7.42 ms after it rose,
with Vref −0.37 mV from the new peak VDD/2 (+1.86 mV before the re-adjustment). The run is 8.09 ms
of transient and took 15.1 CPU-minutes, with no failure. Since then its deck has gained only the
range pin's check.

![Lock transient at tt](doc/lock_transient.png)

The plot shows the two tt lock runs at 1.8 V of the `lock` bench on commit 039b035 (core extracted),
drawn by `python3 -m fanref.lock_plot`.

![DAC core layout](doc/fanref_dac_core.png)

The drawn DAC core measures 243,307 µm² (`fanref_dac_core.area_um2` in the CI run of 507714d).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. `signoff run
signoff/fanref.toml` runs every bench at the corners of the specification and judges each figure, and
`signoff run signoff/fanref_dac_core.toml` checks the drawn DAC core (Magic DRC, the kit's KLayout
deck, netgen LVS and `iv_pm` on the extracted core alone). The last line of each is the verdict, and
only SIGNOFF PASS is signed off. Until then the run ends in SIGNOFF OPEN, and every item still open
stands in `signoff/pending` with its reason. CI prints that list. `bash .ci/run` runs the tests and
the whole sign-off exactly as CI does.

Both configurations turn the kit's model check back on, so a device size outside the kit's model
voids its run. Four planted faults rerun the row each must break: the controller's short window
before the first step (`lock_early`), a divider unit's length (`lock_tt`), the bandgap pair's well on
`vdd` (`dip_edges`) and a screening well under the ladder (`iv_pm`). In the CI run of 507714d both
configurations ended in SIGNOFF PASS with every fault caught, and `signoff/pending` holds no open
item.

## CI time

The CI run of 507714d took 27.2 minutes on eight cores and 184.0 CPU-minutes (180.3 user and 3.7
system, from `/usr/bin/time` around `.ci/run` on a clean clone with an empty HOME), against the 200
CPU-minutes that CI's 120 minutes on a two-core machine allow. The host's load moves these figures
by up to a third, so a new bench must win its time back elsewhere. This release added the model
re-adjustment (9.6 minutes), the abort on transistors (1.3 minutes) and the larger controller bench
and flow, and won the time back in the comparator deck, whose staircase now stops at its first "not
below" (`mismatch` from 44.4 to 34.5 minutes).

The table sums each bench's runs in that CI run from the run folders' file times, which are close
to CPU time because each run is one ngspice or Icarus process. The rest of the total goes to the
build, the tests, the planted faults and the DAC core's configuration.

| Bench | Runs | CPU time |
|---|---|---|
| `mismatch` | 200 samples | 34.5 min |
| `lock` | 14 | 26.9 min |
| `model_dips` | 12 | 17.6 min |
| `vp_sigma` | 300 samples | 13.9 min |
| `psrr` | 6 | 13.2 min |
| `dip_edges` | 12 | 10.3 min |
| `model_readjust` | 6 | 9.6 min |
| `silent_start` | 50 samples | 5.2 min |
| `model_dnl` | 20 samples | 4.9 min |
| `model_lock` | 12 | 4.8 min |
| `model_agreement` | 2 | 4.7 min |
| `lock_early` | 1 | 2.9 min |
| `flow` | 1 | 2.2 min |
| `refpath_startup` | 12 | 1.8 min |
| `iv_loop` | 24 | 1.5 min |
| `abort` | 1 | 1.3 min |
| `controller_bench`, `reset_test` | 2 | 1.3 min |
| `buf_loop`, `bg_startup`, `bg_loop` | 21 | 1.1 min |
| all rows of `signoff/fanref.toml` | | 157.8 min |

The CI run of 0a4f726, with the same figures in every row, took 182.3 CPU-minutes. The run of
a17d7c5 (the same decks, with only the bench scripts' parsing shared), again printed the same figures
in every row and ended in SIGNOFF PASS on both configurations, but took 31.2 minutes and 203.9
CPU-minutes (199.9 user and 4.0 system), over the 200 allowed, with every bench about a tenth slower
than in the run of 507714d, and a second run of b1a96a0 took 31.5 minutes and 208.4 CPU-minutes.
A run of b4438e0, which changed only documents, ended in SIGNOFF PASS on both configurations but
took 41.4 minutes on eight cores and 269.7 CPU-minutes (264.6 user and 5.1 system, from the shell's
`time` around `.ci/run` on a clean clone with an empty HOME). Its figures were not compared row by
row with the earlier runs. The margin does not cover the host's variation, so CI time is not met.
The next time to win back is in `psrr`, whose six lock transients, most of its 13 to 15 minutes,
repeat six points of the `lock` bench.
