# Design notes

Failures met while building Fanref, each with its cause and the fix that went in. Figures come from
schematic simulations at the corner named.

## Controller and top level

**The controller stayed silent when its library was missing.** A lock run outside signoff left every
controller output at 0 V, so `search` was low and the code never moved, yet ngspice finished
without an error. The cause was the cosim library path, which names `$ROOT`: signoff expands it, a
plain ngspice run does not, and d_cosim only prints a message when it cannot load its library. The
lock measurement therefore prints no figure when `done` never rises, so such a run fails its rows
instead of passing with stale values. Run the decks through `signoff sim`, or expand `$ROOT` by hand
in a private copy.

**A first step could come long after release and still lock at code 0.** The first controller counted
quiet clocks from the end of the settle wait. With the reset released at 1.40 V in the narrow range,
VDD/2 lies under the code-0 level, so 32 quiet clocks ended the search at code 0, 140 mV low. The
short window now starts only after the first step, and before it the count runs to 2048, so a part
that never steps still finishes (at code 0, after 7.4 ms) and powers the comparator and divider
down. The `lock_early` row runs this case on the transistors.

**The short window ends a search on a slowly rising supply.** Once the first step has come, 32 quiet
clocks (114 µs) end the search, so the supply must raise VDD/2 by one LSB in that time or the code
freezes. By arithmetic, narrow, tt, released at 1.50 V on a supply that rises at 15 mV/ms, the second
step would need 41.6 clocks, and `done` would rise at code 1, 138 mV low once the supply has reached
1.8 V. No transistor run of this case was made. The hold before
the first step only covers a supply that is still below the code-0 level. The reset contract was
therefore written as a release on a settled supply, or on one that keeps rising at least 19.5 mV/ms
(narrow) or 34 mV/ms (wide) until it settles.

**That contract left out the guard.** The controller bench on the model, released at 1.50 V
(narrow) on a supply rising at 21 mV/ms, ended at code 1 after 310 clocks. From the first quiet clock
the guard is up, so every step after it needs VDD/2 to rise one LSB plus the guard within 32 clocks,
and at 15 mV/ms the second step needs 60 clocks rather than 41.6. The limit is 28 mV/ms (narrow) and
43 mV/ms (wide) with the nominal 0.5 mV guard, and 37 and 52 mV/ms with its 1.0 mV bound, which the
contract now states. A ramp that keeps up ends at the settled lock code or one below it, because its
last steps come with the guard up. The guard cannot be dropped for ramps, because a slow ramp and a
quiet window look alike to the controller.

**A climb that noise stopped one strobe short stepped late in the window.** With the guard up from
the first quiet clock, a search whose last step was lost to noise leaves Vref just under `vdiv`, and
the step that should follow waits until noise beats the guard, often deep in the 2048-clock window,
which then restarts. The controller now holds the guard low for the first 16 (short window) or 64
(long window) quiet clocks after each step and raises it from the next one, so a search that stopped
short steps while the window is still young. A false step in those clocks costs one code instead of
a restarted window. The controller bench checks the guard on every clock against that rule, and two
short dips whose rising edge ends 64 and 65 quiet clocks after the last climb step show the guard
low and up at the first strobe after the edge, with the code and the window unchanged (nominal
parameters, noise off, commit a1b82d1). The guard delay changed one ramp case. A supply that reaches
1.62 V at 40 mV/ms and then rises at 21 mV/ms kept up before, because a step that came with the
guard up left the next step one LSB to find. Now a step comes in the guard-low clocks and the next
one needs one LSB plus the guard, so the search ends at code 45. That rate lies below the reset
contract, and the case stays in the bench as a listed miss. The bench also runs the contract's
slopes with the guard at its 1.0 mV bound, where 33 and 47 mV/ms end early and 37 and 52 mV/ms keep
up (narrow and wide).

**The search stepped on a silent comparator while the supply was still low.** With the reset
released at 1.40 V on the slow ramp of the `lock_early` bench, the code climbed to 3 at 1.44 V
although Vref stood 80 mV above `vdiv`, and the search ended 136 mV low (tt). The bandgap drops out
below about 1.45 V, its bias currents rise about five times, and the comparator's preamplifier
saturates, so both inputs of the StrongARM latch sit at vss and the latch decides on its own
mismatch. The latch's "above" input device is now 10 % wider, so a silent preamplifier reads not
below. Referred through the preamplifier the imbalance moves the trip point by 0.08 mV (tt), and the
same run then locks at code 124 with 0.35 mV error.

**The wider latch device was not enough under mismatch.** The 10 % skew of the latch's "above" device
is small against the latch's own mismatch. A run of the comparator with the real bandgap, buffer, DAC
core (code 0, narrow) and divider at 1.40 V, where the preamplifier is silent, read "below" on at
least one of 20 strobes in 29 of 50 mismatch samples (tt, `silent_start` bench). In that state the
bandgap's bias currents are about five times too high, both first-stage outputs ride up to about
1.24 V next to the tail, and the second stage is cut off. A ready signal now marks it: two stacked
NMOS on the first-stage outputs pull a sense node down against a fixed 1 µA pull-up only when both
outputs sit high, and ready then holds the SR latch at not below and blocks its set input. During a
decision at least one first-stage output lies at or below its balance level of about 0.5 V, so ready
stays high. The same 50 samples now read not below on every strobe, and `silent_below` keeps that
count as a row. The first version took its pull-up from the comparator's bias, which rises in the
same state, and still failed 21 samples.

**Vref fell 60 mV when the search finished.** In the tt lock runs Vref dropped from 0.900 to 0.840 V
3.3 µs after `done` and took 12 µs to settle within half an LSB, where the half leg leaving the
summing node should move it by 1 mV. The comparator's power-down cut its bias input off, so the
bandgap's `ibias_cmp` sink fell from 1.25 V into triode within 0.2 µs. Its gate-drain charge pulled
the shared sink gate `drive` down 5 mV, and the weak-inversion sinks turned that into a 7 % drop of
the core current for a few microseconds, so `vp_tap` fell 44 mV. When powered down, the comparator
now steers the sink's current into a copy of its bias diode, so the sink keeps its drain voltage. Vref
now moves by the expected 1.0 mV, its largest dip below the final value after `done` is under 0.01 mV,
and the `lock` bench prints the settling time to half an LSB (`settle_us`) and that dip (`done_dip_mv`).
The dump adds 2 µA to the locked supply current (78.1 to 80.2 µA at tt, wide).

**`settle_us` could not fail.** The `lock` bench timed Vref after `done` to half an LSB of its
frozen value, but the half leg that leaves the summing node at `done` moves Vref by exactly half an
LSB, so the figure read 0 to 0.7 ns by construction. The band is now 0.05 LSB, and the post script
fails the run unless Vref stands 0.25 to 0.75 LSB above the frozen value over the microsecond before
`done`, so the time is counted from that step. In the `lock` runs at tt on commit 039b035 (core
extracted, merged as m copies) the step read 0.501 to 0.508 LSB, and Vref settled within 0.05 LSB in
1.40 µs (narrow) and 1.95 µs (wide) at 1.8 V, and in 1.60 and 2.07 µs at 1.98 V. On the 1.98 V wide
waveform it is within 0.1 LSB after 1.61 µs and within 0.01 LSB after 3.07 µs. Over the 14 lock
runs at tt, ss_cold and ff_hot the step reads 0.488 to 0.524 LSB and the settling 1.36 to 2.18 µs,
slowest at ss_cold, 1.98 V, wide.

## Bandgap and vp buffer

**The bandgap amplifier's tail fell into triode at the slow corner.** Its tail was a copy of the
core mirror and had 0.28 V across it against a 0.25 V saturation voltage at ss, −20 °C and 1.62 V,
so supply ripple reached the tap and vp rejected only 53 dB at 217 Hz. The tail now has its own
low-Vt diode fed by two sink units and saturates at about 0.1 V.

**The bias sinks carried ripple into the bandgap amplifier.** The master sink sits at 0.2 V and the
I/V amplifier leaves its bias sinks only 0.14 V at ss_cold. With w=4 l=16 (0.14 V saturation
voltage) their output conductance and 0.2 pF gate-drain capacitance coupled the supply into the
amplifier's output. Every drive-gated sink is now w=16 l=16 in weak inversion. The higher sink gm
cut `bg_pm` to 47.8° at ss_cold, so three more 3.4 pF dominant-pole capacitors went in. Moving the
sinks onto a separate diode-fed gate was tried first and made the tap worse (59.3 against 63.3 dB
at ss_cold), because the PMOS copy feeding it moved the tail and cascode currents.

**The amplifier's loads set as much of the vp spread as its input pair.** The bandgap amplifier's
offset moves vp by about −1.5 % per mV, and the 64 µm² NMOS loads contributed about as much offset
as the 960 µm² low-Vt pair. The loads are now 400 µm² at the sinks' current density, and the PTAT
resistor was trimmed to 60.4 kΩ to centre vp. The worst `vp_sigma` figure went from −3.79 % to
3.02 % (ss_cold, 50 samples).

**The vp buffer lost phase margin when the ladder drew nothing.** At ff_hot and code 255 its output
stage ran on its 2 µA floor and the loop had 49.9°. A 4 µA floor gives 66.6°, and the load step
between code 0 and code 255 fell from 3.6 mV to 2.9 mV.

**The start-up pull-ups lay outside the kit's model at ss.** The pull-up was two pfet_01v8 of
w=0.42, l=20 in series. In a plain ngspice run with the model check on (`make devices`), the kit's
bin for that size gives a negative Pclm at the ss corner at both temperature ends and the run stops.
Every sign-off run had hidden this, because signoff turns the check off. The pull-up is now four
w=0.42, l=15 devices in series, which pass at all five process corners, and draws 0.26 µA at tt and
0.28 µA at ff, 85 °C, 1.98 V (the old pair drew 0.42 µA there, not the 0.2 µA its comment said). The
sign-off configurations now turn the check back on, so a size outside the model voids its run.

