Design review
=============

The plan was reviewed before design by reviewers who had only the specification
and the plan. Each row below is a failing case they showed, what was changed, and
the test or run that covers it. A second set of cases, found later by reading the
plan, follows in its own table. "Not covered yet" means the part that would carry
the test is not built; the case is then listed in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Bands spanning 1.9 to 6.0 GHz at tt lose 4.5 GHz at ss and 2.5 GHz at ff
       when the ring follows the kit's 0.69 and 1.44 spread.
     - serious
     - Span the bands from about 1.7 to 6.8 GHz at tt and reset the span from the
       first ss and ff runs. The ring is biased from a beta multiplier, so its
       spread over corners is measured, not assumed.
     - ``vco`` bench rows ``output_low``, ``output_high`` and ``band_overlap`` at
       tt, ss and ff, and at the four crossings (``make crossings``,
       ``doc/crossings.md``), where the range stays covered but the outer
       bands' centres miss their rows
       (``doc/notes/band-centre-hot-fast-passives.md``).
   * - R2
     - A three-step search against a count of 64 can stop in a band whose reach
       ends below the target (2.5 GHz in band 0 at tt), with no failure raised.
     - serious
     - A fourth window counts the next band up, and the count nearer 64 wins.
     - Logic bench cases ``cold_*`` at tt, ss and ff for N = 10 to 18 on the
       band tables recorded from the ``vco`` bench: each keeps the band that
       the table's counts predict and locks with the control inside its
       range, N = 12 at ff among them since the band slices were set for
       steps of at most 1.20.
   * - R3
     - Lock judged on window counts accepts an oscillator 1.2 % low and drops a
       true lock on an edge-coincident Gray sample.
     - serious
     - Lock on the running difference of feedback edges and reference cycles.
     - Logic bench cases ``railed`` (an output pinned 1 % low never claims
       lock and ends in ``search_fail`` after 8192 cycles), ``coincident``
       (feedback edges within 3 ps of the sampling edge on both sides for
       16384 cycles, lock never drops) and ``slip`` (three lost edges drop the
       lock within a few cycles, and it returns without a search).
   * - R4
     - Taking the diode's 1/gm as the filter resistor predicts the wrong damping,
       because the diode's gm cancels between diode and mirror.
     - serious
     - The resistor is (2/gm_s)(Icp2/Icp1) of the steering pair. The benches
       measure df/dVd and df/dI of injected current directly.
     - Not covered yet: the ``model`` bench and ``model_agreement`` row need the
       phase-domain model, which is not built.
   * - R5
     - Three binary-weighted band slices cannot give equal ratio steps, and each
       slice adds its own load capacitance.
     - serious
     - The band code is decoded to seven thermometer slices of the band current
       with geometric weights (16, 18, 21, 23, 26, 30, 34 and 38 fins of the
       reference mirror). The slices live in the bias generator, so the ring
       carries no switch and no slice capacitance.
     - ``vco`` bench ``overlap_pct`` at every corner.
   * - R6
     - A damping aim of 1.1 at N = 14 gives 1.55 dB of peaking at N = 18 with
       small capacitors.
     - serious
     - Aim at a damping of 1.35 at tt and N = 14, with the PFD sampling delay in
       the model.
     - Not covered yet: the ``model`` bench is not built.
   * - R7
     - Nothing held pushing: the ring tails' drain follows the supply.
     - serious
     - Tail servo replica with an amplifier on the band current.
     - Not covered yet: the first-cut bias generator mirrors the tails from plain
       diodes, and the ``push`` bench is not built. Listed in ``signoff/pending``.
   * - R8
     - Zeroing the duty monitor by swapping ``clkp`` and ``clkn`` cancels shared
       skew, so the reading misses the true ``clkp`` duty.
     - serious
     - ``swap`` exchanges the sensor's clock and DAC sides; readings kept to half
       an LSB.
     - Not covered yet: the ``dcm`` cell and bench are not built.
   * - R9
     - The transistor loop settles in 20 to 36 minutes a corner, and CI reaches
       about 300 CPU-minutes.
     - moderate
     - Keep the transistor count down, start near lock, bound each run.
     - Run time of each ``loop`` run in the README's results table.
   * - R10
     - Removing the PFD reset delay lowers the pump offset instead of failing it.
     - moderate
     - Planted faults are a doubled second-pump bias and an up/down mirror slip.
     - ``pump_mirror_slip`` fails ``static_phase_nominal`` of the ``pumps``
       bench, and ``second_pump_bias`` fails ``bandwidth_n18`` of the
       ``model`` bench.
   * - R11
     - A dead ring with a self-oscillating ``div2`` gives edges that do not follow
       the band, so the search never fails.
     - moderate
     - ``search_fail`` unless the count falls by half a band step with the band.
     - Logic bench cases ``fixed`` (a feedback clock that ignores the band) and
       ``dead`` (no edges) end in ``search_fail`` with the detector never
       enabled.
   * - R12
     - Recalibration at N = 10 at ff can drive the spine 2.6 times too fast.
     - moderate
     - ``outbuf`` holds both outputs low while ``enable`` is low.
     - ``outbuf`` development bench (outputs stay under 1 mV with ``enable``
       low at five corners), and the logic bench check in every case that
       ``enable`` stays low and the preset closed in every state before
       acquisition, including the new search of ``recal`` and ``restart``.
   * - R13
     - The fastest feedback clock at ff exceeds the 1.25 GHz constraint, and a
       64-cycle count can reach 284.
     - moderate
     - Constrain the feedback clock at 1.2 times the fastest band centre at ff
       over 10, and use a counter of at least 9 bits.
     - The feedback counter has 9 bits, and the logic bench case ``below_ff``
       counts about 284 edges in its first window without wrapping. The
       flow bench times the feedback clock at 1.653 ns (1.2 times 5.04 GHz
       over 10), and in its ``signoff sim`` run on commit 42392fc the
       extracted layout meets it with 1.065 ns of setup slack at the slow
       Liberty corner, with a least feedback period of 0.589 ns.
   * - R14
     - The static phase budget summed to exactly 20 ps with a three-sigma from
       30 seeds.
     - moderate
     - Mismatch three sigma budgeted at 7 ps.
     - Not covered yet: the ``pfdcp`` bench is not built.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Band edges cover the range, but at N = 10 at ff and N = 18 at ss the band
       centres at zero control count outside 64 +- 5, so the search fails.
     - serious
     - Budget the band centres at zero control, not only the edges: lowest at
       most 2.7 GHz at ff, highest at least 4.1 GHz at ss.
     - ``vco`` bench rows ``band_centre_low`` (``centre_low_ghz`` at ff) and
       ``band_centre_high`` (``centre_high_ghz`` at ss), rows of the project's
       own configuration; the logic bench's cold-start cases at every corner
       and N.
   * - S2
     - The 64 +- 5 window is narrower than half a 1.2 band step, so a target
       midway between two bands fails.
     - serious
     - Accept 64 +- 7; add a logic bench case with the target midway between
       bands 1.2 apart.
     - Logic bench cases ``midway_*`` (see R33).
   * - S3
     - A band chosen cold has no budget for temperature drift after lock.
     - serious
     - Measure drift from -40 to 125 C at fixed band and code, and size the band
       span so any accepted target stays in range.
     - Not covered yet: the drift run is not built. Listed in
       ``signoff/pending``.
   * - S4
     - No bench starts the bias generator from its zero-current state.
     - serious
     - Begin the ``vco`` bench with a supply ramp from zero and fail unless the
       bias settles and ``startup`` then draws nothing.
     - The ``vco`` bench's first run starts from a supply ramp with every node
       discharged, holds the PMOS gate line at the supply and the sense line
       at ground through the ramp and lets go at 3 ns, so the start-up cell
       must pull the bias out of its zero-current state. Rows
       ``bias_settle`` (``bias_settle_ns``, at most 1024 ns) and
       ``startup_residual`` (``startup_current_pct``, at most 1 % of Iu) at
       every corner. With the start-up switch taken out, the bias stayed below
       1 uA for the whole run (scratch run at ff).
   * - S5
     - The duty-cycle register is written once per start, so it does not follow
       the output after warm-up.
     - moderate
     - Keep converting with ``swap`` low after zeroing and update DUTY each time.
     - Not covered yet: the SAR logic is not built.

