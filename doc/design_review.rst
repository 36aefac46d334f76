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
     - Bypass switch across R, now straight to the plate for ticks 1 to 3 (D7).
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
     - ``full_scale`` at the clock edge and at the worst phase at every corner, row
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
     - Fault ``trim_bits_swapped`` fails ``spec:trim_step`` on the extracted core (channel
       configuration), and fault ``broken_unit`` fails ``lvs`` (core configuration), both in
       run C. Fault ``quantum_small`` (schematic and layout script) fails ``spec:range_edge``
       through the model bench, and fault ``sequencer_wrap`` fails ``spec:logic``; the ``logic``
       bench injects 3.6 and 5 pC.
   * - R8
     - A reset switch sized for 150 Ohm moved the baseline by about 130 mV, and the sampler on
       ``pre`` during reset cut the phase margin to 26 degrees.
     - major
     - S1 below the stability bound of about 4 kOhm, track off while S1 is closed.
     - ``stability`` in reset at every corner with the real S1. ``preset`` figure
       ``offset_mv`` at tick 2 in the ``baseline`` bench, row ``preset_offset`` at every
       corner and row ``mismatch_preset`` over 10 samples at typ.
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
     - The first quantum may only leave up to tick 17, after which the pump stays off for the
       slot.
     - Sequencer window ``TICK_LAST_FIRE``. The ``logic`` bench crosses the threshold at
       ticks 17.3, 22 and 28.3 and checks that the code stays as it was.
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
     - The clamp stays on for four ticks after bypass opens. With the slot of D4 and D7 the
       first sample is at tick 8, injection at tick 9 and the second sample at tick 28, keeping
       T = 4 us.
     - ``noise`` bench, line for the bypass noise left at the first sample.
   * - S4
     - Successive approximation ends on one side of 0.49 pC, so a code up to a whole step away
       could be kept when its neighbour was nearer.
     - major
     - After the search the neighbour on the other side is measured too, and the nearer code is
       kept.
     - Tcl tests ``search-upper-neighbour``, ``search-lower-neighbour`` and
       ``search-unequal-steps``.

Review of the first landing
---------------------------