**The bandgap amplifier's pair carried every supply edge into the taps.** The 960 µm² low-Vt pair
had its n-well on `vdd`. In weak inversion its gate-to-well capacitance coupled a 200 mV, 5 µs edge
into `tap_a` and `tap_b` (7.8 and 8.8 mV), whose source resistances differ, and the loop turned the
difference into an 8 mV undershoot of `vp_tap`. `dip_edges` read 4.5 to 7.3 mV against 0.1 mV. The
pair's well now sits on its tail. That alone left 0.25 mV at tt, 1.98 V, narrow: the bias sinks'
output conductance (48 nS each) raised the core current by about 1 % per 200 mV, and the 54 kHz loop
with 62° of margin corrected it with a 6.6 mV overshoot of the tap and a 0.25 mV undershoot at 22 µs.
A 50 kΩ resistor in series with the dominant-pole capacitance now puts a zero near 106 kHz, the margin
is 74 to 77° and the response is monotone. With its body on `vss`, the cascode-bias resistor's poly
capacitance made the cascode gate lag `vdd` by 8.5 mV, so its body is on `vdd` as well (5.3 mV).

**The vp buffer's Miller capacitors held its output gate against the supply.** The PMOS output
stage's gate was tied to the output through 15 pF, so on a supply edge the first stage had to supply
the whole charge, about 7 mV of input error at 40 mV/µs. Returning the capacitors to `vdd` removed
that but cut `buf_pm` to 38° at ss_cold, code 255. The capacitors now return to the source of an NMOS
cascode in the first stage, so the gate follows `vdd`. At ss_cold with 30 µA of load the first
version left the cascode 3 mV of drain voltage, because the old output device needed 1.09 V of gate
drive. The output device is now w=48, l=2, and the cascodes keep 0.16 to 0.24 V. `buf_pm` is 88 to
100° over the corners, and `dip_edges` reads 0.001 to 0.04 mV at every corner and point.

**The dip-edge bench locked at the wrong code once.** On the mended circuit at tt, 1.98 V, wide the
operating point fell back to a transient one, the bench took code 255 instead of 200 and reported the
row met. The bench now gives `.nodeset` hints for the buffer's inner nodes, sets `rshunt`, and quits
with an error when `vp` lies off its tap at the operating point or at the start of the transient.
Every corner's worst strobe comes 37 to 41 µs into the run and the difference has settled under 2 µV
after 84 µs, so the run now stops at 100 µs instead of 215 µs.

## Mismatch bench

**A mismatch sample with the whole reference path in its transient took seven minutes and failed.**
The first deck ran the latch staircase with the bandgap, buffer and DAC core in the circuit, and the
guard-high balance sweep found no zero crossing, so every sample failed. Each sample is now two
runs. The comparator and divider run alone for the transient, and the reference path is added only
for the DC runs. The search-path instances come first and in the same order in both, so both runs
draw the same mismatch, and the script fails the sample when the printed vdiv level and first-stage
difference of the two runs disagree.

**The DAC run first read the window at the wrong codes.** The supply variable was set only after the
first operating point, so the code bits were never driven and the predicted lock window landed
13 codes too high. The window's bracket check failed the sample instead of passing a wrong figure.
The supply is now set before the first code is applied.

**At ff_hot the latch staircase missed the trip point.** Kickback and the latch move the trip point
up to about 0.5 mV from the DC balance there, so a staircase of ±0.38 mV never bracketed it and 4 of
25 samples failed. The staircase now spans ±0.78 mV in the same 0.05 mV steps.

**One ff_hot sample's trip point lay outside the staircase.** With 50 samples at ff_hot, sample 31
was not below even at the bottom of the staircase, 0.78 mV under the DC balance, in both its guard-low
and guard-high runs, so the sample failed and `guard_mv` was not measured in that CI run. Over the other
samples the trip point sat 0.6 mV under to 0.1 mV over the balance there. A staircase that misses now
runs once more, moved 1.5 mV toward the side it missed on, and that sample gives a guard of 0.563 mV.

**One narrow sample's DAC walk ran out of operating points.** With seed 1223 (tt, 50 samples,
release 0.3) the walk measured the nominal code 126 above the target and the predicted code 112
below it, then stepped down from 125 instead of up from 112, and after its 12 points at code 115 the
sample failed with
"code 115 lies above the target but code 114 was not measured", so `lock_sigma` was not measured.
The walk now steps one code at a time from the last code measured toward the target, so a prediction
on either side of the lock code is bracketed from there. Tests run the deck on ideal blocks whose
LSB is 10 % off the nominal one, with the prediction landing one code low and one code high. The
same seed on commit 039b035 (core merged as m copies, which moves every sample's levels) measured
all 100 samples, with 14 predictions below the lock code, 3 above it and at most four operating
points a sample, and `lock_sigma` read −3.13 to 2.83 mV (narrow) and −3.41 to 3.03 mV (wide).

## DAC core and the dip-edge bench

**The dip-edge bench started from a transient.** At RELTOL 1e-6 the vp buffer's operating point did
not converge, and ngspice fell back to a transient start without an error. The analog path was
still settling when the supply edge arrived, so the first figures were partly start-up. A
`.nodeset` of `vp_tap` and `vp` at the nominal tap fixes it. The bench also takes the lock code from
the twin's own `vp` and `vdiv` now, because the nominal `vp` had put Vref 4.8 mV above `vdiv`.

**The I/V amplifier's cascode-bias resistor had its body on vss.** Its body capacitance of about
75 fF drew charging current from the 2 µA bias diode during a supply edge and moved the mirror gate
by 0.17 mV. The 22-fold mirror turned that into about 140 nA at the output, and Vref took about a
microsecond to recover (0.05 mV at the first strobe). The resistor's body is now on `vdd`.

**The on switches' gates coupled supply edges into the summing node.** With their drivers on `vdd`,
a 200 mV, 5 µs edge pulled Vref about 0.2 mV low and left 0.05 mV at the first strobe. The drivers
now run from a filtered rail. The rail's capacitor was first drawn with its gate on `vss`, which
gave 74 fF instead of 25 pF, and an AC capacitance check found it. The DAC core's and amplifier's
share of the dip-edge excursion fell from 0.093 to 0.022 mV (tt, 1.98 V, narrow, first strobe).

**The filtered rail starved the switch drivers at the slow corner.** The first rail was four long
PMOS (w=0.42, l=20) into 25 pF, about 60 µs at tt. At ss, −20 °C and 1.62 V those devices are far
weaker, and the rail stood at only 1.33 V 350 µs after power-up, so the leg switches ran on weak
drives. Vref then lagged the climbing code by about 10 mV and the narrow-range search overshot to a
5.6 mV error. The kit's model of that PMOS is also outside its valid range there (ngspice rejects
it unless its model check is turned off). The rail now charges through 600 kΩ of res_high_po,
about 15 µs, which varies little over corners.

**A DC run of the reference path can settle in a false state.** A separate operating point of the
bandgap, buffer and DAC core (code 44, search high, wide, tt) settled once with `vp` at 1.21 V. We
could not make it again. Plain operating points, source stepping, gmin stepping, supply sweeps up and
down, and a homotopy that releases `vp` and `vp_tap` from 1.21 V through resistors rising from 1 Ω to
100 GΩ all return to 0.600 V at tt. So do transients from 59 random sets of initial voltages on every
bandgap, buffer and amplifier node (39 at tt, 10 each at ss_cold and ff_hot, supply at full value),
except one at ss_cold whose start failed to converge. The point was therefore either an unstable
equilibrium that a DC solver can land on or a solve that did not converge cleanly, and we found no
loop that holds it in a transient. The start-up is unchanged. The reference path now has its own
start-up row (`refpath_start`): the bandgap, buffer and DAC core (no resistor standing in) start from
10 µs and 1 ms ramps, and from the tap and `vp` held at 1.21 V until 20 µs after the ramp, and `vp`
must end within 5 % of 0.600 V at every corner. During a normal ramp `vp` overshoots to 1.0 to 1.34 V
before the buffer's bias arrives, long before the reset is released. Every DC deck now voids a point
whose `vp` lies more than 10 mV from its tap or whose tap lies more than 10 % from its nominal value
(`vp_sigma`, the mismatch bench and the DAC transfer bench).

The homotopy is now a bench of its own (`dc_homotopy`, `make homotopy`), judged by no row. It holds
the tap, the filtered tap and `vp` at 1.21 V through a conductance that a DC sweep lowers from 1 S to
1 pS in 500 steps, each step starting from the one before, at code 44, search high, wide. On the
quiet reference path (commit 12d52f8, with the tap filter and the new bandgap) every corner returns to
the tap: `vp` ends at 0.59991 V at tt, 0.59845 V at ss_cold and 0.60164 V at ff_hot (−0.015, −0.26
and +0.27 %), from 1.21 V at the sweep's start. The same bench on the earlier path (805482c) gave
0.6001, 0.59811 and 0.60152 V. `refpath_start` holds at every corner in the run of that path (worst
−0.26 % at ss_cold), so the false state is no longer an open item.

**The DAC transfer bench needs gmin stepping at almost every code.** A `dc` sweep of a code value
that drives the bits through behavioural sources takes about 0.6 s a code at tt, because Newton from
the previous code's solution fails nearly every time and ngspice falls back to gmin stepping. The
bench takes about 5 CPU-minutes a range and corner, so it runs from `make dac`, outside CI, for now.