Review of the first transistor loop
-----------------------------------

The first loop was read as a netlist and its sign-off run was read cycle by
cycle. Each case below was checked against the loop equations and the measured
figures before the plan changed.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - Pump tails steered into the opposite output between pulses turn source
       and tail mismatch into a standing current on the filter: 620 ps of
       static phase error at three sigma over 30 seeds.
     - serious
     - Pulsed first pump: each tail reaches the filter only during ``up`` or
       ``dn`` and goes to a dump node held at that output's voltage between
       pulses.
     - ``pfdcp`` row ``static_phase_mismatch`` over 30 seeds; ``static_phase``
       at every corner; the loop at N = 10.
   * - R16
     - Equal pump currents and 15 pF gave a damping of 0.5 and 3.3 dB of
       peaking, and the step did not settle in 60 cycles.
     - serious
     - Pump ratios set from the loop model: the first pump's diode has 12 fins
       and the second pump's mirror 3 + 3 fins into a 7-fin diode.
     - ``model`` rows ``bandwidth_n10``, ``bandwidth_n18``, ``peaking_n10`` and
       ``peaking_n18`` at every corner; ``lock_typical``; ``model_agreement``.
   * - R17
     - The oscillator gain spread about 3:1 over corners, so damping and
       bandwidth move by 1.7 times.
     - serious
     - The loop's parameters are measured at every corner and the pump ratios
       are set on the worst case. The steering pair's gm over Ib still spreads
       about 4.5 times between ss and ff, which puts the damping near 3 at ss.
     - ``model`` rows at every corner; ``lock`` at ss and ff. The steering
       pair's spread is listed in ``signoff/pending``.
   * - R18
     - The band current rose hot, so the ring ran 1.7 times faster at 125 C
       than at -40 C, and 2.5 GHz was lost at ss.
     - serious
     - Band current and replica swing from one unit current, the swing across
       a resistor, so the delay goes as R C / k; ``rscale`` in the corners.
     - ``vco`` rows at every corner with ``rscale``; the drift run
       (``make drift``).
   * - R19
     - ``div2`` stayed high at ff while the ring swung 0.50 to 0.71 V.
     - serious
     - ``div2`` biases itself from its own reference instead of the weak
       ``vbias`` line.
     - ``div2`` testbench on the ring's own waveform at every corner and
       crossing (``make dividers``); ``lock`` at ff.
   * - R20
     - One fixed symmetric load left the swing varying 23 % at tt and 38 % at
       ff.
     - moderate
     - Load slices on ``vbp1`` and ``vbp2`` switched with the band, and wider
       pairs.
     - ``swing_variation`` at every corner.
   * - R21
     - The pumps' common-mode loop starts from a zero gate after power-up and
       starves the ring for about 40 ns.
     - moderate
     - The filter preset ties both nodes to the common-mode reference, and the
       sequencer waits at least 16 reference cycles.
     - ``pfdcp`` prints the common mode's settling time. The sequencer waits
       256 reference cycles (1024 ns), and every logic bench case checks that
       the detector is enabled at least 16 cycles and at least the recorded
       settling time (666 ns at ss) after the start. The transistor loop
       starts in the state the sequencer leaves: the band from the logic's
       search, the preset open and the detector enabled.
   * - R22
     - The ring runs at about a tenth of its power budget, so random jitter at
       ss is at risk.
     - moderate
     - Size the ring current from the jitter estimate.
     - Not covered yet: the jitter estimate is not built.
   * - R23
     - Pump sources and the second pump's bias diode used 200 nm gates, beyond
       the kit's fitted lengths.
     - moderate
     - Long devices are stacks of 40 nm gates.
     - Reading of the exported netlists: every device has l = 20n or 40n.
   * - R24
     - Block benches named the kit by an absolute path, and tap dummies had 4
       fins where ``div2`` has 3.
     - minor
     - Benches reach the kit through ``PDK_ROOT``; dummies equal the real
       inputs.
     - Block testbenches on a clean clone; ``ring_loads``.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - A pulsed second pump pulls twice Icp2 out of both diodes at every reset
       pulse and slows the ring for that time.
     - serious
     - The second pump dumps into the opposite diodes, so its tails stay on.
     - The loop runs. The spur and jitter estimate are not built yet.
   * - R26
     - A swing taken from a copy of the band current cancels the band code.
     - serious
     - Band current k Iu and swing Iu R from one unit current.
     - ``vco`` rows and ``swing_variation`` at every corner; the drift run.
   * - R27
     - Capacitor spread and N move the damping so far that a 0.95 to 1.2
       window fails.
     - serious
     - Damping of at least 0.95 at ff, N = 18, with C at -20 %.
     - ``peaking_n18`` and ``peaking_n10`` at every corner.
   * - R28
     - Bandwidth tolerances stack beyond the 2:1 window from a 9 to 10 MHz aim.
     - serious
     - Aim near 8.8 MHz and let the model show the worst cases.
     - ``bandwidth_n10`` and ``bandwidth_n18`` at every corner; the model bench
       also prints the bandwidth at the ends of the control range.
   * - R29
     - The pulsed pump's common-mode sources run in weak inversion at about
       1.5 % of Icp1, which costs 153 / sqrt(nfin) ps at three sigma.
     - serious
     - The two sources are chopped between the outputs every reference cycle.
     - ``pfdcp`` over 30 seeds.
   * - R30
     - With the detector disabled nothing sets the filter's common mode, and
       the common-mode loop is 25 to 50 times slower.
     - moderate
     - The filter preset ties both nodes to the common-mode reference.
     - ``pfdcp`` common-mode settling time, and the logic bench check that
       the preset stays closed whenever the detector is off.
   * - R31
     - A drift budget of half a band's range leaves no reach for a target
       accepted off its band's centre.
     - moderate
     - Drift at a fixed code at most 5 % from -40 to 125 C.
     - The drift run (``make drift``), recorded in ``doc/results/drift.md``.
   * - R32
     - A run that ends on a slow tail passes a spread test alone.
     - moderate
     - Lock needs the spread within 4 ps and the least-squares drift within
       1 ps over the last 20 cycles, and the run length comes from the model's
       response. The run starts a step away from the loop's own lock point,
       the pumps' static offset and the frequency shift of its pulses (from
       the second pump's measured current at that offset), with the filter at
       the common mode that the pumps settle to in lock, so that the start
       does not excite the overdamped loop's slow mode. A corner whose model
       needs more than the 60 cycles of a 30-minute run takes the settling
       run (behavioural oscillator and dividers) and ten transistor cycles.
     - ``lock_typical`` and ``lock``; measurement tests of a slow tail, of
       the short run's correction and of the common mode's extrapolation.
   * - R33
     - A window of 64 +- 5 rejects both neighbours of a target midway between
       bands.
     - serious
     - Accept 64 +- 7.
     - Logic bench cases ``midway_*``, a target midway between every pair of
       adjacent band centres at tt, ss and ff, each of which locks. Before
       the band slices were set for even steps, the step of 1.28 at tt and
       1.31 at ff between bands 1 and 2 left both counts outside 64 +- 7 there
       (``doc/notes/band-steps.md``).