The landed channel was read netlist by netlist and run on charges, clock phases and corner
crossings that no bench used. Rows D1 to D13 keep those findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The follower term of the noise estimate (357 e at slow_hot) was mostly the bias block's
       noise, filtered only above about 3 kHz by the follower's 5 pF gate capacitor.
     - major
     - Keeper of about 0.3 GOhm onto 20 pF at the gate of a thick-oxide current source, a
       larger follower.
     - ``noise`` bench, follower line and its own groups at ``out``.
   * - D2
     - Wide devices written as one instance carried the kit's body-network noise, about two
       thirds of M1's and the fold sink's terms.
     - major
     - Wide devices written as the units that would be drawn, with ``m`` and 10 um fingers.
     - ``noise`` bench, lines for M1 and the fold sink. Single-device comparison in
       ``doc/notes.rst``.
   * - D3
     - The fold regulation gave about 200 e through the low output resistance of the sink.
     - major
     - A sink at M1's drain takes 765 uA, and the fold sink carries 100 uA at a much higher
       output resistance. The regulation fell to 36 e in run B.
     - ``noise`` bench, fold regulation line.
   * - D4
     - 178 e of bypass noise was left on the Cc plate at the first sample.
     - major
     - The first sample moves to tick 8, the charge to tick 9 and the second sample to tick 28.
       Bypass then stays closed to tick 4 for the preset case of D7, so the clamp still opens
       four ticks after bypass, and the term fell with the quieter front end (138 e in run B).
     - ``noise`` bench, bypass line.
   * - D5
     - The noise bench's pattern for the fold sink never matched ``xmsink``.
     - minor
     - One group per source in the preamplifier, by device name.
     - Tcl tests ``group-named-devices`` and ``group-case``.
   * - D6
     - Full-scale settling ended one clock edge late, because pumping was known to have ended
       only one edge after the seventh quantum, and the worst injection phase was never run.
     - major
     - The seventh quantum ends the pumping and opens the bypass on its own edge. The bench
       injects at the phase whose crossing just misses a falling edge.
     - ``full_scale`` command bench at every corner, rows ``full_scale_settle`` and
       ``full_scale_target``.
   * - D7
     - The 40 uA output branch alone lifted ``pre``, which set ``preset_leak`` and the crossing
       delay.
     - major
     - A 1 to 1 boost mirror adds current to ``pre`` when the fold rises in an upward slew. The
       preset case was set by the sampler rather than by ``pre``: bypass now goes straight to
       the plate and stays closed for three ticks, and the track switch is three times wider.
       1.2 fC at slow_cold in run B.
     - ``preset`` bench at every corner, row ``preset_leak``.
   * - D8
     - Only the main loop's stability was shown, and the two-port reading was checked on a toy
       alone.
     - major
     - The fold regulation loop is read at ``fold`` and ``cascode_n``, and ``stability`` is
       the smallest margin of the four loops. Both readings are checked against a double
       injection at a series probe on loops of known answer.
     - ``stability`` bench at every corner. Tcl tests ``loop-two-port`` and
       ``loop-two-node``.
   * - D9
     - ``benches/discriminator.sp`` ran in no configuration.
     - minor
     - Removed. The discriminator is judged in the channel by ``trim_dac`` and ``trim`` on the
       extracted core. Its hysteresis and resolving time are no longer printed by any bench.
     - ``trim_dac`` and ``trim``.
   * - D10
     - CI took 52 minutes, three quarters of it the trim search by bisection.
     - major
     - Firing charges from slow ramps of test charge, four runs a sample.
     - ``trim`` bench, CPU time printed by ``scripts/bench_times.py``, sum in
       ``doc/budgets.rst``.
   * - D11
     - After a large charge arriving late in the clock period the residual error grew with
       the number of quanta.
     - major
     - The cause was charge lost from ``in`` by the integration while the amplifier is
       saturated, not the sampler (``doc/notes.rst``). The benches that saturate the
       amplifier run at ``reltol=1e-4``.
     - ``function`` bench, slots 3, 5, 7 and 9 at 60 ns into the clock period, at every
       corner.
   * - D12
     - ff and sf at 1.08 V and 60 C took ``out`` below 0.35 V.
     - minor
     - A longer and wider follower.
     - ``follower`` bench, rows ``out_low`` and ``out_high`` at both ends of supply and
       temperature at every corner.
   * - D13
     - The planted trim fault edited the core's schematic, which the benches no longer read
       once the core is extracted.
     - major
     - The fault swaps trim bits 1 and 2 on the core's instance in the channel, which stays
       schematic.
     - Fault ``trim_bits_swapped``, row ``trim_step``.
   * - V1
     - The noise levers that cost nothing left about 490 e, 2 % inside the row.
     - major
     - Drain sink at M1's drain, keeper filter on the follower's bias, wide devices as drawn
       units (D1 to D3).
     - ``noise`` bench at slow_hot, row ``enc``.
   * - V2
     - The bypass tick after the seventh quantum came one edge late.
     - major
     - As D6.
     - ``full_scale`` bench at its worst phase.
   * - V3
     - The trim fault no longer reached the extracted core.
     - major
     - As D13.
     - Fault ``trim_bits_swapped``.
   * - V4
     - The model takes its quanta from the same extracted core as the transistors, so a
       quantum built 3 % small moves both alike and the agreement does not see it.
     - major
     - The model bench also prints the largest step of the model's transfer at a range edge
       against the mean quantum.
     - Row ``range_edge`` (4.4 fC at typ) and fault ``quantum_small``, planted in the pump's
       schematic and in the layout script, with ``make layout`` as its build.
   * - V5
     - The new items of the last issue would have taken CI well past 30 minutes.
     - major
     - Wide devices with ``m``, trim by ramps, short benches for the crossings, and a model
       bench with three channel slots and block benches of seconds.
     - CPU time of every bench printed by ``scripts/bench_times.py``, sum in
       ``doc/budgets.rst``.

Review of the drawing and hole-collection plans
-----------------------------------------------