**The dip-edge bench lost its operating point on the core merged as m copies.** At tt, 1.98 V,
narrow, the first operating point (code 0) failed gmin and source stepping, and the transient
operating point that ngspice falls back to left vp at 0.61 and 0.52 V in the two copies, so the
run voided itself. Magic's own netlist converged there through true gmin stepping, and so did the
old merge. Where both converge they agree, so only the path to the solution differs, and we have
not traced which of the 77 merged devices (657 in Magic's netlist) turns it. The deck now also sets
Vref's node to vp, where code 0 puts it, and every one of the 12 points at tt, ss_cold and ff_hot
converges, with the three tt points that converged before unchanged to the last digit. At the
failing point the excursion now reads 0.013245 mV, and 0.013248 mV on Magic's own netlist with the
same deck.

## DAC core layout

**Unit switch fingers in the schematic failed the model check.** Writing the leg switches in the
schematic as the layout draws them, 1.25 µm fingers with nf = 2^bit, put XMsum2 and XMdump2
(nfet_01v8_lvt, w=5, nf=4) in a bin whose Pclm is negative at tt and ff. ngspice picks the bin from
the total width while BSIM4 evaluates each finger, so the two disagree. The schematic keeps its
original finger counts, LVS merges the drawn fingers, and the extracted unit devices (w=1.25, nf=1)
pass at every corner.

**The drawn core made the long benches eight times slower.** Magic extracts each unit switch and
each finger as a device of its own, 657 MOSFETs against about 100 in the schematic. One lock
transient at tt took 11 CPU-minutes on that netlist against 1.3 on the schematic, and a whole CI run
would have needed several hundred CPU-minutes. The 1,278 parasitic capacitors are not the cost (a
0.3 ms run took 237 s without them against 248 s with them). `make extracted` now merges fingers
that share all four nets, the model and the length into one device of the summed width, and keeps
every capacitor. The models configuration simulates that netlist, which signoff matches against the
schematic, and the lock transient takes 2.2 CPU-minutes (tt, wide: −0.754 mV on the merged netlist,
−0.743 mV on Magic's own, −0.683 mV on the schematic). The merged devices are written as one finger
each, because w=5 with nf=4 falls into the failing bin above. The merge is not exact: at ff_hot,
code 0, wide, `iv_pm` reads 61.8° on the merged netlist against 64.5° on Magic's own netlist in the
DAC core's configuration, because each merged device is one wide finger. Both meet 55°.

**The obvious layout slips are caught by LVS.** For the planted layout fault we first tried the
Miller capacitor's plates swapped, which LVS reports as a bottom plate on the wrong net, and a long
first-metal run on the summing node, which cannot reach the roughly 3 pF that moves `iv_pm` below
55° (0.5, 1 and 2 pF in the bench gave 62.6°, 60.8° and 57.4° at ff_hot, code 0, wide). The fault is
now a screening n-well under the ladder tied to the summing node. LVS does not compare resistor
bodies, so it still matches, and `iv_pm` falls to 53.0° at ss_cold, code 0, wide.


**The merged extraction ran the I/V amplifier's output stage 8 µA short.** The kit's MOSFET models
are binned by width, so the 22 fingers of 4 µm that the layout draws for the output stage became
one device of 88 µm in another bin. The merge also put every finger's drain area on the first
finger's drain net, which moved 6.3 µm² onto `out`. `make extracted` now writes each group as m
copies at the finger width, with the kit's `mult` set to the same count. The kit uses `mult` only in
its mismatch terms (sigma over the square root of l w mult), so the group's single draw has the
spread of the mean of its fingers. Each finger's junction area and perimeter stay on the net it was
drawn on. The merged and raw netlists now give the same codes, currents and phase margins, and
lock errors within 0.001 µV (commit c9e8684, the raw netlist and the old merge's output through
scratch copies of the configuration).
The old merge gives the figures of the CI run of e62f4ed again:

| Run (tt unless named) | Magic's netlist | Merged as m copies | Merged as one finger |
|---|---|---|---|
| `iv_loop`, code 255, narrow | 68.66° | 68.66° | 63.05° |
| `iv_loop`, ff_hot, code 0, wide | 64.46° | 64.46° | 61.84° |
| `lock`, narrow | code 125, −0.491 mV, 82.77 µA | code 125, −0.491 mV, 82.77 µA | code 126, +0.489 mV, 74.59 µA |
| `lock`, wide | code 153, −0.648 mV, 78.96 µA | code 153, −0.648 mV, 78.96 µA | code 154, +1.098 mV, 70.79 µA |

A test merges a small extracted case (four fingers with shared diffusions, a switch pair with
swapped drain and source) and checks the sizes and, at tt, the DC currents and the 1 MHz charge of
each net against the fingers as drawn.

## Real-number model

**The decision noise is twelve times its budget.** The first `.noise` estimates at the decision came
out at 0.56 to 0.69 mV rms over the model points, against 49 µV in the budget. The divider
(32 µV) and the comparator's preamplifier (46 µV) are near theirs, and Vref carries the rest, about
0.6 mV. A breakdown at 100 Hz on the bandgap's tap shows where it comes from: the flicker noise of
the one-emitter pnp_05v5 (XQ1) and of the eight others, about 58 % of the power, and that of the
amplifier's NMOS mirror (XM11, XM12), about 38 %. The kit's pnp model has kf = 4.9e-11 with
af = 1.3. Above a few kHz the tap's own white noise reaches Vref through the buffer and the I/V
amplifier, because only 3.6 pF decouple the tap. With that noise the 2048-clock window takes a late
step in most of the model's sweeps, and `dips_time` reads 14.0 to 15.2 ms against 10 ms. `dips_code`
holds at 1 LSB. A sweep of the model's σ at tt, 1.98 V, narrow shows where the row turns: 0.10 and
0.12 mV give 8.7 ms, 0.15 mV already 14.0 ms.

Three attempts were made on scratch copies of the bandgap, each judged by `.noise` at tt, 1.8 V,
narrow, code 126, and by the model at tt, 1.98 V, narrow with that σ in place of the measured one.

| Attempt | σ per decision | Vref part | `dips_time` |
|---|---|---|---|
| as built | 0.66 mV (at 1.98 V) | 0.61 mV | 14.9 ms |
| 100 pF of MIM on the tap | 0.26 mV | 0.26 mV | 12.9 ms |
| the same, amplifier mirror four times larger (two w=40 l=20 in series) | 0.24 mV | 0.23 mV | 12.0 ms |

The decoupling cuts the white part above a few kHz, but 20 Hz to 2 kHz alone still carries about
0.2 mV at Vref. Neither circuit change went into the product.

**That reading of the noise was wrong.** A breakdown by band over the whole spectrum (dee459b, tt,
1.98 V, narrow, code 206) puts 161 µV of Vref's 656 µV below 2 kHz and 636 µV above it, so 94 % of
the power is white noise, not flicker. Above 2 kHz it comes from the bandgap amplifier's NMOS mirror
(43 %, thermal), the tap resistors (20 %), the amplifier's pair (11 %) and its master sinks (10 %),
which the 3.6 pF on the tap cannot hold back. The 100 pF attempt above cut exactly that band. The
breakdown at 100 Hz had only looked at the flicker end. A filter between the tap and the buffer does
reach the white band, and the reference path's redesign below takes that lever.

**The decision noise is now estimated as the latch sees it.** The first estimate added three
separate `.noise` runs as powers: the divider at `vdiv`, Vref at its pin, and the preamplifier's own
noise referred to its input. Vref and `vdiv` were integrated up to their own roll-off, as if the
latch saw them without the preamplifier in between. The `decision_noise` deck now solves the
connected search path once (bandgap, buffer, DAC core into 100 pF, divider, comparator with its
latch in reset) and takes one `.noise` run at the preamplifier's differential output. A 0 V source
in the wire from Vref to the comparator carries the AC input, so ngspice's `inoise` is the output
referred to the comparator's input. The output is integrated from 20 Hz to the sweep's end, where
its top decade must hold under 1 % of the power, and divided by the gain at 20 Hz. The deck finds
its own code, the one whose level with `search` high lies nearest `vdiv`, so the preamplifier sits
within half an LSB of balance as at the decisions in the quiet window. The first version took the
first code above `vdiv`, which in the wide range at tt, 1.98 V lay 1.94 mV up (code 200), and the
preamplifier's outputs then stood 116 mV apart, so the bench refused the point. One summary a point makes ngspice
write every device's density beside the total, and `fanref.noise` adds them up by the block they
belong to. The sum must match the total within 1 % at every point, or the bench fails.

At tt, 1.98 V, narrow (code 206, commit ddc9d50, `decision_noise` bench, schematic with the DAC
core extracted) the new method gives 652 µV, against 658 µV from the three separate runs:

| Part, referred to the input | 20 Hz to 2 kHz | above 2 kHz | total |
|---|---|---|---|
| Vref (bandgap, buffer, DAC core) | 161 µV | 630 µV | |
| divider | | | 27 µV |
| comparator | | | 45 µV |
| all | 161 µV | 632 µV | 652 µV |

The preamplifier's gain is 59.8 and its −3 dB frequency 2.8 MHz. Vref's white noise rolls off well
below that, so the preamplifier takes under 1 % off the figure, and the circuit itself has to change
to meet the budget of 192 µV. By block, the bandgap carries 639 µV (157 µV below 2 kHz), the DAC core
with the I/V amplifier 113 µV and the buffer 34 µV. The bench is a command bench of its own,
judged by no row, so that the reference path can be checked against the budget at any corner with
one `.noise` run (`signoff sim signoff/fanref.toml decision_noise --corner tt --at vdd=1.98 --at wide=0`).

**A white draw hid the noise's colour.** The model drew one Gaussian value of the total σ at every
strobe, independent from the last. On silicon the flicker part drifts over many strobes, so a climb
that stopped short stays short for a while, and noise that beat the guard once tends to beat it
again. The model now draws a sum of first-order processes, one a decade from 1 Hz up, fitted to the
same input-referred spectrum (model README). At tt, 1.98 V, narrow the fit puts 87, 78 and 101 µV
on the processes at 1, 10 and 100 Hz, 227 µV at 10 kHz and 600 µV at 100 kHz. The strobe-to-strobe
correlation of that sum is 0.24, against 0.21 for the spectrum itself, and it stays within
0.02 of the spectrum's over 4 to 1024 strobes.

**The long window's guard delay is 64 quiet clocks.** The guard delay M was chosen on the model
with the `model_share` bench, which runs dipped searches with the long window at seeded dip phases
and lock margins spread over one LSB, and counts those done within 10 ms. Each run took the
parameter file of a `model_dips` run at 1.98 V, narrow (commit ddc9d50 with the controller of
a1b82d1), and set `GUARD_DELAY_LONG` by a `defparam` (`make dips-explore`). The noise was taken as
estimated and, for exploration only, scaled to the budget (70 µV from 20 Hz to 2 kHz and 179 µV
above, 192 µV in all). The guard was the comparator's own at that corner or its 3σ low.

| Noise | Corner, guard | Searches | M = 0 | 16 | 32 | 48 | 64 |
|---|---|---|---|---|---|---|---|
| as estimated, 652 µV | tt, 0.643 mV | 300 | 75.3 % | 81.7 % | 86.3 % | | 91.0 % |
| budget, 192 µV | tt, 0.643 mV | 1000 | 96.5 % | 99.9 % | 100 % | 100 % | 100 % |
| budget | tt, 0.585 mV (3σ low) | 1000 | 96.5 % | 99.8 % | 100 % | 100 % | 100 % |
| budget | ss_cold, 0.605 mV | 500 | 96.0 % | 100 % | 100 % | | 100 % |
| budget | ff_hot, 0.739 mV | 500 | 97.2 % | 100 % | 100 % | | 100 % |
| budget, falling edge 1, 4 or 8 clocks after the climb | tt, 0.643 mV | 200 each | 97.0 % | 100 % | | | 100 % |

At the budget every M from 32 up leaves no search late, and at the noise as estimated the share
still rises all the way to 64, so 64 keeps the most margin for a reference path that ends up above
its budget. The cost is a step in the guard-low clocks where the search level sits only a little
above `vdiv`: the mean final code over the 1000 budget searches at tt rose from 206.89 (M = 0) to
207.10 (16), 207.14 (32) and 207.18 (64). The late-edge searches reproduce the undipped search's
draws up to the dip, and at this noise none of them stepped late, so the dip sweep keeps those
phases as a check rather than as the case that sets M.

**The guard's 3σ low is a recorded figure.** `model_dips` sweeps twice, with the comparator's own
guard from the block run and with the guard at its 3σ low, and its figures are the worse of the
two. Benches share no results and the mismatch bench's 50 samples a corner are too slow to repeat
inside `model_dips`, so the 3σ lows are parameters in `fanref.model_bench` taken from the mismatch
bench on the comparator of commit 3409481 (wide range, 50 samples): 0.585 mV at tt, 0.521 mV at
ss_cold and 0.595 mV at ff_hot, with the mean plus 3σ at 0.686, 0.676 and 0.782 mV. They must be
taken again whenever the comparator changes. Release 0.5's comparator deck, which stops each
staircase at its first "not below", reads 0.587, 0.512 and 0.589 mV in the CI run of 0a4f726
(0.686, 0.677 and 0.792 mV at the mean plus 3σ), and `fanref.model_bench` now holds those.

**The dip rows on today's reference path.** With the noise as estimated, `model_dips` (commit
b15a999, guard delay 64, worse of the own and the 3σ-low guard) reads 1 LSB for `dips_code` at all
twelve points and misses `dips_time`, so that row stays open until the reference path meets its
noise budget. For exploration, the same parameter files with the noise scaled to the budget
(`make dips-explore`, 192 µV) meet both rows at every point with either guard:

| `dips_time` | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1.82 V, narrow | 14.06 ms | 12.32 ms | 15.00 ms |
| 1.82 V, wide | 12.01 ms | 14.06 ms | 13.52 ms |
| 1.98 V, narrow | 15.00 ms | 12.77 ms | 15.28 ms |
| 1.98 V, wide | 12.01 ms | 15.00 ms | 14.45 ms |
| every point, noise scaled to 192 µV | 8.48 to 8.69 ms | 8.46 to 8.69 ms | 8.42 to 8.68 ms |

**The noisy lock stays within 3 mV.** The own row `lock_noisy` runs the model's lock on a
settled supply with the noise on, 16 fixed seeds with each window, and judges the error furthest
from VDD/2. With the noise as estimated (commit ddc9d50) the worst is 2.98 mV at ss_cold, 1.98 V,
narrow, where the code ends between 210 and 212 over the seeds, and every corner, range and supply
end stays within the specification's 4 mV (tt, 1.98 V, wide after commit b15a999: 2.91 mV). `model_agreement` stays at 0.0005 mV (narrow) and 0.006 mV (wide) with the
noise off (tt, commit b15a999), while its noisy lock ends one code higher in the narrow range.

**The model locked one code below the transistors in the wide range at tt.** There the level of
code 153 lies only 0.17 mV above the decision threshold. The first model let Vref settle after a
code step as a plain exponential with the time constant of the step's tail (0.62 µs), which leaves
Vref 0.11 mV short at the strobe half a clock later, so the model stopped at 153 while the transistor
lock stepped once more to 154 (−1.95 mV against the ±2 mV of `model_agreement`). The transistor step
response starts about 0.43 µs late, and at the strobe it is still 11 % (0.22 mV) short. The model now
takes a dead time from the same step run, chosen so that its response matches the transistors' at
the strobe, and locks at 154 (+0.006 mV). The last step into the lock code is decided by only
0.05 mV, so this point stays the tightest test of the model.

**The DAC's levels do not add up bit by bit.** The DNL bench was meant to measure code 0 and each
bit alone (nine operating points a sample) and build every code by superposition. Against a full
256-code run at tt, narrow, superposition missed about 20 µV for every further bit set, up to
241 µV (0.22 LSB) at code 255, so its DNL was off by up to 0.15 LSB. The bench now measures both
sides of the first carry into each bit and code 255 (16 points), which brings the DNL within
0.016 LSB of the full run.

**The guard on the wrong side of the preamplifier moved no model row.** As a planted fault, with
the guard's switch on the reference side, the guard lowers the threshold by 0.53 mV instead of
raising it. The window then steps once more in every search, dipped or not, so the final code sits
one above the undipped lock in both, and `dips_code` does not move. The planted fault is now the
bandgap pair's well on `vdd`, the slip of the first circuit, which `dips_code` catches with 3 LSB
(tt, 1.98 V, narrow).

**The tap filter hid the well fault from `dips_code`.** With the quiet reference path the same
fault leaves `dips_code` at 1 LSB (tt, 1.98 V, narrow), because the filter holds back most of the
edge that the wells pour into the tap, and only `dips_time` moves (14.0 ms). The fault is now aimed
at `dip_edges`, which measures the edge itself: 0.66 to 0.72 mV against 0.1 mV with the fault at tt,
1.98 V, both ranges, and 0 mV without it (commit 40ad39b, whose CI run caught the fault there). That row also reruns in about half
the time of the model's dip sweep.

## CI time

**Two CI runs of the same circuits took 189 and 201 CPU-minutes,** at the edge of the 200 that CI
can spend on a two-core machine, with nothing left for the model benches. Three benches carried
most of the waste, and each was cut without losing a row, a point or a sample.

- `psrr` ran its lock transient with the frozen copy in the same deck. Unpowered, the copy still
  doubled the matrix at every time step (350 s against 140 s for a lock run at tt). The bench is now
  a command that runs the lock bench's own deck and then the frozen copy alone (operating point and
  AC sweep) at the code found. At tt both ranges printed the same 65.0 dB and codes 126 and 154.