Review of the complete loop
---------------------------

The complete loop was read with its sign-off run, a transient check of the
ring's phase-noise estimate and the run times of its benches. The steering
pair's triode at ss (R37, R40) and the run times (R36, R42) are mended; the
damping window over every corner and temperature (R37, R39) and the static
phase over the control range (R38) remain open with recorded attempts, and
each is listed in ``signoff/pending`` with its figures.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - Random jitter was 15.8 ps at ss against 4 ps, 14.9 ps of it from the
       ring stages, which drew about 0.5 mW with the bias generator; about
       70 % of a stage's differential noise came from the slow path's
       constant-delay buffer, which adds no swing.
     - serious
     - A quieter stage first (the buffer's tail at 0.75 Ib, narrower pairs
       and buffer pair, a reference branch at four times the unit current),
       then the ring, its bias generator and the second pump scaled ten
       times together, and the bias lines that need no speed in lock
       filtered (``doc/notes/ring-stage-noise.md``,
       ``doc/notes/bias-generator-noise.md``, ``doc/notes/ring-scaling.md``,
       ``doc/notes/bias-line-filters.md``).
     - ``random_jitter`` at ss with its breakdown by source and by bias line
       (``model`` bench); each device's share of the stage noise before and
       after the redesign (``make ring-noise``,
       ``doc/results/ring-noise.md``); the transient check
       (``make jitter-check``, ``doc/results/jitter-check.md``).
   * - R35
     - The estimate read the stage's white noise at 300 MHz, where the ring's
       noise reaches the phase at f0 and 3 f0, which made it 2.3 dB high.
     - moderate
     - Each Fourier coefficient of the ISF takes the stage's noise at its own
       harmonic, and flicker comes through the DC coefficient; the stage's
       ``.noise`` sweep reaches 100 GHz.
     - Model tests of a one-pole spectrum and an ISF of known coefficients,
       of a spectrum that stops short of the harmonics it needs and of a
       garbled table; the transient check.
   * - R36
     - The whole CI took 209 to 294 CPU-minutes, over what a 2-core machine
       finishes within its 120 minutes.
     - serious
     - Each bench within its budget of the plan (oscillator and push benches
       start from their operating point, the pump bench's transients end
       where their measurement ends, the model bench caches its oscillator
       points, the loop run is capped at 46 cycles with fewer probes), and
       the faults aimed at the pump and model benches, whose corner runs
       take a few minutes.
     - The CPU time of every bench and fault rerun from each CI run
       (``scripts/ci_time.py``, ``doc/results/ci-time.md``).
   * - R37
     - The damping spreads from about 1.1 (ff) to 3.6 (ss) at N = 18,
       because the steering pair's gm over Ib follows q / (n k T), so the
       loop settles slowly at tt and ss.
     - serious
     - The split of the spread into its terms found the steering pair in
       triode at ss; the turnaround diodes and their mirrors have three
       times their fins, Icp2 is at 0.9 of its value and the filter
       capacitors at 17.6 pF, which brings zeta to 0.95 to 2.05 over tt, ss
       and ff at both N (``doc/notes/steering-pair-triode-at-ss.md``). The
       window of 0.95 to 1.6 is missed at ss after four recorded attempts
       (``doc/notes/damping-over-corners.md``).
     - zeta, its terms and the settling counts printed by the ``model``
       bench at both N; ``doc/results/damping-terms.md``;
       ``steering_gm_spread`` in ``signoff/pending``.
   * - R38
     - The static phase offset moves with the control voltage, to about
       +-27 ps at tt and +-49 ps at ss at the ends of the control range.
     - serious
     - Open after three recorded attempts.
     - ``static_phase_range``, a row of the ``pumps`` bench at both ends of
       the control range at every corner; listed in ``signoff/pending`` with
       its figures.
   * - R39
     - Pump currents taken from gm_s would hold the damping but make the
       proportional gain follow 1/T.
     - serious
     - Icp2 stays a share of Ib, so the proportional gain holds; Icp1 stays
       a share of Ib as well, because the bias generator has no current that
       follows C Ib / gm_s. The bandwidth rows are met at every corner
       (6.99 to 11.80 MHz, model bench on commit 1514724).
     - ``bandwidth_n10`` and ``bandwidth_n18`` at every corner; the
       bandwidth at -40 and 125 C at tt is not run yet
       (``damping_terms`` in ``signoff/pending``).
   * - R40
     - Temperature explains only part of the damping's spread; the capacitor
       spread and the lock point's place on the steering curve add the rest.
     - serious
     - Split into its terms at each corner and N
       (``scripts/damping_terms.py``): before the change the steering slope
       gave 84 % of the spread between ss and ff at N = 18; after it the
       capacitance, steering slope, band slope and first pump's current
       each give 1.18 to 1.27.
     - ``doc/results/damping-terms.md``, regenerated from the model bench's
       logs.
   * - R41
     - Scaling the first pump's current with the ring would lower the damping
       3.4 times and raise the peaking to 3.6 to 6.4 dB.
     - serious
     - The first pump's bias mirrors keep their fins, so they take a fixed
       share of 1/M of the scaled generator's current, and the filter
       capacitors stay; both pumps stay one cell, the second with its chop
       inputs tied high.
     - ``model`` rows at every corner; the ``model`` and ``loop`` benches
       print Icp1, Icp2, Ib and gm_s.
   * - R42
     - The run-time budgets added up to 204 CPU-minutes against the 180
       ceiling and priced the loop runs too low.
     - serious
     - Loop runs with the 30 ps step and the control preset from the
       oscillator points' parabola, planned from the model's response and
       capped at 100 cycles. The model's slow tail at tt and ff needs 73 to
       100 cycles, so three runs take 19 to 20 CPU-minutes against the 17
       planned, and the whole CI took 162.7 CPU-minutes in the clean-clone
       run of commit 6e85e41 (``doc/notes/loop-run-time.md``).
     - ``run_cpu_s`` and ``cycles`` printed by the ``loop`` bench;
       ``doc/results/ci-time.md``.
   * - R43
     - The bias generator's noise falls only as one over the square root of
       the scale, so a scale of ten alone leaves it above its share.
     - moderate
     - Low-pass filters on the two bias lines that carry most of it, the
       ring loads' gate line and the constant-delay buffers' tail line, with
       a bypass closed while the search runs; the steering lines, which
       carry the control, stay unfiltered.
     - ``random_jitter`` at ss by source and by line (``model`` bench).
   * - S6
     - A filtered bias line that a run starts away from its level in lock
       drifts for microseconds and pulls the loop's phase along, so a
       transistor run with the filters in cannot show lock.
     - moderate
     - The logic holds the filters bypassed (``bias_preset``) in every state
       but LOCKED, so acquisition sees the lines settle within nanoseconds;
       the loop bench starts both sides of each filter at the generator's
       levels and refuses a run whose lines start or drift more than 0.5 mV
       from them (``doc/notes/bias-line-filters.md``).
     - ``loop`` at every corner and N; logic bench check
       ``bias_filters_in_lock_only``. The step into LOCKED, when the filters
       come in, is not simulated at transistor level and is listed in
       ``signoff/pending``.
   * - S7
     - A start-up detector that draws current after start-up adds a large
       share of the unit current to the reference.
     - moderate
     - A start-up cell with one switch that turns fully off once the bias
       has started (``doc/notes/startup-residual-current.md``).
     - ``vco`` rows ``bias_settle`` and ``startup_residual`` at every corner.

