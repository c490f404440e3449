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
       tt, ss and ff. The crossing runs are not done yet.
   * - R2
     - A three-step search against a count of 64 can stop in a band whose reach
       ends below the target (2.5 GHz in band 0 at tt), with no failure raised.
     - serious
     - A fourth window counts the next band up, and the count nearer 64 wins.
     - Not covered yet: the control logic and its bench are not built.
   * - R3
     - Lock judged on window counts accepts an oscillator 1.2 % low and drops a
       true lock on an edge-coincident Gray sample.
     - serious
     - Lock on the running difference of feedback edges and reference cycles.
     - Not covered yet: the control logic and its bench are not built.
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
     - Not covered yet: the fault entries come with the ``model`` and ``pfdcp``
       benches.
   * - R11
     - A dead ring with a self-oscillating ``div2`` gives edges that do not follow
       the band, so the search never fails.
     - moderate
     - ``search_fail`` unless the count falls by half a band step with the band.
     - Not covered yet: the control logic is not built.
   * - R12
     - Recalibration at N = 10 at ff can drive the spine 2.6 times too fast.
     - moderate
     - ``outbuf`` holds both outputs low while ``enable`` is low.
     - ``outbuf`` development bench (outputs stay under 1 mV with ``enable``
       low at five corners). The logic bench check is not built yet.
   * - R13
     - The fastest feedback clock at ff exceeds the 1.25 GHz constraint, and a
       64-cycle count can reach 284.
     - moderate
     - Constrain the feedback clock at 1.2 times the fastest band centre at ff
       over 10, and use a counter of at least 9 bits.
     - Not covered yet: the ``flow`` bench is not built.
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
     - Not covered yet: the ``vco`` bench prints the centres in its log but has
       no row for them, and the search is not built. Listed in
       ``signoff/pending``.
   * - S2
     - The 64 +- 5 window is narrower than half a 1.2 band step, so a target
       midway between two bands fails.
     - serious
     - Accept 64 +- 7; add a logic bench case with the target midway between
       bands 1.2 apart.
     - Not covered yet: the control logic is not built.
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
     - Not covered yet. Listed in ``signoff/pending``.
   * - S5
     - The duty-cycle register is written once per start, so it does not follow
       the output after warm-up.
     - moderate
     - Keep converting with ``swap`` low after zeroing and update DUTY each time.
     - Not covered yet: the SAR logic is not built.