- The mismatch bench's DAC run spent 1.2 s an operating point, because every solve of the reference
  path starts over with gmin stepping (a DC sweep over the code fares no better, it falls back to
  gmin stepping at every point). It took eight points a sample. It now takes the nominal code,
  predicts the lock code from its level and the nominal LSB, and walks from there until the lock
  code and the one below it are both measured, typically three points. Eight tt samples gave the
  same lock codes and errors as CI had.
- `dip_edges` ran at RELTOL 1e-6 with a 20 ns step. Its figure is a difference of two copies that
  share every time step, so the copies' own tolerance sets it: RELTOL 1e-4 with a 100 ns step gave
  all twelve figures within 0.007 µV of the old ones in a third of the time.

The next CI run (d776e58) took 125 CPU-minutes. In it the `guard_mv` samples at ff_hot moved by one
staircase step (0.05 mV) in 18 of 50 samples. The only change to the comparator's runs was the
mismatch bench's own start-up file, which no longer turns the model check off. tt and ss_cold kept
every figure. The 3σ span at ff_hot went from
0.48 to 0.66 mV to 0.50 to 0.64 mV.

**The model benches brought CI back to the budget, and the machine's speed moves the count.** With
the model, controller and flow benches and the new planted fault, a CI run (f77a68c) took
171 CPU-minutes, and the next one, with the DNL bench added (9bb0dbd), 227. Every bench was slower
in the second run by 20 to 80 %, with no other work on the machine. One fixed deck (the
`dip_edges` run at tt, 1.98 V, wide) took 39 s of CPU time early in the day and 62 s right after
that run, so the host's own load sets these figures by that much. The lock decks now stop 120 µs
after `done` instead of at a fixed 1.3 ms (1.9 ms for `lock_early`). Vref has settled by then and the
lock figures stayed the same to the last printed digit, and the six tt lock runs took 56 to 142 s
against 85 to 173 s in the CI run of d776e58, on the slower machine. The lock deck also serves `psrr`,
`model_agreement` and the `lock_tt` fault.

**Release 0.4 brought CI to 194.6 CPU-minutes.** The CI run of 40ad39b took 29.1 minutes on eight
cores. The noisy lock row, the second dip sweep at the guard's 3σ low with the late falling edges,
and the slower transients of the filtered reference path added about 28 CPU-minutes to the rows,
and the well fault, now aimed at `dip_edges`, costs less than it did on `dips_code`. A preliminary
run of the same benches with three other simulation jobs on the machine took 218 CPU-minutes for
the models configuration alone, so the margin is small and depends on a quiet host.


**Release 0.5 kept CI under 200 CPU-minutes by stopping the comparator's staircase early.** Four
runs on clean clones with an empty HOME, `/usr/bin/time` around `.ci/run`:

| Commit | Verdict | CPU-minutes | Wall |
|---|---|---|---|
| 86c8490 | SIGNOFF PASS on both configurations | 180.8 | 26.8 min |
| 999901f | SIGNOFF FAIL (`guard_mv` at ff_hot, single-stop staircase) | 174.0 | 26.1 min |
| 0a4f726 | SIGNOFF PASS on both configurations | 182.3 | 26.9 min |
| 507714d | SIGNOFF PASS on both configurations, the same figures as 0a4f726 | 184.0 | 27.2 min |
| a17d7c5 | SIGNOFF PASS on both configurations, the same figures as 507714d | 203.9 | 31.2 min |
| b1a96a0 | SIGNOFF PASS on both configurations | 208.4 | 31.5 min |

The model re-adjustment with its dip-edge tables and the transistor abort cost about 11 minutes,
the larger controller bench and flow 2 more, and the comparator deck won back about 10 in
`mismatch`. The run of a17d7c5 differs from 507714d only in how the bench scripts parse their
runs, yet every bench took about a tenth longer, and the total went over 200 CPU-minutes. The
release leaves too little margin for the host's variation, so CI time stays open.

## Quiet reference path

The decision-noise budget gives Vref 70 µV of flicker noise (20 Hz to 2 kHz) and 170 µV of white
noise (above 2 kHz). Release 0.3 carried 161 and 636 µV (tt, 1.98 V, narrow, code 206). Three changes
bring every corner under both: a bandgap core with less flicker noise and less gain from its
amplifier to the tap, a filter between the tap and the vp buffer that takes out the bandgap's white
band, and an I/V amplifier first stage with quieter loads. Every figure in this section is from
`.noise` of v(vref) from 20 Hz on the schematic, with the merged extraction's schematic of the DAC
core, on a copy of the decision-noise deck's reference path under build/, unless a run is named.

### Bandgap