Review after the specification's parts were built
-------------------------------------------------

The built design was run again on a clean clone and its loop runs, pending
list and netlists were read, with loop runs outside CI at two crossings. The
CI's run time (R49, R54) and the README (R51) are answered; the other
findings stay open for the work on the ring's frequency over temperature and
supply and on the loop's margins, and each is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R44
     - At ss with passives at -20 % the search finds no band for 2.5 GHz,
       and at ff with passives at +20 % none for 4.5 GHz.
     - serious
     - Open: the drift over temperature and the band steps are to be cured
       first. ``make crossings`` now prints band 0's and band 7's centres
       and the largest step at every crossing, runs the logic's band
       search on each crossing's band table and runs the loop bench at
       ss_rc_low with N = 10 and at ff_rc_high with N = 18; both loop runs
       end in the search's ``search_fail``.
     - ``crossing_band_centres`` and ``crossing_loop`` in
       ``signoff/pending``; ``doc/crossings.md``.
   * - R45
     - A fixed band runs 29.6 % faster at 125 C than at -40 C in band 0.
     - serious
     - Open. ``make drift`` now splits each band's drift into the ring
       current, the swing at speed and the node charge from probed copies
       of stage 0 and the bias generator: the current rises 16.5 % against
       the unit current at band 0 (mirrors at unmatched drain voltages)
       and the constant-delay buffer loses 11 % of its swing at speed
       hot. Five scratch attempts are recorded
       (``doc/notes/drift-current-and-swing-terms.md``); those that cure
       the swing term also lower the frequency gain.
     - ``temperature_drift`` in ``signoff/pending``; ``make drift`` and
       ``doc/results/drift.md``.
   * - R46
     - Pushing is 0.344 %/% at ss against 0.2.
     - serious
     - Open after four recorded attempts (the fourth, share mirrors with regulated drains, in ``doc/notes/pushing-share-mirror-regulation.md``). The push bench prints the ring
       current's excess over the unit current by branch (share mirrors,
       band slices, tails), the load term and the steering pair's drain
       voltage at every corner; diagnosis runs with single branches held
       at matched drain voltages are recorded
       (``doc/notes/pushing-branch-diagnosis.md``).
     - ``pushing`` at every corner; the push bench's ``excess_*``,
       ``load_term`` and ``steering_vds_v`` figures.
   * - R47
     - The loop runs end away from the pump bench's offset and still
       moving, so ``static_phase`` and ``model_agreement`` at ss measure a
       tail.
     - moderate
     - Open.
     - ``model_agreement`` at every corner; ``loop_run_time`` in
       ``signoff/pending``.
   * - R48
     - Several binding rows pass by less than a tenth of their limit.
     - moderate
     - The README's and the datasheet's results tables give each row's
       margin at its worst corner.
     - The results tables, from the clean-clone CI run of commit cdd6fde.
   * - R49
     - The CI took 208.6 CPU-minutes without the flow bench, against 180.
     - serious
     - The planted faults moved to short benches where their rows are real
       limits (the pumps' nominal offset at zero control, the loop model's
       bandwidth at N = 18 without the jitter estimate), the search fault's
       case bounded by cycles, the loop bench's common-mode run at a looser
       tolerance, and the flow routed on M2 to M4
       (``doc/notes/ci-budget-with-sensor.md``).
     - The clean-clone CI runs of commits 725839e and cdd6fde with the flow
       and all four faults: 177.1 and 157.3 CPU-minutes
       (``doc/results/ci-time.md``).
   * - R50
     - Nothing bounds the phase step when the bias filters come in at lock.
     - moderate
     - Open.
     - ``bias_filter_lock_entry`` in ``signoff/pending``.
   * - R51
     - The README put design detail before its block diagram and results,
       with sentences out of date.
     - moderate
     - The README opens with the IP, its block diagram and its results with
       margins; the design's detail is in ``doc/design.md``.
     - Reading of the README.
   * - R52
     - A supply-independent unit current would remove the load term that
       holds ff and tt.
     - serious
     - Open, with R46.
     - ``pushing`` at every corner.
   * - R53
     - Following the loop's tail at ss to 1 ps would take about 125 more
       cycles.
     - serious
     - Open, with R47.
     - ``loop_run_time`` in ``signoff/pending``.
   * - R54
     - Only ``second_pump_bias`` moves a row of the model, and its reruns of
       the model bench cost 28 CPU-minutes.
     - serious
     - The locked rows put the bandwidth and the jitter estimate in the one
       ``model`` bench, so the fault is aimed at the project's row
       ``loopmodel_bandwidth_n18`` of the ``loopmodel`` bench, the same
       decks without the jitter estimate, judged at ff, where the bandwidth
       lies nearest its upper limit.
     - The fault's reruns took 5.4 CPU-minutes in the clean-clone CI runs of
       commits 725839e and cdd6fde and raised the bandwidth to 14.8 to 30.7 MHz.
   * - R55
     - Unequal band steps put the largest near 1.25 to 1.28 cold, where a
       target midway between bands fails the search.
     - serious
     - Open, with R44. The oscillator bench prints the largest step
       (``vco.largest_step``). Slices with equal steps were run and not
       kept, because they move the lock point of 2.5 GHz at ff to band 2's
       centre, where the peaking at N = 10 exceeds 1.5 dB
       (``doc/notes/band-steps.md``); the small step from band 1 to band 2
       at tt, which the search's rise rule can miss, is listed.
     - ``crossing_band_centres`` and ``search_small_step_tt`` in
       ``signoff/pending``; the band search on each crossing's table in
       ``make crossings``.
   * - R56
     - A series cascode under the steering pair would put it in triode at
       ss.
     - serious
     - Open, with R46. The push bench prints the steering pair's drain
       voltage at every corner (0.156 V at ss).
     - ``pushing`` and the model's damping at ss; ``push.steering_vds_v``.
   * - R57
     - Pushing also fails at 125 C with tt and ff transistors, by more at
       tt than at ss; the push bench runs tt at 25 C only.
     - serious
     - Open, with R46.
     - ``pushing`` in ``signoff/pending``.