The third landing was run whole in a clean clone and tried on slowly delivered charge, held-out
phases and back-to-back slots, and the plans for drawing the remaining blocks and for hole
collection were reviewed by reading and calculation. Rows T1 to T6 and P1 to P5 keep those
findings. P1 to P4 belong to the hole mode, and their rows name the tests that it brought.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Charge arriving slower than one quantum a period was left on Cf once a burst ended,
       the code came out a quantum low and ``ovf`` stayed low.
     - major
     - The pump is armed again after the bypass tick of each burst while the tick allows a
       quantum, and ``ovf`` takes the sampled comparator at the second sample at any code.
     - ``slow_charge`` bench (1.2 pC over 1.5 us, 2.05 pC over 0.9 us, 3.2 pC over 0.3 us) at
       every corner, rows ``slow_charge_code``, ``slow_charge_ovf`` and
       ``slow_charge_residual`` (35 fC). Logic case ``slow_charge``, which also holds a charge
       still arriving after tick 17 to code 1 with ``ovf`` set.
   * - T2
     - 1.196 mW against 1.2 mW left no room for layout or for the second comparator.
     - major
     - Drain sink from 765 to 725 uA through its reference diode (XMdrain_ref 5.2 um).
     - Row ``power_margin`` (1.17 mW at typ) on the ``power`` bench, with ``enc`` and
       ``full_scale_target`` unchanged as rows.
   * - T3
     - The model's follower slew was the gate feedthrough, its CIN a design value, and no
       compared charge left ``out`` slewing at the read.
     - minor
     - Slew fitted to the 30 % to 70 % time of a large step, CIN from the ratio of the moves
       of ``in`` and ``pre`` under a test current, and three effects that the late charge showed
       (pre pulled toward the plate while tracking, the follower's gate feedthrough, and the
       share of ``out`` that reaches the held ``s``).
     - Row ``model`` with a fourth charge, 0.40 pC at tick 23.5. Tcl tests ``slew-*``.
   * - T4
     - A sequencer that took ``ovf`` from ``comp`` instead of the falling-edge sample passed
       the logic bench.
     - minor
     - A case where the comparator rises between the falling edge and the second sample.
     - Logic case ``ovf_sampled``. Both this mutant and a sequencer without the T1 re-arm were
       run against the bench once and failed it (6 checks each).
   * - T5
     - The preamplifier extracted finger by finger multiplies the CPU time of every channel
       bench.
     - major
     - The channel's benches simulate each drawn block from Magic's extraction with its
       fingers merged into the schematic's devices (``tcl/merge.tcl``, ``make merged``), with
       every extracted capacitor kept. signoff matches that netlist against the schematic.
     - ``pex`` of the channel configuration. Tcl tests ``merge-*``. The comparison with Magic's
       own netlist is in the design notes.
   * - T6
     - ``make function`` in a fresh clone stopped because nothing built the core's layout.
     - major
     - ``function``, ``bench`` and ``signoff`` build the layout and the merged netlists first.
     - ``make function`` in a fresh clone.
   * - P1
     - A polarity change at the start of a 2 us reset leaves the references short, and the
       pump plates all flip at once.
     - major
     - A polarity change is a sequence: ``holes``, the trim code, vbase, vthr, vclamp and the
       rest level of ``cal`` are set with ``slot`` low, and ``slot`` stays low for at least
       8 us after them (datasheet, polarity change).
     - ``polarity`` bench: six slots on the whole channel, a change to holes and back, each in
       one slot low with the references on the board's sources, rows ``polarity_code`` and
       ``polarity_residual`` on the first slot after each change.
   * - P2
     - A second comparator with its own bias breaks the power row, and an unbiased second
       stage can float.
     - major
     - One steered 5 uA bias, the idle second stage parked at its off rail, room made by T2.
     - Rows ``power``, ``power_margin``, ``power_holes`` and ``power_margin_holes`` at typ.
   * - P3
     - Every main row repeated in hole mode adds about 140 CPU minutes.
     - major
     - CI runs the hole rows that depend on polarity at their binding corners, about 60 CPU
       minutes. The rest is a make target with recorded results.
     - The ``_holes`` rows of the channel configuration, ``make holes`` (every hole row at every
       corner, ``sweeps/holes.toml``) and its record ``doc/records/holes.md``, and the CPU of
       each in the budgets.
   * - P4
     - A combinational polarity makes ``pump`` unknown in the reset test.
     - minor
     - ``holes`` registered on a flop that ``rst_n`` clears, loaded only while ``slot`` is low.
     - Reset test with ``holes`` unknown, low and high through a reset (row ``logic_reset``,
       no unknown output). Logic case ``polarity_change`` checks ``pump`` against the
       thermometer code XOR the registered polarity on every edge.
   * - P5
     - The follower's bias copy was read as 0.625 uA.
     - rejected
     - None. The copy gives about 1 uA, as designed.
     - ``bias`` bench of the drawn bias block, copy ``bp_fol`` at every corner over 10 mismatch
       samples (row ``bias_copies``).
   * - F1
     - From cold supplies with ``rst_n`` low, the holds behind the keepers took milliseconds
       (``bp_filt`` about 0.2 s), and every slot in the first 40 us after ``rst_n`` rose coded 7
       with ``ovf``. Every bench started from a DC operating point, which hid it.
     - major
     - A settle switch beside each keeper (``load_gate``, ``target``, ``sink_gate``,
       ``fold_gate``, ``bp_filt``) ties the held gate to its reference while ``rst_n`` is low,
       driven by the ``rst_n`` receiver. The datasheet's power-up sequence holds ``rst_n`` low
       for at least 30 us after the supplies.
     - ``startup`` bench from zero supplies, rows ``startup_code`` and ``startup_residual`` at
       every corner. With the switches held open, the same bench at typ coded 7 with ``ovf`` in
       all three slots (design notes).
   * - F2
     - The whole ``.ci/run`` took 334 CPU minutes and would not finish within CI's 120 minutes
       on two cores.
     - major
     - The trim search, linearity, preset and baseline run on the analog part behind its own
       phase drivers, the trim ramps of a sample in one ngspice session, and the clock only in
       decks with logic. Each configuration prints its CPU.
     - ``.ci/run``'s CPU and each bench's time on 8 cores (run I, 102 CPU minutes, 18 minutes)
       and held to two cores (run J, 70 minutes), in the budgets.
   * - F3
     - The extracted preamplifier's phase margin is 46.3 degrees against 45, and its headroom
       30.96 mV against 30.
     - minor
     - None now. The hole mode holds both rows at its own operating point, and the M1 array's
       capacitance on ``m1_drain`` is the first lever.
     - Rows ``stability`` and ``headroom``, and ``stability_holes`` and ``headroom_holes`` at the
       hole operating point.
   * - F4
     - Crossed-corner stability came from the schematic preamplifier. Drawn, the reset loop fails
       45 deg at ff and sf with 1.08 V and 60 C.
     - minor
     - Documents narrowed.
     - No bench at the crossings. Rows ``stability`` and ``stability_holes`` at the locked corners.
   * - Q1
     - Run H with every measured lever still left about 220 CPU minutes, before the start-up and
       hole rows.
     - major
     - The budget is 240 CPU minutes and 30 minutes on 8 cores for the whole ``.ci/run``, with
       the start-up rows in it. Start-up runs end at their third read.
     - ``.ci/run``'s CPU in runs I and J, and the budgets.
   * - Q2
     - A power-up time given as a maximum allows a release before ``bp_filt`` has settled, and
       the keeper then holds ``out`` near 0 V.
     - major
     - The datasheet states a minimum, 30 us after the supplies, set by the 1 uA that
       discharges ``bp_filt``.
     - ``startup`` releases ``rst_n`` exactly at the minimum at every corner and prints how far
       ``bp_filt`` moves after the release.
   * - Q3
     - With the clock stopped during reset, a registered polarity is never loaded before the
       first slot, and a hole charge codes 7 with ``ovf``.
     - major
     - The power-up sequence runs the clock with ``slot`` low for at least 2 us after ``rst_n``
       rises, and the sequencer starts no slot until the polarity flop has loaded on a clock
       edge with ``slot`` low.
     - ``startup_holes`` bench from zero supplies with 0.6 pC of holes in its first slot (rows
       ``startup_code_holes`` and ``startup_residual_holes``). Logic case
       ``slot_before_first_edge``, and the planted fault ``polarity_before_load``, which lets
       that slot start and is caught by the ``logic`` row.