The core now has one 0.68 µm emitter against 48. ΔV_BE doubles to about 100 mV, so the gain from
the amplifier's input to the tap halves, and the small emitter makes about a tenth of the large
one's flicker voltage at these base currents. That second part rests on the kit's pnp card alone
(af = 1.61 against 1.30, with the same kf), and the datasheet must say so. The PTAT resistor
(134 kΩ, 0.75 µA) puts the bow of vp near 35 °C, and the string unit went from 44 to 44.55 µm to
bring the taps back to 0.760 and 0.600 V (0.7598 and 0.5998 V at tt).

The amplifier's mirror is three w=20, l=20 devices in series on each side. Its flicker noise at the
input falls with the square of the length, and the mirror's share of the flicker band went from
half of the bandgap's part to under 8 %. The amplifier's inputs now come from taps at 0.8 V_BE
instead of 0.7 V_BE, which lowers the gain once more and gives the pair room above the taller
mirror.

| Step (1.98 V, scratch `.noise`) | tt narrow 206 | tt wide 200 | ss_cold wide 200 | ff_hot wide 200 |
|---|---|---|---|---|
| As built, flicker / white | 161 / 634 µV | | | |
| 0.68 µm emitters at 1:48, PTAT resistor 134 kΩ | 73 / 497 µV | 80 / 480 µV | 75 / 433 µV | 86 / 517 µV |
| and the 60 µm mirror, taps at 0.8 V_BE | 54 / 361 µV | 64 / 357 µV | 60 / 329 µV | 67 / 379 µV |

At the second step the I/V amplifier was left as the largest flicker source (34 to 50 µV) and the
bandgap's XM3 the second (about 20 µV, the core mirror's branch into the PTAT resistor).

Source degeneration of the old mirror was tried first. With 200 kΩ under each device the
operating point at tt, 1.8 V settled in a false state with the amplifier output at the rail and
1 mA of core current, because the degenerated mirror cannot carry the tail current that the
positive feedback through the tail's own sinks asks for. With 100 kΩ the operating point held but a
temperature sweep jumped between states. The series mirror has no such state in any run here.

**The doubled loop gain left the bandgap loop with 8.5° at ss_cold.** With the ratio of 48 and the
series mirror, `bg_pm` read 18.6°, 8.5° and 30.6° (tt, ss_cold, ff_hot), because ΔV_BE and the
mirror's output resistance both raise the loop gain and the unity crossing moved from 59 to
131 kHz. The dominant pole now has 27 capacitor units instead of 9 and the damping resistor is
18 kΩ instead of 50 kΩ, which gives 69.7°, 69.3° and 69.8° (`bg_loop`, 3aa4136).

**The tap bent upward when hot with the 0.7 V_BE taps.** At ff, 1.98 V the amplifier's input offset
grew from 0.29 mV at −20 °C to 2.15 mV at 85 °C and vp rose 9 mV in the last 30 °C, because the
series mirror's diode sat at 0.67 V and left the pair 80 mV of drain voltage. With the taps at
0.8 V_BE the pair keeps 0.28 V there and the tap's span over −20 to 85 °C is 3.9 mV (ff, 1.98 V) and
2.0 to 2.8 mV at tt and ss.

**The larger capacitance slowed the start.** With the same kick device `bg_startup` read 42.1 µs at
ss_cold (19.3 µs before). The kick device is now three times wider and the start takes 11.4, 22.0
and 16.0 µs (tt, ss_cold, ff_hot, 10 µs ramp, with the filter's capacitance on the tap).

The supply rejection gained from the same change, since the loop's gain at 217 Hz rose and the
amplifier's tail keeps more room. Frozen path, supply on every block (`psrr` deck at the lock codes,
scratch run):

| Corner, range | As built, 217 Hz | Now, 217 Hz | Now, 10 kHz | Span over −20 to 85 °C |
|---|---|---|---|---|
| tt narrow (code 126) | 65.0 dB | 69.9 dB | 38.0 dB | 5.1 to 2.7 mV |
| ss_cold narrow (45) | 59.0 dB | 61.9 dB | 28.8 dB | 4.4 to 2.1 mV |
| ss_cold wide (108) | 58.1 dB | 61.4 dB | 28.8 dB | 4.5 to 2.1 mV |
| ff_hot narrow (206) | 56.0 dB | 63.9 dB | 38.1 dB | 6.9 to 5.9 mV |
| ff_hot wide (200) | 55.7 dB | 63.1 dB | 38.2 dB | 7.3 to 6.2 mV |

The NMOS cascode over the master sinks was not added, because the sinks' drains sit at 0.20 V at
ss_cold, which leaves a cascode no room.

### Tap filter

`fanref_tap_filter` sits between `vp_tap` and the buffer. It is 5.1 MΩ of res_high_po (ten units of
w=0.35, l=509) and about 20 pF of PMOS accumulation capacitance (six w=20, l=20 units, 2400 µm²),
a pole at 1.6 kHz. A low-Vt NMOS switch (w=0.84) shorts the resistor while `settling` is high, so
the bandgap starts into the capacitance directly and the filtered node follows the tap until the
climb starts. The switch's gate falls through a weak inverter and a half-size dummy
takes back the channel charge on the filtered side. The cells list and every bench that holds the
bandgap and buffer carry the filter, with `settling` held low in the frozen, AC, DC and noise decks,
high throughout `bg_startup`, and falling 57 µs after release in `refpath_startup`. The mismatch
bench builds its reference path in its own script and runs without the filter, which changes none
of its DC figures.

| Filter at ff_hot, 1.98 V, wide, 200 (ideal R and C) | Flicker | White |
|---|---|---|
| none | 48.3 µV | 377 µV |
| 2 MΩ, 20 pF | 49.1 µV | 155 µV |
| 5 MΩ, 20 pF | 47.6 µV | 148 µV |
| 10 MΩ, 40 pF | 38.3 µV | 146 µV |

Beyond 5 MΩ and 20 pF the white figure is the I/V amplifier and buffer alone, while a larger
capacitor would slow the tap's start.

The switch's charge at `vp` was measured with an edge copy whose `settling` falls and a twin held
low (bandgap, filter and buffer into 40 kΩ, RELTOL 1e-6). 100 ns after the edge `vp` has moved by
less than 0.2 µV at every corner and range, after a spike of about 40 µV that lasts under 10 ns.
The copies differ by 3 to 15 µV before the edge, because ngspice puts gmin across each junction on
the filtered node and that current flows through 5.1 MΩ. The first version without the dummy moved
`vp` by 10 to 17 µV, too near the 20 µV limit.

With the lock bench's timing (supply ramp of 20 µs, release at 100 µs, `settling` low at 157 µs) the
bandgap, filter, buffer and DAC core at code 44 hold `vp` within 15 µV of its final value at
release and within 3.1 to 8.9 µV 120 µs after release at every corner and range, the remainder
being the gmin offset relaxing through the filter.

### I/V amplifier

With the bandgap filtered, the I/V amplifier's first stage set the floor: 153 µV of white noise and
50 µV of flicker at ff_hot, 1.98 V, wide, most of it from the NMOS loads. The loads are now w=8,
l=16, which cuts their gm and their flicker noise. The tail current stays at 2 µA, but the bias
diode, the tail and the output stage's source are twice as wide, so the tail saturates at 0.10 V
instead of 0.14 V and has 63 mV to spare at ss_cold, 1.62 V, narrow, code 47 (30 mV before). The
wider diode also lifts `ibias_iv` there from 0.145 to 0.192 V. The layout follows (`make extracted`),
and the DAC core's own configuration passes its DRC, LVS and fault checks (dcf4e1f).

| I/V first stage, ff_hot, 1.98 V, wide, 200, with the filter | Flicker | White | Tail above saturation at ss_cold |
|---|---|---|---|
| as built | 66.0 µV | 170 µV | 30 mV |
| tail 4 µA, Miller capacitor 10 pF | 67.5 µV | 146 µV | |
| the same, loads w=8 l=16 | 47.2 µV | 115 µV | −12 mV |
| tail 2 µA, loads w=8 l=16, bias at half the saturation voltage | 47.6 µV | 148 µV | 63 mV |

A 4 µA tail gives the lowest white figure but leaves the tail in triode at ss_cold, narrow, even
with the wider bias, and loads of w=4 or w=2 at l=16 moved Vref by 7 and 93 mV (ff_hot, wide),
because the output-side load leaves saturation. `iv_pm` reads 60.0°, 61.3° and 58.0° at its worst code (code 0, wide) at tt, ss_cold and
ff_hot, against 61.8° at ff_hot before, because the longer loads lower the mirror pole.

### Result

Scratch `.noise` of v(vref) from 20 Hz with the committed cells (3aa4136):

| Corner | 1.82 V narrow 135 | 1.82 V wide 159 | 1.98 V narrow 206 | 1.98 V wide 200 |
|---|---|---|---|---|
| tt, flicker / white | 38.6 / 107 µV | 42.1 / 122 µV | 42.1 / 114 µV | 46.1 / 129 µV |
| ss_cold | 36.9 / 93 µV | 40.0 / 106 µV | 40.2 / 100 µV | 43.8 / 112 µV |
| ff_hot | 40.6 / 124 µV | 44.4 / 142 µV | 44.3 / 131 µV | 48.6 / 150 µV |

With the divider's 32 µV and the comparator's 46 µV the worst decision figure is 167 µV
(ff_hot, 1.98 V, wide) against 192 µV.

**The lock bench did not finish after merging the `settling` output.** The controller library in
build/ctrl had been built from the RTL before the merge, with 13 outputs against the top level's
14, so the bridges were shifted by one bit, `wide_q` changed in mid-search and `done` never rose
(`psrr` at tt, both ranges). `make ctrl` rebuilt it and the same runs locked at codes 126 and 154.

### Rows on the new reference path

`signoff sim` runs of 8b2d794 (schematic, merged extraction of the DAC core):

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| `bg_startup` (10 µs ramp) | 11.4 µs | 22.0 µs | 16.0 µs |
| `bg_pm` | 69.7° | 69.3° | 69.8° |
| `buf_pm`, worst | 94.3° | 99.8° | 88.7° |
| `iv_pm`, worst | 60.0° | 61.3° | 58.0° |
| `refpath_start`, worst | −0.02 % | −0.26 % | 0.27 % |
| `psrr`, worst | 70.1 dB | 62.8 dB | 63.2 dB |
| `temperature_span_mv`, worst | 2.58 mV | 2.02 mV | 5.62 mV |
| `lock_error`, worst | −0.42 mV | −0.52 mV | 0.88 mV |
| `lock_time`, worst | 0.909 ms | 0.916 ms | 0.898 ms |
| `idd_locked` (its own corner is tt) | 78.5 µA | | |
| `vp_sigma`, 3σ of 50 | ±1.66 % | ±1.91 % | ±1.93 % |
| `dip_edges` | 0 mV | 0 mV | 0 mV at 3 of 4 points |

