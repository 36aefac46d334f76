Design review
=============

The plan was reviewed before design work by reading and calculation. Reviewers worked concrete
cases through it at the worst corner and recomputed its budgets. A second review of the plan
added the cases S1 to S4. Each row names the failing case, its severity, the fix, and the bench
or test that covers it. Where that bench is not built yet, the row says so and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Flicker noise of a thin-oxide input was left out of the ENC budget and alone gave about
       590 e at slow_hot.
     - blocker
     - Thick-oxide PMOS input, 2.0 V pump swing, 40 pF sampler capacitors, budget rebuilt from
       the kit's device noise.
     - ``noise`` bench, one line per source. Tcl tests ``white-190e`` and ``flicker-347e``.
   * - R2
     - The first CDS sample was taken while the Cc plate was still following the preset step,
       so about 890 e of reset noise reached the result.
     - blocker
     - Bypass switch across R for ticks 1 and 2.
     - ``preset`` bench, figure ``leak_fc`` (0.2 pC at tick 0.5, at most 2 fC), row
       ``preset_leak`` at every corner. The ``noise`` bench adds the reset noise times the
       leak fraction of the bypass settling.
   * - R3
     - At vbase = 0.25 V and slow_hot the fold node had 0.135 V, too little for a quiet sink.
     - major
     - vbase 0.30 V, vthr 0.79 V, fold node near 0.19 V, sink budgeted at 0.65 of M1's noise.
     - ``preamp_op`` bench at slow_hot and slow_cold (rows ``headroom`` and
       ``open_loop_gain``). ``linearity`` adds 10, 20 and 40 fC at every corner.
   * - R4
     - After 3.5 pC the charge stored on Cc through R flowed back and held ``pre`` about 30 mV
       high for about 300 ns.
     - major
     - Bypass for one tick after pumping ends, pumping off for the rest of the slot. The trim
       judges firing from the code.
     - ``full_scale`` at tick 7 and tick 7 plus 60 ns at every corner, row
       ``full_scale_target`` (design target 1.8 us) beside the specification's 2.0 us.
   * - R5
     - The detector leakage railed the amplifier in ``.op`` of the integrating state, so a dead
       circuit could pass the noise row.
     - major
     - Switch controls held at DC, a bench-only noiseless 1 GOhm path from ``pre`` to ``in``,
       leakage moved into the Tcl estimate.
     - ``noise`` and ``stability`` print ``pre``, ``in`` and M1's current and give no figure
       when ``pre`` leaves vbase + 0.05 to vbase + 0.44 V or M1 is more than 10 % off.
   * - R6
     - 20 pC left enough charge on ``in`` at a short preset to report code 7 in the next empty
       slot.
     - major
     - ``slot`` stays low for at least 2 us.
     - ``overrange`` bench (20 pC, empty, 0.25 pC with a 2 us reset) at slow_cold and
       fast_cold, rows ``overrange_empty_code``, ``overrange_empty`` and ``overrange_after``.
   * - R7
     - Faults patched into the schematic only would not reach an extracted core, a swap of trim
       bits 0 and 1 passed the step limit, and no bench asked for an eighth quantum.
     - major
     - Core faults go into schematic and layout script together, the trim fault swaps bits 1
       and 2, the logic bench injects 3.6 and 5 pC.
     - Fault ``trim_bits_swapped`` fails ``spec:trim_step``. The other three faults come with
       the drawn core, the model and the logic bench (pending).
   * - R8
     - A reset switch sized for 150 Ohm moved the baseline by about 130 mV, and the sampler on
       ``pre`` during reset cut the phase margin to 26 degrees.
     - major
     - S1 below the stability bound of about 4 kOhm, track off while S1 is closed.
     - ``stability`` in reset at every corner with the real S1. ``preset`` figure
       ``offset_mv`` at tick 2, row ``preset_offset`` at every corner. Mismatch samples come
       with the next corner work (pending).
   * - R9
     - The CPU time of the plan's runs was underestimated, and a trim search over all eight
       codes would take about 5 minutes a sample.
     - minor
     - Successive approximation with bisection at a few codes only.
     - CI prints the time of every bench.
   * - R10
     - The follower's output range moved with corner below the first published range.
     - minor
     - ``out`` is stated as 0.35 to 0.85 V over all corners.
     - ``function`` prints ``out_min_v`` and ``out_max_v`` at each corner, rows ``out_low``
       and ``out_high``.
   * - S1
     - The first quantum could leave after the first CDS sample was committed, when leakage or
       noise carried ``pre`` over threshold late in the slot.
     - major
     - The first quantum may only leave up to tick 15, after which the pump stays off for the
       slot.
     - Sequencer window ``TICK_LAST_FIRE``. Late comparator edges in the logic bench are
       pending with that bench.
   * - S2
     - The follower's noise, sampled once by the ADC, was missing from the ENC budget and would
       add about 270 e.
     - major
     - 80 pF on ``out`` inside the follower, and the follower term added to the ENC estimate
       without CDS or RC weighting.
     - ``noise`` bench, follower line.
   * - S3
     - With bypass opening at tick 2 and the first sample at tick 3, about half of the bypass
       noise power was still on the Cc plate at the first sample.
     - major
     - The clamp stays on for four ticks after bypass opens. The first sample moves to tick 6,
       injection to tick 7 and the second sample to tick 26, keeping T = 4 us.
     - ``noise`` bench, line for the bypass noise left at the first sample.
   * - S4
     - Successive approximation ends on one side of 0.49 pC, so a code up to a whole step away
       could be kept when its neighbour was nearer.
     - major
     - After the search the neighbour on the other side is measured too, and the nearer code is
       kept.
     - Tcl tests ``search-upper-neighbour``, ``search-lower-neighbour`` and
       ``search-unequal-steps``.
