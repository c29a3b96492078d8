Design review
=============

The plan was read by reviewers who had only the requirements and the plan, by arithmetic and without
simulation. Every finding below changed the plan before the circuit was drawn, and none eased a limit
of the specification. The last column names the row or run that covers the finding in this project.
Where that part is not built yet, the finding stands on the pending list (``signoff/pending``) until
it is.

.. list-table::
   :header-rows: 1
   :widths: 6 7 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - A 30 µm² low-Vt PMOS comparator pair gives 2.8 mV σ (the kit's matching is 10.9 mV·µm), so the
       lock error under mismatch reaches 8.75 mV at 3σ.
     - Input pair of about 150 µm² a side, loads and latch below 0.5 mV referred to the input.
     - ``lock_sigma`` (mismatch bench at tt, both ranges)
   * - DR-2
     - high
     - Only the output mirror of the bandgap was cascoded. The core mirror's Early effect then reaches
       the tap and Vref rejects only about 26 dB.
     - Core mirror cascoded as well, output mirror above 0.6 GΩ.
     - ``psrr``, which prints the tap's own rejection beside Vref's
   * - DR-3
     - high
     - β falls to 0.41 near code 213, and a capacitor across Rf cannot cancel the summing node's pole
       at code 0, so the I/V loop has 46 to 49° there.
     - GBW of 370 kHz at ss, second stage of about 1 mS at ff, Cf at 0.9 times the summing node's
       capacitance, a 0.17 LSB settling lag in the lock budget.
     - ``iv_pm`` at codes 0, 45, 108 and 255, ``lock_error``, ``idd_locked``
   * - DR-4
     - medium
     - At ss, −20 °C and 1.62 V a regular NMOS switch at 0.81 V has 50 mV of overdrive. The force
       switch then adds a pole inside the I/V loop at the lock codes, and leg switches cost DNL and
       rejection.
     - Low-Vt NMOS or PMOS with its well on the switched node, MSB leg switch under 35 Ω, sense switch
       under 1 kΩ, phase margin also judged at the 0.81 V lock codes.
     - ``iv_pm``, ``lock_error`` and ``psrr`` at ``ss_cold``
   * - DR-5
     - medium
     - When the half leg leaves the summing node the noise gain drops, so the I/V amplifier's offset
       moves the frozen Vref by 0.11 to 0.18 mV per mV.
     - I/V input pair of at least 100 µm² a side.
     - ``lock_sigma``, which takes Vref with ``search`` low at the code decided with it high
   * - DR-6
     - medium
     - A start-up figure measured against the tap's own final value passes a core that never starts.
     - Own limit on the final tap, ±5 % of 0.600 V.
     - ``bg_tap`` and ``bg_startup`` at 10 µs and 1 ms ramps, every corner
   * - DR-7
     - medium
     - Narrow range at tt, reset released at 1.40 V on a slow supply: the code-0 level lies above
       ``vdiv`` and the search ends at code 0, 140 mV low.
     - The short window only starts after the first step.
     - ``lock_early`` (project row, whole circuit at tt) and the planted controller fault aimed at it
   * - DR-8
     - medium
     - The vp buffer's load spans 19 µA to 40 nA and its stability had no row.
     - Own limit ``buf_pm`` at codes 0 and 255.
     - ``buf_pm``
   * - DR-9
     - medium
     - At 1.8 V in the wide range the lock decision lies 0.2 mV from its threshold, so a model that
       misses any systematic term by that much locks one code away.
     - The model takes the comparator's trip point at the strobe and the DAC's levels with ``search``
       high and low from block runs at the same corner.
     - ``model_agreement``. The first model locked one code low at tt wide (−1.95 mV), which is
       this case, until it took the DAC's step response with its dead time (design notes)
   * - DR-10
     - medium
     - The plan counted too few lock transients, so its CI time was a third of the real one.
     - Time the first lock run, use DC runs for mismatch, aim circuit faults at tt-only rows.
     - CPU time of one lock run and of the CI run, in the README
   * - DR-11
     - medium
     - Cold V_BE is 0.78 to 0.80 V, which leaves about 70 mV for the bandgap amplifier's PMOS pair at
       ss, −20 °C and 1.62 V.
     - The amplifier's inputs come from a tap on split V_BE resistors.
     - ``bg_pm``, ``bg_tap`` and ``lock_error`` at ``ss_cold``
   * - DR-12
     - low
     - The dip lock-time figure of 8.4 ms was an average. The worst case is about 2480 clocks (8.9 ms).
     - Figures corrected, both within their limits.
     - ``dips_time``, ``lock_time``
   * - DR-13
     - high
     - Narrow range at 1.98 V, long window running. Vref recovers 3 mV low for three strobes after a
       dip while ``vdiv`` is already back, the code steps once or more and the window restarts, so
       ``done`` comes at 11.3 ms. The model saw only static levels and no transistor run applied a
       dip.
     - A switched guard of about 0.5 mV in the comparator while the window runs, a 0.1 mV budget for
       the dip-edge excursion, reference nodes decoupled to ``vss`` and the I/V output stage fed
       through a cascoded source.
     - ``dip_edges`` (project row, frozen transistor path), ``guard_mv``, ``dips_code`` (model, met)
       and ``dips_time`` (model, missed through noise, see DR-15)
   * - DR-14
     - high
     - No row held ``vp`` within ±4 %. With ``vp`` 7 % high in the narrow range at 1.62 V the code-0
       level lies above VDD/2 and ``done`` never rises. With it 7 % low at 1.98 V the top code is
       19 mV short.
     - Project row ``vp_sigma`` (±4 % at 3σ, both taps, every corner) that sizes the bandgap's pair
       and mirrors, and a 2048-clock limit before the first step.
     - ``vp_sigma``, and the no-step cases of ``controller_bench``
   * - DR-15
     - high
     - Comparator noise was in neither the model nor the budgets. With 0.3 mV rms a false step in a
       2048-clock window is likely, and a late one misses 10 ms.
     - The guard of DR-13, a noise budget of 49 µV per decision from .noise runs, drawn by the model
       with fixed seeds.
     - ``dips_code`` (met) and ``dips_time`` (model), ``guard_mv``. The .noise estimate per decision
       came out at 0.56 to 0.69 mV, mostly from the bandgap, against the 49 µV budget, and
       ``dips_time`` misses at 14 to 15 ms (pending, with three attempts)
   * - DR-16
     - medium
     - A part whose code-0 level lies above VDD/2 never stepped, so the comparator and divider stayed
       on for good.
     - ``done`` after 2048 quiet clocks before the first step.
     - ``controller_bench`` (``never_steps_short`` and ``never_steps_long``)
   * - DR-17
     - low
     - A plain 2 × 200 kΩ divider with 100 pF gives 6.0 dB at 217 Hz, its own division by two, where
       the specification quotes about 11 dB.
     - The ``psrr`` bench prints the simulated plain divider beside Vref.
     - ``psrr`` bench, figure ``plain_divider_psrr_db``
   * - DR-18
     - high
     - A guard made as a quarter-LSB ladder leg changes the I/V amplifier's noise gain, so the
       amplifier's offset moves the guard by 0.2 mV per σ and can cancel it.
     - The guard is a switched current in the comparator's preamplifier, the difference of two states
       of one comparator.
     - ``guard_mv`` (project row, 0.3 to 1.0 mV at 3σ)
   * - DR-19
     - medium
     - The noise figure treated the decision that stops the climb as silent and started at 100 Hz.
     - The guard is judged against σ√2 from 20 Hz.
     - ``guard_mv``, ``dips_time`` (model)
   * - DR-20
     - medium
     - A dip-edge figure taken from a whole-circuit transient at RELTOL 1e-3 carries about 1 mV of
       solver tolerance against a 0.1 mV limit.
     - A short run on the frozen path from the dip's bottom at RELTOL 1e-6, less an undisturbed twin.
     - ``dip_edges``
   * - DR-21
     - medium
     - With a 1 ms ramp after an early release the narrow code-0 level is crossed three clocks after
       the wait, so a controller without the hold still passes.
     - Release at 1.40 V, then 0.5 V/ms to 1.55 V and 1.8 V/ms to 1.8 V, so the first step comes about
       68 clocks after release. The run showed that the comparator also stepped on its own below
       1.45 V, where the bandgap drops out and the preamplifier saturates, so the latch now reads not
       below when the preamplifier is silent.
     - ``lock_early``
   * - DR-22
     - low
     - A noisy model against a silent transistor transient can disagree by one code by chance.
     - ``model_agreement`` runs with the noise draw off and prints the noisy figure beside it.
     - ``model_agreement`` (prints ``noisy_vref_diff_mv`` beside ``vref_diff_mv``)

Reading of the first whole circuit
----------------------------------

The first whole circuit was read a second time as netlists and waveforms, and a fresh reader went
through the same netlists by arithmetic. Each finding below was checked here against the cells and
benches, and none eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 6 7 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-23
     - high
     - ``dip_edges`` read 4.5 to 7.3 mV against 0.1 mV. The bandgap amplifier's 960 µm² pair had its
       n-well on ``vdd``, so each supply edge reached the tap nodes through the gate-to-well
       capacitance, and the vp buffer's Miller-tied output stage added 7 mV of its own.
     - The pair's well on its tail, a 50 kΩ zero resistor in series with the bandgap's dominant-pole
       capacitance, the cascode-bias resistor's body on ``vdd``, and the vp buffer compensated
       through the source of an NMOS cascode, so its output gate follows ``vdd``.
     - ``dip_edges`` at every corner, ``make dips`` (outside CI)
   * - DR-24
     - high
     - A DC run of bandgap, buffer and DAC core settled once with ``vp`` at 1.21 V, a state that
       would end a search at code 0, and no bench started the whole reference path.
     - The state was not found again in DC or transient runs from random and forced starts (design
       notes). A start-up row of the whole path from 10 µs and 1 ms ramps and from the tap held at
       1.21 V, and every DC deck voids a point whose ``vp`` lies off its tap.
     - ``refpath_start`` at every corner, ``dac_transfer`` (``make dac``)
   * - DR-25
     - medium
     - Every sign-off run hides the kit's model check, and the bandgap's start-up pull-ups (w=0.42,
       l=20) fail it at ss.
     - Pull-up made of four w=0.42, l=15 devices. A plain ngspice run of every cell at the five
       process corners and both supply and temperature ends, with the check on.
     - ``make devices``
   * - DR-26
     - medium
     - Vref fell 62 mV 3.3 µs after ``done`` and took 12 µs to settle.
     - The comparator's power-down cut its bias input, the bandgap's sink fell into triode and kicked
       the shared sink gate. The comparator now dumps that current into a copy of its bias diode.
     - ``lock`` prints ``settle_us`` and ``done_dip_mv``
   * - DR-27
     - medium
     - ``vp_sigma`` and ``guard_mv`` were judged at tt only.
     - Both rows draw 50 samples at all three corners.
     - ``vp_sigma``, ``guard_mv``
   * - DR-28
     - high
     - CI took 412 CPU-minutes, so it would not finish in 120 minutes on two cores.
     - The ``psrr`` bench's frozen copy is unpowered through the transient, lock transients run at a
       200 ns step limit, the mismatch staircase at 100 ns, and the drawn core is simulated from its
       extraction with parallel unit devices merged.
     - CPU time of each bench in the README
   * - DR-29
     - medium
     - With its preamplifier silent below 1.45 V the latch decides on its own mismatch.
     - 29 of 50 samples read below at 1.40 V. A ready signal marks the silent state and holds the
       latch at not below.
     - ``silent_below`` (50 samples at 1.40 V)
   * - DR-30
     - medium
     - The 32-clock window ends a search on a supply that creeps up slower than one LSB in 114 µs.
     - The least release slopes in the README's pin table, 37 mV/ms (narrow) and 52 mV/ms (wide).
       The first figures, 19.5 and 34 mV/ms, left out the guard, which is up from the first quiet
       clock, and the controller bench showed a search at 21 mV/ms end at code 1.
     - ``controller_bench`` (ramps of 15 to 52 mV/ms on the model), README, design notes
   * - DR-31
     - low
     - ``iv_loop`` drove ``vp`` from an ideal source through 5 Ω.
     - ``vp`` and the bias come from the real bandgap and buffer.
     - ``iv_pm``

Reading of release 0.3
----------------------

Release 0.3 was read in a fresh clone as netlists and waveforms: the decision-noise spectrum and its
sources from ``.noise``, a Monte Carlo of the quiet window with that spectrum, the raw and merged
extractions of the DAC core, the lock waveforms after ``done``, and points and seeds that CI never
runs. The changed plan (guard delay, noise budget, re-adjustment during silence) was then read by
arithmetic and by stepping the controller clock by clock. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 7 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-32
     - high
     - The decision noise is 0.66 mV rms from 20 Hz (tt, 1.98 V, narrow) against the plan's first
       49 µV, and 94 % of its power lies above 2 kHz. The bandgap amplifier's NMOS mirror, the tap
       resistors, the pair and the sinks reach Vref through the buffer and the I/V amplifier.
       ``dips_time`` reads 14.0 to 15.2 ms against 10 ms.
     - The noise is estimated at the preamplifier's output and drawn in the model as a coloured
       process, and the reference path is designed to a budget of 192 µV with the guard delay.
     - ``dips_time``, ``lock_noisy``, ``decision_noise``
   * - DR-33
     - high
     - The merged extraction writes each group of parallel fingers as one finger of the summed
       width, so the I/V output stage runs about 8 µA short: ``iv_pm`` 63.05° merged against 68.66°
       raw (tt, code 255, narrow), and the wide lock ends at code 154 merged against 153 raw.
     - Each group is written as m = N at the finger width with the kit's ``mult``, and each finger's
       junctions stay on their own nets. A test compares the merge with the raw extraction.
     - ``iv_pm``, ``lock_tt``, the merge's test
   * - DR-34
     - medium
     - With the noise on the model ends at code 208 where the transistors lock at 206 (tt, 1.98 V,
       narrow), and no row judges the lock error with noise.
     - Own row of the model's lock error with noise on, at every corner.
     - ``lock_noisy``
   * - DR-35
     - medium
     - With the guard up from the first quiet clock, a climb that noise stopped one strobe early
       waits for noise to beat the guard, often late in the window.
     - The guard stays low for the first 16 (short window) or 64 (long window) quiet clocks after
       each step.
     - ``controller_bench``, ``dips_time``
   * - DR-36
     - medium
     - ``settle_us`` measured settling to half an LSB, which the half leg's own step meets by
       construction (0 to 0.7 ns).
     - Settling to 0.05 LSB of the frozen value, with the half-LSB step checked before ``done``.
     - ``lock`` (``settle_us``)
   * - DR-37
     - medium
     - With a seed CI never ran (1223), one narrow mismatch sample's DAC walk started from the
       nominal code, ran out of its points and left ``lock_sigma`` unmeasured.
     - The walk brackets the lock code from the prediction in both directions.
     - ``lock_sigma``, tests of the walk with a low and a high prediction
   * - DR-38
     - low
     - The notes and the pending list called the decision noise flicker that no filter reaches.
     - The text gives the spectrum by band.
     - design notes, ``signoff/pending``
   * - DR-39
     - low
     - The divider's comment gave 0.3 µs of settling with 62 kΩ. It sees about 245 kΩ and 5 pF, and
       its own run gives 1.38 µs.
     - Comment corrected.
     - ``divider_lag``
   * - DR-40
     - high
     - With the code restored and ``adjusting`` falling on the same clock, the driver leaves its mute
       while Vref still steps back (up to 44.5 mV after ten windows of a 120 mV fall) and settles
       for 20 µs.
     - ``adjusting`` stays high for 8 clocks (28.6 µs) after a restore or an end, and Vref is judged
       at that edge.
     - ``abort_error`` (transistors, tt), ``model_readjust`` (every state, model),
       ``controller_bench``
   * - DR-41
     - high
     - A transistor run of the re-adjustment would first hold ``silent`` for 2^18 clocks (0.94 s,
       about 850 lock transients), and a 40 mV fall needs 3 to 5 windows (22 to 37 ms) in one run.
     - ``SILENCE_CLOCKS`` is an RTL parameter, 32 in the model and transistor benches (a second
       controller library). The transistor re-adjustment follows a 2-code fall, one window, and runs
       outside CI.
     - ``abort_error``, ``make readjust``
   * - DR-46
     - medium
     - A drop of 4 codes covers only 3 LSB of drift, because the saved code already sits up to 1 LSB
       above ``vdiv``: a 4.5 mV narrow drift needs two windows (14.7 ms).
     - A drop of 8 codes, covering 7 LSB in one window.
     - ``readjust_error``, ``controller_bench`` (drifts of 3, 7 and 9 LSB)
   * - DR-47
     - medium
     - A first run of the README as a new user on a clean clone: ``make typical`` printed nothing for
       5.5 minutes, overwrote a committed plot, deleted the extraction when ``PDK_ROOT`` named an
       empty folder, redrew the layout on every call, simulated for six minutes on ``wide=2``
       before a traceback, and the post scripts ended bad input in tracebacks.
     - A line per finished run, the new-user plot under ``build/``, a kit check that names
       ``PDK_ROOT`` first, file targets for the layout and the extraction, a parameter check at the
       start of each deck, and one-line errors with a non-zero exit.
     - tests, ``make typical`` on a clean clone
   * - DR-42
     - high
     - The plan's reset contract of 19.5 and 34 mV/ms left out the guard.
     - 37 and 52 mV/ms at the guard's 1.0 mV bound, stated once in the datasheet's pin table. The
       guard delay does not change them.
     - ``controller_bench`` (ramps at the bound on both sides)
   * - DR-43
     - medium
     - A guard at the old 0.3 mV floor is only 1.5σ of the new noise budget.
     - Guard raised to about 0.65 mV, own row at 0.45 to 1.0 mV at 3σ, and ``model_dips`` also run
       with the guard at its 3σ-low value.
     - ``guard_mv``, ``dips_time``
   * - DR-44
     - medium
     - A dip whose falling edge comes a few clocks after the climb stops spends the guard-low clocks
       inside the dip.
     - The model's dip sweep includes falling edges 1 to 8 clocks after the last climb step.
     - ``dips_time``
   * - DR-45
     - medium
     - A tap filter sized for code 45 at 0.33 ms is too slow, because the lowest lock codes are
       reached 0.12 to 0.14 ms after release.
     - The filter's resistor is shorted until the search starts, with its switch charge under 20 µV
       at ``vp``.
     - ``lock_time``, ``lock_error`` at 1.62 V, ``refpath_start``

Reading of release 0.5
----------------------

The reset contract was read against whole-circuit transistor runs released below 1.62 V. No limit
was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 7 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-48
     - medium
     - Released at 1.40 V on a 37 mV/ms ramp at ss_cold, the bandgap has dropped out, the
       comparator rightly reads below and the search freezes far from VDD/2.
     - Release at 1.62 V or above.
     - README, datasheet