At tt and ss_cold the frozen Vref bows near 40 °C. At ff_hot it still rises over the whole range,
flat from 40 to 70 °C and up by 1.3 mV in the last 15 °C, because the bandgap amplifier's offset
grows from 0.27 to 0.92 mV there. The series mirror's diode sits 0.11 V above the output side at
ff_hot, and the output conductances of both sides rise when hot. A shorter mirror stack would bring
the two drains together at the cost of some flicker noise, which was not tried.

**The dip-edge operating point fails at ff_hot, 1.98 V, narrow.** With the filter in the deck, the
twin copies' operating point at that point fails gmin and source stepping, and the transient
operating point that ngspice falls back to leaves `vp` off its tap, so the deck quits and the point
has no figure. Three attempts:

| Attempt | ff_hot | ss_cold | tt |
|---|---|---|---|
| hints on `vp_tap`, `vp` and the buffer only | 1 of 4 points fails | 1 of 4 fails | all 4 met, 0 mV |
| the same and a hint on the filtered node (committed) | 1 of 4 fails (1.98 V, narrow) | all 4 met, 0 mV | all 4 met, 0 mV |
| the same and hints on the bandgap's `drive`, mirror, core nodes and tail | all 4 met, 0 mV | 1 of 4 fails | 1 of 4 fails |
| hints on `drive` and the mirror only | 1 of 4 fails | 2 of 4 fail | |

The second form then went in. Every point that ran reads 0 mV, since Vref now rises against `vdiv`
after the edge instead of falling.

**The open filter was the node that the operating point could not find.** With the filter's switch
open, its 5.1 MΩ leave the filtered node to gmin and the junctions in DC, and the hints only moved
the failure between points. The fallback transient operating point also left the 20 pF uncharged
(`vp_filtered` at 0.02 to 0.08 V at ss_cold, 1.98 V, narrow). The dip-edge and model-edge decks now
hold `settling` high for their operating points, so the switch shorts the resistor as during the
settle wait, and open it 1 µs into the transient, 9 µs before the first edge. Both copies see the
same switch charge, which the twin takes out. All twelve `dip_edges` points and all twelve model
edge runs then converged at every corner, in separate runs and in the CI run of 40ad39b, where every
`dip_edges` point reads 0 mV.

The device check (`python3 -m fanref.device_check` for the bandgap, the tap filter, the I/V
amplifier and the DAC core, 8b2d794) passes all 36 cell runs and every MOSFET size at all nine
process and temperature points with the model check on. The 0.68 µm pnp and the w=0.35 res_high_po
are kit devices without bins. The crossings table was not rerun for the changed cells, so
`doc/crossings.md` still describes the circuits of 362fe79.

## Re-adjustment during silence

The re-adjustment is checked in three places: the model after large supply and temperature moves at
every corner (`model_readjust`), a re-adjustment cut short on transistors (`abort`), and one whole
re-adjustment on transistors outside CI (`make readjust`). All three run the controller with
`SILENCE_CLOCKS` at 32, so a re-adjustment starts 114 µs after the driver mutes instead of 0.94 s.
The transistor benches are command benches that write their copy of the top cell with the bench
library (build/ctrl_bench) in the d_cosim model line. The copy stops with an error unless the
product's library path appears in the top cell exactly once, and unless the bench library is built.
Every figure below is from block runs or whole-circuit runs on the schematic with the DAC core
extracted.

### Controller

**The flow no longer placed the controller after its clock tree.** The re-adjustment adds an
18-bit silence counter, the saved code and the hold counter, and the synthesised controller grew
to 3,896 µm² of cells, 83 % of the old 69 µm core. The hold buffers that the repair inserts after
the clock tree then found no legal site (DPL-0036 on three instances, `make flow` on af993d3).
The die is now 100 µm square. On 2d62aa3 the `flow` bench ends at 4,572 µm² (59 %) with seven hold
buffers, and every flow row is met at its slow and fast Liberty corners, with the parasitics of the
routed layout:

| Figure | Value |
|---|---|
| `route_violations` | 0 |
| `antenna_violations` | 0 |
| `setup_slack_slow_ns` | 2673.3 |
| `hold_slack_slow_ns` | 0.789 |
| `setup_slack_fast_ns` | 2676.9 |
| `hold_slack_fast_ns` | 0.178 |

The worst hold slack is still `done` feeding itself at the fast corner. The run took 2.4 CPU-minutes
(1.9 minutes of wall time on two cores), against 1.2 before. `silent` and `adjusting` take the same
input and output delays as the other pins, because the SDC constrains all of them together.

**The first run of the extended controller bench missed on every locked clock.** In Icarus 13
`$isunknown` returns 1 for a concatenation even when every bit is known, so the check of `search`
and `adjusting` after the lock failed on each clock of the silence. The bits are now compared one
at a time. The same run moved the supply for the drift cases by an LSB taken from the range of the
case before, because the argument was evaluated before the reset loaded the new range, so three
drift cases missed their code. The cases now move the supply once the lock is reached.

### What the controller bench covers

The bench runs on the real-number model with nominal parameters and now makes 568 checks (260
before) with the same 4 listed misses, and both logic benches
take 68 CPU-seconds in `make controller` (62096df). Every re-adjustment case keeps the product's
SILENCE_CLOCKS of 2^18, so each one waits 0.94 s of simulated silence. The cases are the start on
exactly the 2^18th silent clock after the lock, a single clock with `silent` low that starts the
count again, and the next start counted from the fall of `adjusting`. Drift cases lower VDD/2 by 3,
7 and 9 LSB in both ranges and raise it by 9 (narrow) and 5 (wide). A supply that fell needs one
window for 3 and 7 LSB and two for 9, since the saved code sits 0 to 1 LSB above `vdiv`. A supply
that rose needs one window at any drift, and the code ends above the old one. `silent` falls in the
16-clock wait, on the drop clock, in the climb, in the window with the guard up and in the hold. The
old code comes back in the first four, `search` falls on that clock and `adjusting` exactly 8 clocks
later, while a fall in the hold changes nothing. A full re-adjustment follows the window abort. At
the ends of the range a code of 12 drops to 4 and then to 0 and ends there after two windows, a code
of 5 drops to 0 and climbs back, a supply that rose above the range ends at 255 with `clip`, and a
clipped lock re-adjusts to 250 and clears it. A reset in the climb of a re-adjustment is followed by
an ordinary search with `silent` high and `adjusting` low. Every re-adjustment is checked for its
final code against the lock code, the drop on the 16th clock, drops of 8 (or to 0) exactly 2048
clocks apart, windows of 2048 clocks, the long guard delay, `done` high throughout and Vref within
0.05 LSB of its final level whenever `adjusting` falls. Planted changes to the RTL (a hold of 7 or 1
clocks, no restore, a drop of 4, a silence one clock short, the short guard delay) and the
short-window fault each gave between 5 and 32 misses. The reset test checks 15 output bits and adds a
reset in the climb of a re-adjustment, also after 2^18 silent clocks.

### Controller library for the benches

The benches need the controller with `SILENCE_CLOCKS` at 32, while the product keeps 2^18.
Verilator sets a top-level parameter with `-G`, and `vlnggen` passes its arguments on to Verilator,
but `ngspice vlnggen -GSILENCE_CLOCKS=32 ...` built the product's counter: ngspice read `-G` as its
own option (its log starts with "invalid option -- 'G'") and dropped it. A `--` before `vlnggen`
ends ngspice's options, and the generated C++ then compares the silence count with 0x1f instead of
0x3ffff. `make ctrl` builds both libraries, `build/ctrl` for the product and `build/ctrl_bench` for
the re-adjustment's transistor benches.

### Model

Each run locks at 1.86 V with the short window and the decision noise on. The supply's peak then
moves by +40, −40 or −120 mV over 100 µs, or the temperature moves from −20 to 85 °C at once.
Dips of 200 mV at 217 Hz start with the move, at four phases (one seed each), the driver mutes when
the move is over, and the row judges the settled Vref at the fall of `adjusting` against the new
peak VDD/2. A −120 mV move ends about 54 codes (narrow) under the first lock, and the model takes a
code it has no level for from the nearest measured one and the mean LSB. The bench therefore
measures the DAC levels around the lock code of every moved supply, each in a run at that supply.
For the temperature move the model swaps in a second parameter file, whose DAC levels and vp come
from a run at 85 °C (the lock uses those of a run at −20 °C). The comparator, divider, lags and
noise stay at the corner's own temperature, and k keeps the corner's value, since it is a ratio of
the ladder's own resistors.

Results of commit ae3bd4c (`model_readjust`, model, worst of the four seeds, in mV against the new
peak VDD/2), against the row's ±4 mV:

| Corner | Range | +40 mV | −40 mV | −120 mV | −20 to 85 °C | CPU |
|---|---|---|---|---|---|---|
| tt | narrow | 0.83 | 0.81 | 0.75 | −0.02 | 57 s |
| tt | wide | 0.80 | −0.19 | 0.74 | 0.37 | 56 s |
| ss_cold | narrow | −0.26 | −0.20 | −0.16 | 0.32 | 59 s |
| ss_cold | wide | 0.53 | −0.25 | 0.75 | −0.37 | 51 s |
| ff_hot | narrow | 0.21 | −0.07 | 0.81 | 0.06 | 53 s |
| ff_hot | wide | −0.39 | 0.36 | 1.08 | 0.03 | 51 s |

A re-adjustment took 7.7 to 7.8 ms after a rise or the temperature move, 22.1 ms (narrow) and
14.7 ms (wide) after the −40 mV fall, and 51.7 ms and 29.6 ms after the −120 mV fall, one window
for every 8 codes down. The six runs took 5.5 CPU-minutes. The temperature move shifted the lock
code by 0 to 4 codes (4 at ff_hot, narrow). The trace file of the temperature case (trace.txt in
the run folder: time, vdd, code, search, adjusting, Vref at each strobe) shows the code held
through the first dip after the drop and the climb after it.

When `silent` falls in the wait, right after the drop, in the climb or in the window, the model's
Vref at the fall of `adjusting` lies 0.0000 LSB from its old value at every corner. The model
settles Vref with a single time constant of about a microsecond, and 8 clocks are many of them, so
this says only that the controller restores the code. The transistor bench below is the real check.

