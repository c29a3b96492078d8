# Fanref

Fanref is a self-adjusting mid-rail bias reference for the Class-D earbud and hearing-aid driver
of a wearable audio chip, on SKY130. At start-up a comparator steps an 8-bit R-2R current DAC up
until its output passes the supply's peak VDD/2. The code then freezes and the comparator and the
divider power down, so from then on Vref depends only on the bandgap and on resistor ratios and
rejects supply ripple (57 to 68 dB at 217 Hz over the corners, where a plain 2 x 200 kΩ divider with 100 pF rejects
6 dB).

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
| `rst_n` | in | low resets the search; release it on a settled supply (1.62 to 1.98 V), or on one that keeps rising at least 19.5 mV/ms (narrow) or 34 mV/ms (wide) until it settles |
| `wide` | in | 1 selects 0.60 to 1.10 V (vp 0.600 V), 0 selects 0.76 to 1.04 V (vp 0.760 V) |
| `long_win` | in | 1 selects the 2048-clock quiet window, 0 the 32-clock one |
| `vref` | out | the reference, into the driver's 100 pF |
| `done`, `clip`, `code[7:0]` | out | search finished, search ended at code 255, the frozen code (for test) |

The cells are hand-written SPICE subcircuits under `cells/`, one block a file, and the controller
is synthesisable SystemVerilog under `rtl/`, run inside ngspice through d_cosim and Verilator.
`doc/design_review.rst` keeps the review of the plan and `doc/design_notes.md` the failures met
while building it.

## Results

Every figure below is from the schematic (no layout is drawn yet), taken from the `signoff run`
that `.ci/run` made on a clean clone of commit d174d0f. The typical column is the worst over the
row's points at tt, and the last column the worst over tt, ss_cold (ss, −20 °C) and ff_hot
(ff, 85 °C) where the row runs at every corner. `signoff run` draws the mismatch rows at tt only,
so their other corners come from the single-bench runs named in the table.

| Row | Limit | Typical (tt) | Worst corner | Status |
|---|---|---|---|---|
| `lock_tt` | ±4 mV | −0.68 mV (wide), 0.06 mV (narrow) | tt only | met |
| `lock_error` | ±4 mV at 1.62 and 1.98 V | 0.84 mV (1.62 V, wide) | 0.84 mV (tt, 1.62 V, wide) | met |
| `lock_time` | at most 1.1 ms | 0.905 ms (1.98 V, narrow) | 0.916 ms (ss_cold, 1.98 V, narrow) | met |
| `idd_locked` | at most 140 µA | 81.9 µA (narrow) | tt only | met |
| `lock_sigma` | ±8 mV at 3σ, 50 samples | −4.77 to 4.18 mV (wide), −4.13 to 3.88 mV (narrow) | tt only | met |
| `psrr` | at least 50 dB at 217 Hz | 62.7 dB (narrow) | 57.2 dB (ss_cold, narrow) | met |
| `psrr_stretch` | at least 60 dB (stretch) | 62.7 dB (narrow) | 57.2 dB (ss_cold, narrow) | missed at ss_cold |
| `iv_pm` | at least 55° | 67.6° (code 0, wide) | 65.6° (ff_hot, code 0, wide) | met |
| `buf_pm` | at least 45° | 75.0° (code 255) | 66.6° (ff_hot, code 255) | met |
| `bg_pm` | at least 45° | 59.5° | 56.2° (ss_cold) | met |
| `bg_startup` | at most 50 µs | 16.3 µs (10 µs ramp) | 22.9 µs (ss_cold, 10 µs ramp) | met |
| `bg_tap` | ±5 % | −0.002 % | −0.33 % (ss_cold) | met |
| `lock_early` (own) | ±4 mV | 0.06 mV, done 0.82 ms after release | tt only | met |
| `vp_sigma` (own) | ±4 % at 3σ, 50 samples | −2.50 to 3.02 % (wide) | −2.96 to 2.85 % (ss_cold), −2.26 to 3.00 % (ff_hot), from `signoff sim signoff/fanref.toml vp_sigma --corner ss_cold` and `--corner ff_hot` with 50 samples, run outside CI | met |
| `guard_mv` (own) | 0.3 to 1.0 mV at 3σ, 50 samples | 0.46 to 0.60 mV | 0.47 to 0.68 mV (ff_hot, 25 samples), from `signoff sim signoff/fanref.toml mismatch --corner ff_hot --samples 25 --at wide=1`, run outside CI | met at tt |
| `dip_edges` (own) | at most 0.1 mV | 6.4 mV (1.98 V, wide) | 7.3 mV (ss_cold, 1.82 V, wide) | missed, pending |

![Lock transient at tt](doc/lock_transient.png)

The plot shows the two tt lock runs of that CI run (schematic), drawn by `python3 -m fanref.lock_plot`.
The plain 2 x 200 kΩ divider with 100 pF that the `psrr` bench prints beside Vref reads 6.0 dB at
217 Hz. Its pole lies at 15.9 kHz, so at 217 Hz it rejects only its own division by two, where the
specification quotes about 11 dB. The model rows, the controller's own bench, reset test and flow,
the layout and the datasheet are not built yet and stand in `signoff/pending`.

## Running it

Two commands set up and run Fanref on a fresh machine with ngspice, Verilator and `signoff` on the
path. The first runs the main job, a lock at the typical corner in both ranges, and prints the code,
Vref and the lock time of each run and writes `doc/lock_transient.png`:

    python3 -m pip install numpy scipy matplotlib pytest gdstk && make typical

The second runs the tests and the whole sign-off, exactly as CI does:

    bash .ci/run

`make typical` runs the lock bench at the typical corner through `signoff sim`: both ranges at
1.8 V and at both supply ends, six runs on two cores. One lock run (1.45 ms of the whole circuit with
the controller in d_cosim) takes about 4.3 CPU-minutes here, from a timed `signoff sim ... lock
--corner tt` of six runs (26 CPU-minutes, 13 minutes on two cores). The CI run that made the table took 59.5 minutes on eight cores (425 CPU-minutes), twice the 30 minutes we aim for. The psrr runs (about 15 CPU-minutes each) and the 200 mismatch samples take most of it.

`make test` runs the Python tests alone, `make corners` and `make mc` the corner and mismatch sweeps
one bench at a time, and `make tables` rebuilds the gm/ID and delay tables of the kit's devices.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine. `signoff run
signoff/fanref.toml` runs every bench at the corners of the specification and judges each figure.
Its last line is the verdict, and only SIGNOFF PASS is signed off. Until then the run ends in SIGNOFF
OPEN, and every item still open stands in `signoff/pending` with its reason. CI prints that list.