**The dip edges left the model bench for its CPU budget, and came back.** With the edge tables of
`model_dips`, one run at tt (narrow) took 94 CPU-seconds, 38 of them in the edge run, and six such
runs would need 9 to 10 CPU-minutes, so the first cut ran without them and the dips reached the model
through the supply and the divider's lag alone. With the same seeds the edges moved one code: at tt
(narrow) the −40 and −120 mV cases read −0.30 and −0.36 mV with them and 0.81 and 0.75 mV without,
while the +40 mV and temperature cases and the worst case (0.83 mV) came out the same. The CI run of
86c8490, with the comparator's staircase now stopping at its first "not below", took 180.8
CPU-minutes in all, which leaves room for them, so the bench takes the edge tables again. They are
measured once, at the lock point (1.86 V and the first lock code), and serve every move. At tt narrow
and ff_hot wide the runs then read 0.83 and 1.08 mV at worst, as before, in 82 and 78 CPU-seconds
against about 50 without the tables.

### Abort on transistors

The `abort` bench locks at 1.62 V (narrow, short window), mutes the driver 20 µs after `done` and
lets it leave the mute half a clock before the 21st clock after `adjusting` rises, four codes into
the climb. Vref is judged over the clock before `adjusting` falls against its mean over the 8 clocks
before the re-adjustment. At tt (commit 5b2f2ae) the code went from 45 down to 37, stood at 41 when
`silent` fell and returned to 45. Vref was 4.19 LSB low at that moment, within 0.05 LSB 4 µs after
the restore, and −0.001 LSB (−1.1 µV) from its old value when `adjusting` fell 30 µs later. The run
is 0.69 ms of transient and took 70 CPU-seconds.

### Whole re-adjustment on transistors

`make readjust` locks at 1.66 V (tt, narrow, short window), lowers the supply's peak by 4.45 mV
(2 LSB of VDD/2) 20 µs after `done`, mutes the driver at the same time, and ends 40 µs after
`adjusting` falls. The run of commit ee29fac gave:

| Figure | Value |
|---|---|
| lock time after reset release | 0.394 ms |
| lock error before the fall | −0.36 mV |
| code before, lowest, after | 63, 55, 61 |
| Vref before the re-adjustment against the new peak VDD/2 | +1.86 mV |
| Vref after the re-adjustment against the new peak VDD/2 | −0.37 mV |
| start of the re-adjustment to the fall of `adjusting` | 7.42 ms |
| transient, CPU time | 8.09 ms, 15.1 CPU-minutes |

The code fell by the expected two, and the time matches 16 + 8 + 6 + 2048 + 8 clocks.

## Mismatch decks in benches/

The comparator and DAC decks of a mismatch sample moved from Python strings into
`benches/mismatch_comparator.sp` and `benches/mismatch_dac.sp`, with the search path and the
reference path as shared fragments, so both decks of a sample still start with the same instances
in the same order and draw the same mismatch. The DAC deck prints the same figures as before. The
comparator's staircase transients now stop at their first "not below", since the controller would
stop stepping there and the later steps decide nothing. That roughly halves the comparator run
(about 4 s against 7.8 s), and the `mismatch` bench went from 44.4 to 35.6 CPU-minutes in the CI run
of 86c8490.

The early stop does not leave every figure as it was. The deck stops the transient at each strobe
and resumes it (`stop when time > T`, then `resume`) until a decision reads not below. It printed
exactly the figures of the CI run of c21d56d on five samples (tt narrow and wide, ss_cold, ff_hot,
and the ff_hot sample whose staircase had to be shifted), but in the CI run of 86c8490 `guard_mv`
moved at every corner, for example from 0.521 to 0.512 mV at the ss_cold 3σ low. Rerunning the old
deck on that run's 50 ss_cold samples showed four samples whose guard reads one staircase step
(50 µV) lower: their trip point lies within the numerical noise of a step, and a resumed transient
takes other time steps. Every row stayed met, and we take this one-step noise as the resolution of
the staircase, not as a change of the comparator.

**A single stop per staircase failed `guard_mv` at ff_hot.** To keep the guard-low staircase
exactly as in a whole run, we tried one stop on the first decision that reads not below (`stop when
time > T when v(below) < VDD/2`), with no resume. On the 50 ss_cold samples of 86c8490 five guards
then moved by one step, and in the CI run of 999901f `guard_mv` at ff_hot (wide) read 0.417 mV at
the 3σ low, under its 0.45 mV bound. Sample 31 had read 0.682 mV and now read 0.282 mV: that stop
comes in the middle of the latch's regeneration, the DC sweep and the guard-high transient then start
from that state, and the guard-high staircase's first decision read not below at the bottom. Both
staircases were then moved down by 1.5 mV, and the guard-high trip point came out 0.4 mV off. The
deck went back to the stop at each strobe, where the latch has settled, which the CI run of 86c8490
had passed at every corner.

Two traps of ngspice's control language came up on the way. A `stop when time > T` set before a
transient is read against the previous analysis (here the DC sweep, whose "time" is the swept
voltage) and is dropped with "would set breakpoint in the past", so each staircase starts with `stop
after 1` and the time stops follow. A vector made with `let` in the DC sweep's plot is gone once the
transient makes its own plot, so the sweep's limits for the guard-high balance live in variables
(`set`).

We also tried to speed up the DAC deck, whose four or five cold operating points take about 1.3 s
each, by sweeping the code as one source in a DC sweep so that each point starts from the last.
Every point of the sweep still fell back to gmin stepping (ff_hot sample 2), so there was nothing to
gain and the deck keeps its operating points.

## Earlier figures, runs and bench details

These figures stood in the README up to release 0.5's controller. Each keeps the run that made it.

**The reset contract's slopes come from the controller bench on the model,** released at 1.50 V.
With the guard at its 1.0 mV bound, narrow supplies rising at 33 mV/ms end the search early and
37 mV/ms keep up, and in the wide range 47 mV/ms end early and 52 mV/ms keep up. With the nominal
guard the narrow search ends early at 15 to 26 mV/ms and keeps up at 30 and 37 mV/ms, and the wide
one ends early at 40 mV/ms and keeps up at 46 and 52 mV/ms. The bench (`tests/controller/controller_bench.sv`,
nominal parameters from `python3 -m fanref.logic nominal`) also covers the normal climb in both
ranges and windows, an early release on a rising supply, a part that never steps, two short dips
whose rising edge ends 64 and 65 quiet clocks after the last climb step, saturation at 255, pins
toggled after release and resets in mid-search and in the quiet window. Two cases are listed misses,
printed as such and not counted as failures. `direct_21` is the first contract's 21 mV/ms ramp,
which left the guard out and ends at code 1. `track_21` reaches 1.62 V at 40 mV/ms and then rises at
21 mV/ms, and ends at code 45 since the guard delay. It kept up before the delay, because a step
taken with the guard up left the next step only one LSB to find. The reset test
(`tests/controller/reset_test.sv`) checks every output for X or Z on the first clock after reset and
after resets in mid-search, with `below` unknown at reset.

**The DNL bench builds every code from 16 operating points.** `model_dnl` runs once for each of 20
mismatch samples at tt, narrow. Each sample runs the bandgap, buffer and DAC core, loaded as in the
mismatch bench, at code 0, both sides of the first carry into each bit, and code 255. Every code's
level with search high is built from the step of its carry, scaled to the measured span, and the
model reads it in Icarus (`benches/model_dnl.sv`) and prints the largest DNL and its code. Plain
superposition of code 0 and each bit alone would take nine points, but it misses about 20 µV for
every further bit set. `python3 -m fanref.dnl SAMPLE OUT` compares both with a run of every code (tt,
narrow, sample 1 and without mismatch):

| Levels | Level error | DNL error | Largest DNL |
|---|---|---|---|
| every code, 256 points | | | 0.059 LSB at code 32 (sample 1), 0.011 LSB at code 1 (no mismatch) |
| superposition, 9 points | 241 µV (0.22 LSB), 193 µV (0.17 LSB) | 0.149 LSB, 0.116 LSB | 0.122 LSB, 0.117 LSB, both at code 128 |
| carry steps, 16 points (the bench) | 66 µV (0.06 LSB), 51 µV (0.05 LSB) | 0.016 LSB, 0.012 LSB | 0.049 LSB at code 32, 0.009 LSB at code 128 |

In the CI run of 40ad39b the 20 samples read 0.032 to 0.480 LSB. Release 0.3's reference path read
0.386 LSB at most, so the stretch row now has 0.02 LSB of margin.

**Further figures of the CI run of 40ad39b** come from its 14 `lock` runs and the `psrr` bench (core
extracted). Vref never dips more than 0.006 mV below its frozen value after `done` (`done_dip_mv`).
The search leg leaving at `done` moves Vref down by 0.46 to 0.50 LSB, and Vref then settles within
0.05 LSB of the frozen value in 1.34 to 2.15 µs (`settle_us`, slowest at ss_cold, 1.98 V, wide). A
run whose half-LSB step is missing before `done` prints no `settle_us`. The bandgap tap's own
rejection is 63.3 dB at worst (ss_cold, narrow). The plain 2 × 200 kΩ divider with 100 pF reads
6.0 dB, because its pole lies at 15.9 kHz and at 217 Hz it rejects only its own division by two,
where the specification quotes about 11 dB. After lock the frozen Vref moves by 2.0 to 5.6 mV over
−20 to 85 °C with the code held (`temperature_span_mv`, most at ff_hot). The driver hears 42 to
69 µV rms of Vref noise from 20 Hz to 20 kHz and 0.62 to 0.97 µV/√Hz at 1 kHz (estimates from `.noise`
of the frozen path, ss_cold narrow to ff_hot wide), against 284 µV and 2.57 µV/√Hz at tt in release
0.3. The noise at the comparator's decision is 107 to 165 µV rms over the model points, against the
plan's 192 µV (estimates from `.noise`, 20 Hz up, through the preamplifier). Release 0.3 had 0.56 to
0.69 mV there and missed `dips_time` at 14.0 to 15.2 ms.

**Runs outside CI.** The first four predate the quiet reference path of release 0.4 (new bandgap,
tap filter and I/V amplifier loads) and were not rerun on it. The device check of the changed cells
and the homotopy were.

| What | Figures | Command and netlist |
|---|---|---|
| Lock under 200 mV dips at 217 Hz, 12.5 % duty, 5 µs edges (tt, narrow, 1.98 V peak, long window) | undipped: code 206, `done` 8.105 ms after release; first dip at 0.60 ms (during the climb): code 206 (+0 LSB), 8.673 ms; first dip at 2.00 ms (after it): code 206 (+0 LSB), 8.105 ms. The same figures came from commit a5389cf with the schematic core | `make dips JOBS=3` on commit 362fe79, DAC core extracted, 85.7 CPU-minutes (29.8 minutes on three cores) |
| DAC transfer, INL and DNL of every code with `search` low (endpoint line) | tt: DNL 0.022 LSB, INL 0.058 LSB (narrow), DNL 0.029 LSB, INL 0.068 LSB (wide); ss_cold: DNL −0.036 LSB, INL 0.071 LSB (narrow), DNL 0.027 LSB, INL 0.066 LSB (wide); ff_hot: DNL 0.036 LSB, INL −0.57 LSB (narrow), DNL −0.034 LSB, INL −0.39 LSB (wide); half leg 0.49 to 0.51 LSB | `signoff sim signoff/fanref.toml dac_transfer --corner C --at wide=0,1` (as `make dac`) on the circuits of commit 362fe79, DAC core extracted, no mismatch |
| Crossings of the ranges (ss at −20 °C and 1.98 V, ff at 85 °C and 1.62 V, sf and fs at both temperature ends, passives against transistors) | 48 of 48 rows met at the eight crossings; tightest: `bg_startup` 20.2 µs (ss_cold_hv), `bg_tap` −0.61 % (sf_cold), `bg_pm` 73.7° (ss_cold_hv), `buf_pm` 88.7° (ff_hot_lv), `iv_pm` 64.9° (ss_cold_rc_low), guard 0.46 mV (sf_hot); 17.3 CPU-minutes | `make crossings JOBS=4` on commit 43759b6 (circuits as in 362fe79), model check on, table in `doc/crossings.md`, schematic |
| Device sizes against the kit's model | every cell at tt and at ss, ff, sf and fs at both supply and temperature ends: 54 of 54 runs and all 60 MOSFET sizes pass | `make devices` on commit 1e6c18a, whose cells differ from 362fe79 only in a comment, schematic |
| Device sizes of the changed cells (bandgap, tap filter, I/V amplifier, DAC core) | 36 of 36 cell runs at the nine points and every MOSFET size pass | `python3 -m fanref.device_check` on the cells of 8b2d794, schematic |
| Reference path released in DC from `vp`, the tap and the filtered tap at 1.21 V | `vp` ends at 0.59991 V (tt), 0.59845 V (ss_cold), 0.60164 V (ff_hot) | `make homotopy` on commit 12d52f8, core extracted |

**With the noise draw off the model repeats the transistor dip runs** of `make dips` exactly
(`make dips-model`, on the parameters of the CI run's tt, 1.98 V, narrow point). The transistor runs
predate the quiet reference path and were not rerun on it.

| Tt, narrow, 1.98 V peak, long window | Transistors (`make dips`) | Model, noise off | Model, noise on (white draw of release 0.3) |
|---|---|---|---|
| undipped | code 206, 8.105 ms | code 206, 8.112 ms | code 208, 10.230 ms |
| first dip at 0.60 ms | code 206, 8.673 ms | code 206, 8.677 ms | code 208, 10.895 ms |
| first dip at 2.00 ms | code 206, 8.105 ms | code 206, 8.112 ms | code 208, 10.895 ms |

**The model benches take no typed-in parameter.** Each runs its blocks through the kit at the run's
own corner and point, writes `model.params` in its run folder and then runs the model in Icarus,
which draws `$dist_normal` with a fixed seed, so every run repeats exactly.

| Parameter | Block run |
|---|---|
| trip points with `guard` low and high, divider ratio | comparator and divider, staircase on Vref (as the mismatch bench) |
| `vp` and the DAC levels around the lock code, `search` high and low | bandgap, buffer and DAC core, a few operating points around the predicted lock code |
| Vref's dead time and time constant after a one-code step | bandgap, buffer and DAC core, transient step |
| divider lag | divider with the comparator as load, AC |
| decision noise, rms and pole of one process a decade from 1 Hz | one `.noise` run of the connected search path at the preamplifier's differential output, referred to the input by its gain at 20 Hz, an estimate, because ngspice has no periodic noise analysis |
| Vref and `vdiv` after both dip edges | the frozen path and its undisturbed twin, 200 mV edges of 5 µs |

`model_dips` sweeps four lock margins across one LSB, and at each margin 16 dip phases and falling
edges 1 to 8 clocks after the climb's last step (100 searches, noise on), once with the comparator's
own guard and once with the guard at its 3σ low from the mismatch bench. `model_lock` locks the model
on a settled supply with the noise on, 16 fixed seeds with each window. `model_agreement` locks the
model with the noise draw off and on, runs the transistor lock bench in the same folder, and prints
the difference of the locked Vref and the margins of the last two decisions.

**The DAC core layout** was quoted at 214,740 µm² (`fanref_dac_core.area_um2`, CI run of 40ad39b), of
which the I/V amplifier takes 53,734 µm². Those figures did not describe that run's layout: the GDS
drawn at 11a052c measures 243,307 µm² by its bounding box (gdstk), as does the current one, and the
CI run of 0a4f726 reads 243,307 µm² for the core and 78,659 µm² for the I/V amplifier. The 38 ladder and feedback units and a dummy at each end
sit in one row, each leg's two units and each feedback pair at equal distances from the centre. The
leg switches are 1.25 µm unit fingers in binary weights beside their legs, sum and dump interleaved,
and the I/V amplifier's input pair and mirror loads are drawn ABBA between dummies.

**The controller flow** (`fanref/flow.py`) takes `rtl/fanref_ctrl.sv` through the stock OpenROAD
flow at `$FLOW_HOME` on sky130hd, with our config.mk and SDC under `flow/`: a 280 kHz clock, a
quarter of the period for the inputs and outputs, and a 5 % derate early and late. It repairs
timing at ss, 100 °C, 1.60 V and ff, −40 °C, 1.95 V of sky130_fd_sc_hd, and `flow/report.tcl` then
reads the final database with its extracted parasitics (one extraction at nominal RC for both
corners). The flow's own `make lvs` fails as installed, so it is not run. In the CI run of 40ad39b
the bench took about 1.2 CPU-minutes and printed 0 route and 0 antenna violations, setup slack of
2674.9 ns (slow) and 2677.1 ns (fast), and hold slack of 0.772 ns (slow) and 0.177 ns (fast). The
worst hold path is `done` back to `done` at the fast corner. The flow added six hold buffers after
the clock tree, two of them on `rst_n`, whose input delay has no minimum above zero.

**CI time of earlier releases.** Release 0.2 brought the run from 412 to 125 CPU-minutes (d776e58),
and release 0.3 (dee459b) took 167. Release 0.4 added the noisy lock row (`model_lock`, 6.2 minutes),
a second dip sweep at the guard's 3σ low with the late falling edges (`model_dips` from 14.4 to 19.4
minutes) and a slower reference path in every transient (`lock` from 24.7 to 31.4 minutes,
`dip_edges` from 7.1 to 12.7 minutes). The planted faults took 6.0 minutes on eight cores in the CI
run of 40ad39b.

## Bench parameter checks

**A deck's domain check must allow for the parameter's rounding.** Every deck with a closed
parameter (`wide` and `forced` in 0 or 1, `code` a whole number in 0 to 255, or 1 to 255 for
`dac_step`) now stops before its analysis with one line in its log. The first form compared the
`.csparam` copy exactly, and `iv_loop` at tt rejected code 255, because numparam hands it over as
255 − 2.8e-14, so `floor` gives 254. The checks now compare within 1e-9. With that, `iv_loop` at tt
(`--at wide=2 --at code=0`) fails in 4 s with "wide = 2 is outside its domain" in its run log, and
its eight regular points read 60.98° to 73.42° (schematic bandgap and buffer, core extracted,
d135797), worst at code 0, wide, where the CI run of 40ad39b read 61.0°.

## Runs outside CI on the quiet reference path

The crossings table (`doc/crossings.md`) had described the circuits of 362fe79 since release 0.4
changed the bandgap, the tap filter and the I/V amplifier. `make crossings JOBS=2` on 4807007
(cells as in this release) met all 48 rows at the eight crossings in 17.1 CPU-minutes, schematic.
The tightest figures are `bg_startup` 28.8 µs (sf_cold, against 50 µs), `bg_tap` 1.89 % (fs_hot,
against 5 %), `bg_pm` 68.2° (ss_cold_hv), `buf_pm` 89.2° (ff_hot_lv), `iv_pm` 58.7° (ss_cold_rc_low,
against 55°) and the guard 0.560 mV (ss_cold_rc_low, against 0.45 mV). Against the table of 362fe79
the bandgap starts later (20.2 µs then), its tap moves further (−0.61 % then) and `iv_pm` is 6°
lower at ss_cold_rc_low (64.9° then). Release 0.4 changed the emitters, the filter and the I/V loads
together, and these runs do not tell their shares apart.

`make dac` on 4807007 (DAC core extracted, no mismatch, 53.6 CPU-minutes) gives, with `search`
low and the endpoint line: tt DNL 0.039 LSB and INL −0.071 LSB (narrow), 0.048 and −0.081 LSB
(wide); ss_cold −0.022 and −0.051 LSB (narrow), −0.037 and −0.059 LSB (wide); ff_hot 0.067 and
−0.68 LSB (narrow), 0.085 and −0.54 LSB (wide). The half leg reads 0.467 to 0.483 LSB. The ff_hot
INL was −0.57 and −0.39 LSB on the circuits of 362fe79, so the bow at the hot corner has grown a
little. INL does not enter the lock error, because the search compares each code's own level with
VDD/2.

`make dips JOBS=3` on 4807007 (tt, 1.98 V, narrow, long window, DAC core extracted, 94.9
CPU-minutes) locks at code 207 undipped, done 8.109 ms after release, at code 207 (+0 LSB) and
8.680 ms with the first dip at 0.60 ms, in the climb, and at code 207 and 8.109 ms with the first dip
at 2.00 ms, after it. On 362fe79 the code was 206 with the same times to within 6 µs.

On a clean clone of a9923de with an empty HOME, `make typical` printed a line as each of the six lock
runs finished (the first after 1.9 minutes, the last after 6.4), drew `build/lock_transient.png`,
and left `git status` clean. It took 6.7 minutes and 12.4 CPU-minutes. With `PDK_ROOT` on an empty
folder it stopped at once with "PDK_ROOT=/tmp/emptykit has no sky130A/libs.tech/combined: set
PDK_ROOT to the folder that holds sky130A" and built nothing.
