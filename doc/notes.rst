Design notes
============

Failures met while the first cut of the channel was built, each with its cause and fix.

Sequencer bits reversed in co-simulation
----------------------------------------

The first d_cosim run held every switch in its reset state while the clock ran. d_cosim maps
the first node of a port list to the highest bit of the Verilog vector, so the clock went to the
comparator input. The channel now lists both vectors from the highest bit down, and the wrapper
names the order in its port comments.

Comparisons in ngspice control scripts
--------------------------------------

The first function run simulated all ten slots and then printed no figure. Inside ``.control``,
``>`` and ``<`` in ``let`` and ``if`` are taken as output redirection, and an indexed vector
cannot be expanded inside ``echo``. Every bench now uses ``gt``, ``lt`` and ``ne``, and copies an
indexed value to a scalar before printing it.

Floating code loads in front-end benches
----------------------------------------

The trim DAC bench failed its operating point with a singular matrix on ``code0``. The board
file carried the 1 pF loads of the code pins, which only the whole channel drives. The loads
moved into ``benches/channel_board.spice``, which places the channel with its logic.

Run time of the whole channel
-----------------------------

The first whole-channel netlist took about 9.5 minutes for the ten slots of the function bench
and about 20 s for each trim trial, which put the trim search at over 300 CPU minutes for its 32
samples. Almost all of the time is spent evaluating the PSP models, so the count of devices
sets it. The logic's drivers and receivers became the kit's inverters in place of buffers, with
the polarity restored in the bridges, and the pump's break-before-make driver went from 20 to 10
transistors. The lighter driver relies on the order in which its level shifter moves (the side
pulled down moves first) rather than on an interlock. The quanta bench at typ, nominal sample, showed
no loss: the charge drawn from vph per edge fell from 518 to 491 fC, so the old driver's crowbar was larger.

The co-simulated logic cannot be restarted inside one ngspice session, so each trim trial is an
ngspice run of its own. The cost is the parse time of about 1.5 s a trial.

Operating point of the co-simulated logic
-----------------------------------------

The first trim trials started with ``in`` near 0.1 V, and the reset had not brought it back by
the time the slot began. d_cosim holds every output low at the operating point, before the
logic runs, so the operating point was found with the preamplifier out of reset and ``in``
floating. The phases that must be asserted at the operating point (reset, park, clamp) now
leave the d_cosim wrapper inverted and are inverted back in the netlist, so the operating point
is the reset state.

Output drive of the preamplifier into the sampler
-------------------------------------------------

The plan drives the sampler's 12.5 kOhm resistor and, during bypass, its 40 pF directly from
``pre``, whose only upward drive is the 40 uA output branch. A step of 0.5 V at ``pre`` already
draws 40 uA into the resistor, so ``pre`` rises only as fast as the Cc plate follows it. The
trim trials were first cut to read the code at tick 10.5 and then saw no firing at all, because
``pre`` needed about 1 us to cross the threshold. The trim trial reads the code at tick 15.5,
after the last edge that may send a first quantum. The same limit
sets the full-scale settling (1.8 to 1.9 us at typical, against the design target of 1.8 us) and
the 0.2 pC preset case of the review, where the bypass tick cannot charge the plate in time
(11 fC moved against 2 fC in the preset bench at typ, and up to 39 fC over corners in run A of
the README). Parking the plate at vdd, so that the bypass tick only sinks current,
was tried and made it worse in the preset bench at typ (126 mV off vbase at tick 2, 15 fC moved), because ``pre`` is then
thrown to the top rail and recovers slowly, so the park level stays at vbase. The fix is more
upward drive at ``pre`` (a larger output branch, or a class AB output), paid for in the power
budget.

Gate current in the preamplifier's bias filters
-----------------------------------------------

The fold sink and the PMOS load take their gates through filters of about 2 GOhm, so that the
bias pins' noise stays out of the 890 uA sink and the 40 uA load. A thin-oxide sink of 3200 um
width draws about 0.4 nA of gate current, and a thin-oxide load leaked enough to run at 10 uA in
place of 40 uA. Both are thick-oxide devices now, and the sink gate is refreshed on a 20 pF
capacitor during reset, because no kit resistor gives the RC that a plain filter would need.

Headroom at the slow corners
----------------------------

The plan's swing budget takes 4 Ut for a cascode in weak inversion. The kit's own saturation
voltage for these devices at slow_hot is 0.125 to 0.135 V, so a stack of four devices with
0.55 V of swing and 30 mV of margin each needs about 1.17 V, more than 1.08 V. The shortfall
was put at the top of the swing, where no gain is required: ``preamp_op`` gives -33 mV at
slow_hot and -4 mV at slow_cold in run A of the README, on the PMOS cascode at ``pre`` = vbase + 0.55 V, with at least
79.6 dB of gain from vbase to vbase + 0.44 V at every corner. The headroom row stays open.

Kickback of the sampler after saturation
----------------------------------------

With the sampler on ``pre``, ``pre`` sits 45 to 55 mV above its final value 100 ns after the last
quantum of a saturating charge, where the review estimated 30 mV. The Cc plate charged toward
the rail returns through about 1.8 kOhm of closed-loop output resistance, which M1's gm and the
feedback factor set. The bypass tick after pumping removes it, but near the threshold the
comparator can see it at the next falling edge. No bench has shown an extra quantum from it yet.

Charge lost by the integration method
-------------------------------------

The first whole run failed every slot-based bench at fast_cold: ``pre`` sat 219 mV above vbase
at tick 2, codes came out wrong, and the linearity bench saw the pump fire inside the first
range. Probing the release of the preset showed the switches in the right order and no current
through S1, yet about 210 fC left ``in`` in the 500 ns after release. The same deck gave the right
baseline with a 1 ns output step and the wrong one with 2 ns or 20 ns, and tighter ``reltol`` or
``chgtol`` did not help. The trapezoidal rule does not conserve the charge of the kit's nonlinear
device capacitances over the long steps that follow a fast edge, and ``in`` has no DC path to
restore it. Every run now uses ``method=gear``, which gave the right baseline at the 20 ns step
for about 20 % more time.

Two quanta on one clock edge
----------------------------

With gear integration, the function bench reported one extra quantum at typ and at slow_cold,
in the range that needs two quanta. The trace showed two pump bits rising on the same clock
edge. The receiver bridge had a band between its two thresholds in which it reads unknown, and
when a time point fell inside that band on a clock edge, the logic saw 0 to X and X to 1 as two
rising edges and shifted the pump register twice. The bridge now has a single threshold at half
the supply, as a real input buffer does.

The failures below were met while the noise and the corners were closed and the core was drawn.
Their figures come from single benches run with ``signoff sim``, or from a copy of a bench's deck
with more nodes saved, on the commit named in each note, unless a run of the README is named.

Residual error at a late injection phase
----------------------------------------

The function bench at slow_cold on commit 12fa489, with the charges of slots 3, 5, 7 and 9
arriving 60 ns into the clock period, gave errors of 3.2, 6.8, 9.7 and 11.4 fC, where the slots at the clock edge
gave 1.3 to 4.2 fC. ``pre`` itself, not the sampler, carried the difference: at tick 27 the
late slot of 3.33 pC sat 7.1 mV above the same charge at the edge, while ``in`` had returned to
within 0.3 uV. The charge on ``in`` had changed while the amplifier was saturated, and it did so
in the simulator. With ``chgtol=1e-16`` the difference at the plate fell to 1.3 mV, with ``reltol=1e-4`` to
2.2 mV, and with 5 ns steps and ``reltol=1e-5`` to 1.26 mV, which is the physical part. The
function and over-range benches, whose charges saturate the amplifier, run at ``reltol=1e-4``
for about a third more time. The other benches never saturate the amplifier before their
figure is taken.

Bypass through the track switch
-------------------------------

We first took the same error for the sampler plate, dragged to the rail while ``pre`` is
saturated and then returned through the small track switch during the bypass tick. Moving the
bypass switch to the plate did not change the error (7.0 mV against 7.1 mV), so the bypass stays
across the resistor alone.

Quantum of the extracted core
-----------------------------

The first extraction of the drawn core (commit 2a30d59) gave a mean quantum of 441.9 fC, 1 % above the 437.4 fC
of the schematic, because the wiring of each bottom plate couples to the ``in`` plate above it.
The function bench counts every quantum as 0.4375 pC, so the error would have grown by 4.4 fC
with each code. The half-quantum unit went from 8.485 um to 8.445 um in the schematic and the
layout script together, which gives 437.5 to 437.9 fC on the extracted core at typ.

Trim trials by ramp
-------------------

A trim trial was one slot of the whole channel, and the bisection took 20 to 27 of them, about
270 CPU minutes for the 32 samples of a whole run. The firing charge is now read from one slow
ramp of test charge through Cinj: a fast part to the low end of a bracket, then 0.05 fC/ns over
codes 0 and 7 and 0.01 fC/ns over the two codes on either side of 0.49 pC. The time at which
the comparator output crosses 0.5 V gives the charge. A sample takes four ramps and about
80 s on commit f65b7c0 and about 115 s with the extracted core in run B. ngspice's ``stop when`` was tried to end each ramp at the crossing, but it reported
"Too many iterations without convergence" on interrupting the co-simulated run, and a run that
prints that is refused, so each ramp runs to its end.

Full-scale settling ends on a clock edge
----------------------------------------

The sequencer learnt that pumping had ended only one edge after the seventh quantum, so the
bypass tick, and with it the settling, started 200 ns late for every full-scale charge. The
seventh quantum now ends the pumping on its own edge and opens the bypass there. The full-scale
bench finds the crossing delay at the clock edge and injects a second charge so that its
crossing lands 5 ns after a falling edge, the worst phase: 1.75 us at typ and 1.77 us at
slow_hot on commit f65b7c0, and 1.82 us at fast_cold in run B, against the design target of
1.8 us.

The last 16 ns at fast_cold were the downward slew of ``pre`` after the seventh quantum, when
the bypass tick drags the 40 pF plate down with it at the fold sink's current less the output
branch's. We tried three things. The first dates from the sampler work above, and the other two
changed the fold sink on commit 2be3311 and ran ``signoff sim`` on single benches:

- Parking the plate at vdd, so that the bypass tick only sinks current, made the preset worse
  (126 mV off vbase at tick 2 and 15 fC moved in the preset bench at typ).
- The fold sink at 115 uA (XMsink m = 30) settled in 1.748 us at fast_cold but took the power at
  typ to 1.2007 mW, over the specification's 1.2 mW.
- The fold sink at 111 uA (m = 29) settles in 1.749 us at fast_cold with 1.196 mW at typ. The
  headroom stays at 31.0 mV at slow_hot, the smallest phase margin at 54.0 degrees and the ENC
  estimate at 411.3 e at slow_hot. This is the design now, and run F gives 1.75 to 1.76 us at
  the worst phase over the four corners.

Wiring of the drawn core
------------------------

Layout failures met while the core script was written:

- Magic's ``move to`` places a cell's bounding-box corner, not its origin. The box started
  0.85 um left of the origin, about one spine pitch, so every connection from the core landed
  on the next spine and the first extraction showed the NMOS bulks on vdd and bn shorted to
  vss. Instances are now placed by the bounding box read back from each cell.
- With a gate contact at the bottom only, the kit's MOS generator draws the guard ring nearer
  the far end of the gate, which gave 55 pSD.i and 110 pSD.j errors. Gate contacts are drawn at
  both ends.
- A lone gate contact on a 0.13 um single-finger device has less Metal1 than M1.d allows. A
  0.44 um by 0.21 um Metal1 pad is added on both gate contacts.
- The Metal2 pad of the gate and the source and drain pads were 0.17 um apart against M2.b's
  0.21 um. The source and drain vias were raised by 45 nm with the exact via enclosures.
- The 0.3 um trim inverters leave no room for vias between their gate contacts (V1.b, M1.b).
  They are drawn without a ring, with source and drain taken out sideways on Metal1.
- The kit's ``via5_draw`` refused every TopVia1, because it reads the box in internal units and
  fails under ``units microns``. TopVia1 is painted directly.
- The first planted layout fault dropped the via of every unit rather than of one, and was
  caught on a trial extraction. The committed patch removes exactly one unit's via stack.

Bias noise at the follower
--------------------------

The follower's 5 pF gate capacitor filtered the bias block's noise only above about 3 kHz, and
the ADC samples ``out`` once, so the follower term of the noise estimate was 357 e at slow_hot
in run A, about 290 e of it from the bias block. The gate of the follower's current source now goes
through a keeper of about 0.3 GOhm onto 20 pF, a corner near 30 Hz, and the bias block's share
at ``out`` is below 1 e (commit 010e91c). A thin-oxide source leaks about 1 pA/um2 of gate current at 0.5 V, which
would move its gate by tens of mV across the keeper, so the source and its diode are thick
oxide. Their higher threshold leaves ``bp_fol`` only 0.18 V at 1.08 V, -20 C, ss, against 0.19 V
of saturation voltage in its bias copy, which now sinks 1 uA.

Output range and settling of the follower
-----------------------------------------

The 80 um by 1 um follower put ``out`` at 0.321 V at ff, 1.08 V, 60 C and at 0.344 V at sf,
1.08 V, 60 C, below the 0.35 V of the stated range. The follower is now twelve units of 10 um
by 4 um at 20 uA, which gives 0.38 to 0.83 V on the follower bench over every locked corner at
both ends of supply and temperature, and 0.42 to 0.80 V at sf and fs (run X below). The noise sampled at
``out`` is set by its capacitance: 160 pF gave 118 e and 80 pF gives 146 e at slow_hot (148 e in
run B). At 20 uA
the follower settles to 0.1 % in about 3 us with 80 pF and 4 to 7 us with 160 pF, against the
plan's 400 ns. With 160 pF the typ residual error grew from 1.8 to 7.2 fC, because ``out`` is
read 4 us after the charge, so we keep 80 pF. The 400 ns target needs about 60 to 80 uA, which
the power budget does not hold, and it stays unmet.

Body-network noise of wide devices
----------------------------------

M1 and the fold sink, written as single instances of 300 and 320 fingers, put their whole body
network in one resistor. One ``sg13_hv_pmos`` of 3000 um by 0.45 um at 850 uA, ss, 60 C, gave
24.2 pA/rtHz of drain noise at 100 kHz as one instance, 19.4 pA/rtHz as ``m`` = 30 units of
10 fingers, and 19.4 pA/rtHz as 30 separate instances (188 to 189 pA/rtHz at 1 kHz in all three).
Every wide device of the preamplifier is now written as 10 um-finger units with ``m``. Note that
``[ids]`` of a device with ``m`` reports the total current, which the benches' M1 checks rely on.

Noise of the fold regulation
----------------------------

The 890 uA fold sink sat 11 mV out of triode with 2.1 kOhm of output resistance, so the noise of
the regulation amplifier reached ``pre`` at about 200 e. A separate sink at M1's drain now takes
780 uA, with its own reference and held gate, and the fold sink carries 80 uA at about 25 kOhm.
The regulation fell to about 29 e, and the front end at slow_hot from 472 e to 317 e on commit
ad5de9d. With the fold sink later raised to 100 uA for the downward slew of ``pre`` they are
36 e and 326 e in run B.

PMOS cascode in triode at the top of the swing
----------------------------------------------

Two weak-inversion PMOS devices need at least 0.30 V at slow_hot, because the kit's saturation
voltage never drops below about 0.12 V at 60 C, and the swing leaves 0.23 V above ``pre``. The
PMOS cascode and its bias are removed and the load drives ``pre`` directly, with 77 dB of gain
at slow_hot. Without the cascode ``pre`` couples onto the held ``load_gate`` through the load's
gate-drain capacitance, so the loop gain at 1 kHz in the integrating state fell from 331 to 58.

Reset-loop margin after the sink split
--------------------------------------

The low current in the PMOS cascode and the wide sinks put poles at the fold and at M1's drain
near the 55 MHz crossover, and the margin in reset fell to 43 degrees. A narrow, long drain
sink, a 1 um fold sink and a smaller cascode brought it back to 56 to 58 degrees.

Operating point lost with a second held gate
--------------------------------------------

A PMOS hold switch and keeper copied onto the fold sink's gate made gmin and source stepping fail
at slow_cold, and the solver fell back to a railed transient operating point. An NMOS hold and
keeper converge directly. A wire load left on the removed cascode node gave the same symptom.

Boost overshoot
---------------

The boost mirror adds current to ``pre`` when the fold rises above its target during an upward
slew. At a ratio of 1 to 10 it overshot ``pre`` by 0.1 V on a 0.5 pC step, enough to fire the
discriminator below threshold. At 1 to 1 the overshoot is under 3 mV and the rise to 0.75 V
takes 17 to 19 ns at every corner, against 36 ns before.

Channel power above 1.2 mW
--------------------------

The bias block feeds ``bp`` with 5.18 uA rather than 5 uA, so the drain sink first took 845 uA
in the channel and the total reached 1.245 mW. One unit fewer in the drain sink gives 1.187 mW.

Preset leak through the track switch
------------------------------------

The preset bench (0.2 pC at tick 0.5) moved the CDS result by up to 40 fC at slow_cold on
commit ad5de9d before the sampler change. ``pre``
itself recovered within about 50 ns, but the Cc plate charged through the minimum track switch,
whose resistance at mid-rail at slow_cold is several times R, and was still 82 mV short when
bypass opened. We moved the bypass switch to the plate (13.9 fC), kept bypass closed for a second
tick (5.1 fC), widened the track switch three times (3.0 fC) and kept bypass closed for a third
tick (1.2 fC), all at slow_cold. The clamp now opens four ticks after bypass, which raises the
bypass noise left at the first sample.

Crossed corners
---------------

Each block's shortest benches ran once outside CI at eight crossings that the specification's
ranges allow, from a configuration kept outside the project, on commit 97f9cac with the core
extracted and the other blocks as schematics (run X). The locked corners are unchanged.

.. list-table::
   :header-rows: 1

   * - Crossing
     - headroom (mV)
     - stability, schematic preamplifier (deg)
     - preset leak (fC)
     - baseline (mV)
     - trim step (fC)
     - quanta (%)
     - out (V)
   * - ff, 1.08 V, 60 C, res bcs
     - 5.0
     - 52.5
     - 0.26
     - 8.5
     - 13.5
     - 0.098
     - 0.383 to 0.684
   * - ss, 1.32 V, -20 C, res wcs
     - 45.1
     - 56.3
     - 0.11
     - 9.7
     - 9.5
     - 0.098
     - 0.531 to 0.832
   * - sf, 1.08 V, 60 C
     - 5.8
     - 50.2
     - 0.39
     - 6.4
     - 12.7
     - 0.098
     - 0.417 to 0.718
   * - sf, 1.32 V, -20 C
     - 34.7
     - 53.4
     - 0.10
     - 11.0
     - 9.6
     - 0.098
     - 0.457 to 0.758
   * - fs, 1.08 V, 60 C
     - 27.1
     - 54.8
     - 0.40
     - 7.2
     - 13.4
     - 0.098
     - 0.459 to 0.760
   * - fs, 1.32 V, -20 C
     - 37.1
     - 56.7
     - 0.11
     - 11.1
     - 10.2
     - 0.098
     - 0.498 to 0.799
   * - ss, 1.08 V, 60 C, res bcs
     - 16.4
     - 54.2
     - 0.74
     - 5.9
     - 12.6
     - 0.098
     - 0.492 to 0.793
   * - ff, 1.32 V, -20 C, res wcs
     - 50.6
     - 54.8
     - 0.11
     - 12.5
     - 10.4
     - 0.098
     - 0.423 to 0.724

In run X every crossing held every row except the headroom of the preamplifier, which fell to 5.0 mV
at ff and 5.8 mV at sf at 1.08 V and 60 C, 16.4 mV at ss with the resistors at bcs and 27.1 mV at fs
at 1.08 V and 60 C, against the project's 30 mV at the slow corners. The fold target is a resistor
carrying a mirrored current, so it follows the resistor corner and not the saturation voltages of
the fold sink and the NMOS cascode that share the 0.3 V under ``pre``. The gain from vbase to
vbase + 0.44 V stays at least 73.8 dB there. It is listed as ``crossing_headroom`` in
``signoff/pending``, with the attempts on a better target at the end of these notes. The stability
column is that of the schematic preamplifier. The drawn preamplifier's wiring costs the reset loop
margin (Reset-loop margin of the drawn preamplifier, below): measured outside CI by double injection
on the drawn preamplifier, extracted, in preset and with the other blocks extracted around it, that
loop's phase margin fails the 45 deg stability row at ff and at sf with 1.08 V and 60 C in both
polarities, and holds at the four locked corners. The stability bench first reported margins a turn
high at sf, because ``cph`` unwraps from the low end. The phase is now brought into the turn below
zero before the margin is taken.

Model of the channel
--------------------

The model bench measures its parameters on block benches at the corner: the seven quanta on
the extracted core, the threshold on ``pre`` at each trim code (a rising DC sweep, so a
hysteresis would be taken on the side that fires) and the comparator's delay, the
preamplifier's gain, settling and slew on the whole front end with its switches driven from the
bench, the sampler's divider, RC and pedestal, and the follower's transfer through three
points, its time constant and its rising slew. Failures met while it was built:

- The model's slot driver started its clock low, so the clock first rose at 100 ns where the
  channel benches' clock rises at 0 ns, and every charge arrived 100 ns into tick 9. The
  sequencer's testbench showed the first quantum one tick late. The driver's clock now starts
  high.
- A vector named ``code0`` made with ``let`` in the channel deck shadowed the node ``code0``,
  so the next ``meas ... v(code0)`` read the scalar and failed. The deck's vectors are now named
  ``slot_code``.
- Measures made in a DC analysis are not visible once a transient has made a new plot, so the
  follower deck echoes its DC points before the transient and the comparator's delay runs in a
  deck of its own.
- The first cut took 2.5 CPU minutes in the block benches alone, most of it in the eight
  threshold sweeps at 0.25 mV steps over 0.4 V. The sweeps now cover 0.65 to 0.95 V at 0.5 mV,
  which ngspice's interpolation resolves well below 1 fC, and the transistor channel runs
  three slots (dark, 1.60 pC and 3.30 pC).
- The first block decks drove the supply, the references and ``pre`` from ideal sources and
  biased the discriminator from an ideal 5 uA. They now take the board's source resistances and
  decoupling, ``pre`` through 50 Ohm, and the discriminator's bias from the bias block, as in
  the channel. The agreement moved from 0.24 % to 0.28 % at typ (``signoff sim`` of the model
  bench on the change).

Charge delivered slower than the pump
-------------------------------------

Charge that arrives at less than one quantum a clock period ended a burst early: once the
comparator was low at a falling edge the pump stayed off for the slot, and the charge still
arriving stayed on Cf. A constant current over 1 to 2 us from tick 9 gave a code one quantum low,
a residual beyond the 0.44 pC range and ``ovf`` low. The sequencer now waits out the bypass tick
after a burst and arms the pump again until tick 17, and ``ovf`` takes the sampled comparator at
tick 28 at any code. The ``slow_charge`` bench and the logic case of the same name hold it.

Power margin
------------

1.196 mW against the 1.2 mW row left no room for the wiring or for the second comparator of the
hole mode. XMdrain_ref went from 4.9 to 5.2 um, so the drain sink runs at 145 times its 5 uA
reference, about 725 uA against 765 uA. ``signoff sim`` of ``power`` at typ on the schematic gave
1.141 mW, and ``noise`` at slow_hot 414.5 e. With every block drawn, run H gives 1.144 mW,
424.6 e, and 1.762 us for ``full_scale`` at slow_cold against the 1.8 us target.

A late charge in the model
--------------------------

The compared charge at tick 23.5 leaves ``out`` still rising at the read. The model first missed
it by 8 %: the follower's slew had been taken from the largest dV/dt after a step, which is the
gate feedthrough. With the slew fitted to the late part of a large step the miss was 1.19 %, and
the rest came from three effects that only a late charge shows: ``pre`` pulled toward the plate
while tracking, the gate feedthrough of the follower, and the share of ``out`` that reaches the
held ``s``. ``signoff sim`` of ``model`` at typ on the schematic then gave 0.26 %.

Drawing the rest of the channel
-------------------------------

Layout failures met while the preamplifier, sampler, follower and bias were drawn:

- The kit's MIM generator draws no plate over 30 um, and MIM.g allows at most 5625 um2 in one
  plate. The large capacitors are written in the schematics as the square arrays of units that
  are drawn (``m`` units of at most 57.5 um, at most 30 um where the generator draws them).
- A net wired only inside one row gets no spine, so the capacitor plates outside the rows that
  take it came out open in LVS. The preamplifier's rows give a spine to every net that a
  capacitor or the resistor takes.
- A lone Via3 on a spine has less Metal4 than M4.d allows; the track or a pad covers it.
- The 0.15 um keeper devices: the generator's gate contact bars reach over the source and drain
  contacts (M1.b). They are flattened and the bar ends cut back.
- Magic writes no EXTBlock over the rppd body. The sampler adds it as a mask hint, the
  preamplifier adds it to the GDS after Magic writes it, each 0.18 um around the poly.
- Extraction for the merged netlists runs on a configuration of its own (``layout/extract.toml``),
  because a sign-off configuration that names the merged netlist cannot make it.

Magic's own netlist against the merged one
------------------------------------------

Magic extracts the drawn preamplifier as 998 devices, one per finger, against 80 in the
schematic. ``tcl/merge.tcl`` sums the fingers back into the schematic's devices and keeps every
extracted capacitor. Each pair below is the same bench at the same corner on this design, once
with the preamplifier from Magic's netlist and once merged, the other blocks merged in both:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Magic's netlist
     - Merged
   * - ``stability``, typ (ngspice alone, one thread)
     - 594 s; operating point railed (``pre`` 1.2 V, 276 uA in M1), no margin
     - 14 s; 46.3 deg
   * - ``power``, typ (``signoff sim``)
     - 285 s; 1.1457 mW
     - 82 s; 1.1440 mW
   * - ``noise``, slow_hot (``signoff sim``, M1's probe set to its bias)
     - 1020 s; 401.1 e (preamplifier devices 288.8 e)
     - 125 s; 425.4 e (preamplifier devices 317.5 e in quadrature)

The merged preamplifier is the noisier by 24 e. The likely cause, not separated by a run: its
devices keep the schematic's units of ten fingers, each with one body network, where Magic
writes every finger as a device of its own, and the models' body and gate resistances make
noise that depends on how a wide device is written (Notes on the tools and the kit, ngspice). The merged figure is the one signed off, and it is the higher. On Magic's netlist
the noise bench cannot read M1's current by name, so that run had the probe set to its bias.

On Magic's netlist the stability bench's operating point fell through gmin and source stepping
to a transient one that railed ``pre``; the merged netlist and the schematic find the same
point (762.7 uA in M1). Finger by finger, the whole run would have taken several times its
CPU time, so every channel bench and the preamplifier's own configuration simulate the merged
netlist.

Stepping options in the preamplifier's configuration
----------------------------------------------------

The preamplifier's configuration was first written with ``itl1=500 gminsteps=200
srcsteps=200``. With them the stability bench failed its operating point even on the schematic,
and each corner ran into the 30 minute time-out. With ``method=gear`` alone, as in the channel,
each corner takes about 15 s.

Reset-loop margin of the drawn preamplifier
-------------------------------------------

The wire loads of the schematic put 60 fF on M1's drain and 40 fF on the fold. Extracted, the
three rows of M1 units and the drain sink put about 820 fF on M1's drain, and the fold sink
about 680 fF on the fold. The reset loop's margin fell from 55.7 deg on the schematic to
46.3 deg at typ (46.3 to 49.0 deg over the corners in run H),
above the 45 deg row but with little room. Folding the M1 array closer to its drain sink is the
first lever if the hole mode costs margin.

Preset offset of the drawn preamplifier
---------------------------------------

``pre - vbase`` at tick 2 (``baseline`` bench) rose with the drawn preamplifier from 9.0 mV at
typ and 12.8 mV at fast_cold to 18.2 and 26.2 mV, against the project's 15 mV (run G, the first
``.ci/run`` with every block drawn). The schematic preamplifier with the other blocks drawn gives
9.05 mV at typ, so the rise is the preamplifier's wiring. The offset is the charge that reaches
``in`` after S1 opens, over Cf, and every fF that couples a moving node into ``in`` is worth
about 1 mV per volt of swing. ``signoff sim`` of ``baseline`` at typ on copies of the merged
netlist with groups of extracted capacitors left out gave:

.. list-table::
   :header-rows: 1

   * - Left out
     - Offset at tick 2 (mV)
   * - nothing (switches at the end of the input row)
     - 16.3
   * - every capacitor on ``in``
     - 13.9
   * - every capacitor on ``pre``
     - 14.4
   * - reset and switch lines onto the held gates and keepers
     - 15.3
   * - every capacitor on ``cf_plate``
     - 16.5

None alone closes the gap to the schematic, and left-out wiring is no design. Attempts:

1. S1, S2 and S3 first stood after M1's ten units in the input row, with the tracks of ``in``
   and ``pre`` side by side over the row (18 fF). Moved to the end of the row, with ``in``
   between ``vdd`` and ``vbase``, the coupling fell to 6 fF and the offset to 16.3 mV at typ.
   This layout is kept.
2. The switch timing rows moved to the bottom, beside the switches, so that ``s1`` to ``s3``
   and the delay line are short: 20.0 mV at typ. Taken back.

3. A dummy NMOS of half S1's width on ``in``, source and drain both on ``in``, with its gate on
   ``s1_b``. It turns on as S1 turns off and takes back the channel and overlap charge that S1
   leaves on ``in``. ``signoff sim`` of ``baseline`` with it drawn: 3.7 mV at typ, 8.2 mV at
   fast_cold, 1.4 mV at slow_hot and 0.2 mV at slow_cold, and ``preset_leak`` at fast_cold
   0.12 fC. Kept; the README's run gives the figures of every corner.

Attempts on the follower's settling
-----------------------------------

The plan asks ``out`` to settle to 0.1 % in 400 ns into XCo and the ADC's 10 pF. We tried four
changes of the follower on branch follower and none meets it together with the 450 e aim, the
1.2 mW budget and the 0.35 to 0.85 V range, so the follower is unchanged.

Settling was measured with ``tests/cases/follower_settling.sp``, which places the bias block,
the follower and the ADC load and steps ``s`` from 0 V to 0.25 V, back, to 0.05 V and back. The
first run drives ``s`` through 6.25 kOhm onto 40 pF, the sampler's 250 ns. The second drives it
through 50 Ohm and gives the follower's own step response, which is the figure held against
400 ns. The deck is run as a bench by adding it to a copy of ``signoff/channel.toml``. The band
is 0.1 % of the step of ``out``. Note that behind the 250 ns RC, ``s`` itself needs about
1.7 us (6.9 time constants) to come within 0.1 %, so ``out`` cannot settle in 400 ns from the
edge whatever the follower.

The follower runs in moderate inversion. At 20 uA, XMf has 0.26 mS (13 /V) at the operating
point of the settling deck (typ, branch follower, attempt 0), because the output range sets its
source-gate voltage near 0.46 V. A 58 ns time constant into 90 pF needs
about 1.5 mS, which is about 120 uA at this gm/Id rather than the 60 to 80 uA estimated for
weak inversion. A wider follower in weak inversion would lower ``out``, whose low end has only 34 mV of margin
(0.384 V at fast_cold, 60 C, 1.08 V in attempt 2).

The attempts were:

1. XCo from 80 pF to 20 pF (m=4 to m=1).
2. XMs from 22 to 37 units (20 uA to 35 uA) and XMf from 12 to 20 units. With XMf left at 12
   units ``out_high`` reached 0.874 V at slow_hot, -20 C, 1.32 V, so XMf was widened to keep
   the current density.
3. Attempt 2 with XCo at 40 pF (m=2).
4. Attempt 2 with XCo at 20 pF (m=1).

Settling is the follower's own step response (50 Ohm source), worst of the four edges, from the
settling deck. The noise terms are the ``noise`` bench at slow_hot. Power is the ``power`` bench
at typ, and the range is the ``follower`` bench over typ, slow_hot, slow_cold and fast_cold at
both ends of supply and temperature. The power of attempt 2 was run with XMf still at 12
units, which carries the same current. Attempts 3 and 4 carry the current and devices of
attempt 2 and take its power and range. Attempt 1 changes neither and keeps the 1.182 mW and
0.38 to 0.83 V of run B.

.. list-table::
   :header-rows: 1

   * - Attempt
     - typ (ns)
     - slow_hot (ns)
     - slow_cold (ns)
     - fast_cold (ns)
     - behind 250 ns (ns)
     - at ``out`` (e rms)
     - ENC (e rms)
     - power (mW)
     - out (V)
   * - 0, as on main
     - 2938
     - 3082
     - 2538
     - 2713
     - 3017
     - 147.8
     - 410.8
     - 1.182
     - 0.38 to 0.83
   * - 1, XCo 20 pF
     - 1016
     - 1066
     - 877
     - 937
     - 1810
     - 236.7
     - 452.5
     - 1.182
     - 0.38 to 0.83
   * - 2, 35 uA
     - 1772
     - 1860
     - 1530
     - 1636
     - 1855
     - 145.3
     - 410.2
     - 1.198
     - 0.384 to 0.833
   * - 3, 35 uA, XCo 40 pF
     - 1007
     - 1058
     - 870
     - 930
     - 1739
     - 187.7
     - 428.6
     - 1.198
     - 0.384 to 0.833
   * - 4, 35 uA, XCo 20 pF
     - 625
     - 657
     - 539
     - 577
     - 1740
     - 234.7
     - 451.7
     - 1.198
     - 0.384 to 0.833

Each falls short for its own reason:

- Attempt 1 settles in 1.07 us and raises the ENC to 452.5 e, above the 450 e aim.
- Attempt 2 takes 1.86 us. At 1.198 mW it spends the whole supply budget.
- Attempt 3 meets the noise, power and range and settles in 1.06 us, still 2.6 times the target.
- Attempt 4 is the fastest at 657 ns and misses the 450 e aim at 451.7 e.

The follower term at ``out`` follows the total capacitance on ``out`` and barely the current.
The 450 e aim leaves about 236 e for it, which holds XCo at 20 pF or more. Scaled from
attempts 4 and 3, 400 ns would need about 60 uA with 20 pF and 90 uA with 40 pF. We did not
try a class-AB or boosted stage. It would shorten the slew of the rising edge, but the last
decades of settling are still set by the follower's gm into the load. We keep 80 pF and 20 uA,
because ``out`` is read 4 us after the charge. The 15 uA that attempts 2 to 4 take has since
gone to the fold sink, which now meets the full-scale design target at 1.196 mW, so the supply
budget holds no more current for the follower.

Attempts on the crossing headroom
---------------------------------

At ``pre`` = vbase the fold sink (XMsink) and the NMOS cascode (XMcascode_n) share the 0.3 V
below ``pre``. Both run near weak inversion, where the kit's saturation voltage follows the
temperature far more than the process. Together they take 238 to 242 mV at 60 C, 219 mV at 27 C
and 184 to 189 mV at -20 C. The sum of their two margins is what any fold target can divide
(``preamp_op`` at ``pre`` = vbase on commit 0d95f2e):

.. list-table::
   :header-rows: 1

   * - Corner
     - sink + cascode_n margin (mV)
   * - ff, 1.08 V, 60 C, res bcs
     - 57.7
   * - sf, 1.08 V, 60 C
     - 60.4
   * - fs, 1.08 V, 60 C
     - 58.2
   * - ss, 1.08 V, 60 C, res bcs
     - 62.2
   * - slow_hot
     - 62.2
   * - typ
     - 80.9
   * - the six corners at -20 C
     - 111 to 116

At ff and fs at 1.08 V and 60 C no fold voltage gives both devices 30 mV. At sf, slow_hot and
ss with the resistors at bcs the fold must sit in a window 0.4 to 2.2 mV wide near 0.147 V. With
the target replaced by a voltage source in a copy of the ``preamp_op`` deck, the fold halfway
between the two saturation limits lay between 0.145 and 0.148 V at every corner, because the two
saturation voltages move together. A target that tracks the devices is therefore close to a
fixed fraction of vbase.

The same copy showed that at ff and sf at 1.08 V and 60 C the regulation amplifier, not the
target, set the fold:

- The mirror (2 um by 8 um at 8 uA) sits at 0.64 to 0.68 V. XMreference is then in triode, and
  XMmirror_out leaves saturation below about 0.4 V on ``cascode_n``, where ff needs 0.31 V and
  sf 0.37 V. The fold stayed at 0.166 to 0.171 V with the target source at 0.10 or 0.12 V.
- The clamp is not off in use. It sources 1.3 uA at ff and 1.4 uA at fs with ``cascode_n`` near
  0.32 V, and the amplifier answers with about 6 mV of fold offset for each microampere.

We tried three changes on branch fold and kept none of them in the schematic:

1. The target is a divider of vbase (160 kOhm over 145 kOhm of rppd, 1 uA from vbase) in place
   of the PMOS copy into 52 kOhm. The keeper and XCtarget stay. The mirror is 10 um by 4 um.
2. As 1, with the clamp reduced to 0.5 um by 2 um.
3. As 1, with the clamp at 0.3 um by 3 um and the lower resistor at 144 kOhm, which lowers the
   target by 0.5 mV.

Headroom and smallest gain from ``preamp_op`` (mV / dB), on commit 0d95f2e and branch fold, attempts 1 to 3:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0d95f2e
     - attempt 1
     - attempt 2
     - attempt 3
   * - ff, 1.08 V, 60 C, res bcs
     - 5.0 / 73.8
     - 17.5 / 75.1
     - 24.6 / 76.1
     - 27.2 / 76.4
   * - sf, 1.08 V, 60 C
     - 5.8 / 76.7
     - 29.0 / 77.2
     - 29.6 / 77.8
     - 28.5 / 78.0
   * - fs, 1.08 V, 60 C
     - 27.1 / 75.0
     - 21.3 / 76.1
     - 26.4 / 77.0
     - 28.4 / 77.3
   * - ss, 1.08 V, 60 C, res bcs
     - 16.4 / 76.0
     - 29.2 / 77.5
     - 28.2 / 77.9
     - 27.3 / 78.1
   * - ss, 1.32 V, -20 C, res wcs
     - 45.1 / 82.9
     - 54.4 / 82.8
     - 54.3 / 82.9
     - 53.7 / 82.9
   * - sf, 1.32 V, -20 C
     - 34.7 / 82.4
     - 54.7 / 82.8
     - 54.6 / 82.9
     - 53.9 / 83.0
   * - fs, 1.32 V, -20 C
     - 37.1 / 81.4
     - 55.4 / 82.0
     - 55.3 / 82.6
     - 54.4 / 82.7
   * - ff, 1.32 V, -20 C, res wcs
     - 50.6 / 81.4
     - 52.4 / 81.6
     - 54.2 / 82.3
     - 55.4 / 82.6
   * - typ
     - 27.3 / 79.1
     - 38.6 / 80.0
     - 40.4 / 80.7
     - 39.3 / 81.0
   * - slow_hot
     - 31.0 / 77.0
     - 29.9 / 77.5
     - 28.9 / 77.9
     - 28.1 / 78.1
   * - slow_cold
     - 44.5 / 79.9
     - 54.4 / 79.9
     - 54.3 / 80.0
     - 53.7 / 80.0
   * - fast_cold
     - 30.3 / 80.3
     - 53.2 / 81.6
     - 55.1 / 82.3
     - 54.9 / 82.6

Note that typ on commit 0d95f2e is below 30 mV as well. The locked row binds only at the slow
corners. Each attempt fell short for its own reason:

- Attempt 1 brings sf and ss with the resistors at bcs to 29 mV, but the clamp current moves
  the fold 11 mV above target at ff and 7 mV at fs, and slow_hot drops to 29.9 mV.
- Attempt 2 cuts the clamp offset at ff to about 4 mV. A residual offset of the amplifier leaves
  the fold 0.7 mV below target at slow_hot, which then holds 28.9 mV.
- Attempt 3 gives the best crossings (27.2 mV at worst, at ff) and loses slow_hot to 28.1 mV.
  The weaker clamp also changes what it is there for. With ``pre`` driven to the top rail,
  ``cascode_n`` settles at about 0.02 V against 0.18 V today (0.12 to 0.15 V with attempt 1's
  mirror alone), so the recovery from saturation would have to be checked again on the
  over-range and full-scale benches.

Attempt 3 kept the other rows it was run on (branch fold, attempt 3):

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Result
   * - ``stability``
     - slow_hot, fast_cold
     - 54.1 and 54.6 deg
   * - ``noise``
     - slow_hot
     - 412 e
   * - ``power``
     - typ
     - 1.178 mW
   * - ``baseline``
     - typ, fast_cold
     - 8.7 and 12.2 mV (12.4 mV at worst over 10 mismatch samples)

A fold target alone cannot close the row, because it can give each device at most half of the
sum in the first table, 28.9 mV at ff and 29.1 mV at fs at 1.08 V and 60 C. Closing it needs lower
saturation voltages in XMsink and XMcascode_n, or more room below ``pre`` at vbase. The
regulation amplifier's mirror and the clamp should be revisited with that change, because they
decide whether the fold follows any target at the fast corners.

Settle switches in the preamplifier layout
------------------------------------------

We drew the four settle switches into the bias rows beside the devices that they serve: the sink
switch between XMsink_ref and XMdrain_ref, the fold switch after XMfold_hold, and the load and
target switches beside their keepers. They come early in their rows, so that the settle tracks
lie beside vss and the settle spine lies between bn and drain_ref. The block grew 2.4 um in height
(80,113 um2). DRC and LVS passed on the first draw. The only failure we met was the lock check,
because signoff/channel.limits.toml lacked the start-up rows that the lock now holds.

Settle switch in the follower
-----------------------------

We placed XMsettle in the keeper row right after XMkeep, where ``bp_filt`` and ``bp`` already
have tracks above the row. Its gate takes one more track below the row and a spine of its own to
the Metal3 pin ``settle`` at the bottom edge, like the other ports. DRC and LVS passed on the
first extraction, and the block grew from 98,426 to 98,929 um2 by one track and one spine.

Analog-only decks
-----------------

No logic acts before the measured event in the ``linearity``, ``preset`` and ``baseline`` decks,
so they now place ``channel_driven`` and drive its phase inputs from sources, with no clock and no
co-simulation. The sources are in ``benches/phases.spice`` and repeat the sequencer's 8 us slot
from a tick 0 that each deck sets. We took their edges from a whole-channel run at typ with
``reset_b``, ``park_b``, ``track_b``, ``bypass_b`` and ``clamp_b`` saved: each edge is a 300 ps ramp
that starts 1.68 ns after the clock edge that registers it. ``rst_n`` is low for the first
150 ns, as in the whole-channel decks, and the settle switches are open after that. The
comparator keeps the sequencer's receiver as its load.

With ``rst_n`` high from the start, the operating point of one trim sample at slow_cold (sample 8,
code 0) railed ``pre`` at 1.078 V through the whole ramp, and the search stopped on a comparator
that never rose. The keepers alone leave the held gates weakly defined at DC, and the solver found
a railed solution. With the settle switches closed at the operating point, the same ramp crossed
normally at the first try.

The linearity deck has no pump code to read. It reports instead the comparator's peak between the
two CDS samples of each slot, the span in which the sequencer would send a quantum or raise
``ovf``, and the post script fails when a peak passes 0.5 V. The board's clock moved from
``benches/board.spice`` to ``benches/channel_board.spice``, because its edges set breakpoints in
every deck that includes the board, whether or not it has logic. The ``trim_dac`` deck, which
drives ``channel_analog`` through resistors, went from 41.7 to 29.6 CPU s at typ on the schematic
with it, and ``step_fc`` from 11.525 to 11.546 fC. The model and noise benches include the board
as well. In whole runs on one machine the model bench went from 242 to 202 s and the noise bench
stayed at 47 to 48 s (budgets).

Each form was run once at typ with ``--schematic``, because the drawn preamplifier and follower
do not yet have the settle switches. CPU is user plus system time of ``signoff sim`` with one run
at a time. The baseline's CPU covers its nominal run and its 10 mismatch samples.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Whole channel
     - Analog only
     - Difference
     - CPU whole (s)
     - CPU analog (s)
   * - ``linearity``
     - ``error_pct``
     - 0.0452 %
     - 0.1363 %
     - +0.0911 %
     - 150.1
     - 27.5
   * - ``preset``
     - ``leak_fc``
     - 0.182 fC
     - 0.172 fC
     - -0.011 fC
     - 46.4
     - 8.7
   * - ``baseline``
     - ``offset_mv``
     - -0.553 mV
     - -0.750 mV
     - -0.197 mV
     - 73.0
     - 30.1
   * - ``baseline``, worst of 10 samples
     - ``offset_mv``
     - -0.756 mV
     - -0.863 mV
     - -0.107 mV
     -
     -

Most of the linearity difference is numerical. Every point moved by less than 0.4 mV at ``out``
except the one at 0.275 pC, which rose by 0.58 mV and sets most of the fit's deviation. With the
board's clock added back to the analog deck as a source that drives nothing, its breakpoints
brought that point within 0.11 mV of the whole channel and the figure to 0.095 %. A maximum step
of 5 ns left the analog deck's own points within 0.01 mV. The baseline difference is explained
neither by the settle release (``rst_n`` low for 150 ns as in the whole-channel deck gave
-0.743 mV) nor by the clock's breakpoints (-0.750 mV).

Each ramp of the trim search is now one slot of ``channel_driven`` with tick 0 at 0.6 us. We
compared the whole channel with the analog part, one ramp to an ngspice run in both, at
slow_cold on the schematic with ``--samples 2``, which runs two mismatch samples of four ramps
each. The firing charges of sample 1 moved by -0.05 to -0.09 fC and those of sample 2 by +0.13
to +0.15 fC, and both samples kept their trim codes (3 and 2).

.. list-table::
   :header-rows: 1

   * - Sample
     - ``error_fc`` whole channel
     - ``error_fc`` analog only
     - Difference
   * - 1
     - 4.297 fC
     - 4.248 fC
     - -0.049 fC
   * - 2
     - 1.535 fC
     - 1.384 fC
     - -0.151 fC

The two samples took 90.8 CPU s on the whole channel and 26.0 s on the analog part.

Without the co-simulated logic, every ramp of a sample can run in one ngspice session, which
``tcl/trim_bench.tcl`` drives over a pipe. Each ramp alters the trim sources and the cal waveform
and runs a new transient, and nothing is parsed again, so the sample keeps its mismatch. Parsing
the deck with the kit's models took 0.57 CPU s of a 3.2 s ramp at slow_cold. In one session the
same two samples took 22.1 CPU s, and every firing charge came out exactly as in the runs of one
ramp each.

Start-up from cold supplies
---------------------------

Every bench used to start from a DC operating point, where ``.op`` treats the hold capacitors as
open and finds each held bias gate at its final value. From zero supplies the keepers, which pass
picoamperes when their ends are far apart, left the holds far off for milliseconds. XCload starts
at 0 V and turns the load fully on, so ``pre`` sat near the rail, and the follower's XCbp starts at
vdd and kept ``out`` near 0 V.

We put a settle switch beside each keeper, a 1 um by 0.5 um thin-oxide NMOS from the held gate to
its reference with its gate on ``settle``, which the ``rst_n`` receiver drives in
``channel_driven``. The length keeps the charge that it leaves on the hold and its off-state
leakage small, and the noise estimate did not move (424.7 e rms in run I against 424.6 e rms in
run H). The sink and fold gates were already
refreshed in every reset, but that refresh needs the sequencer's reset output, so they got
switches of their own.

A probe deck, which the project does not keep, ramped the supplies, references and ibias from
zero in 10 us with ``rst_n`` held low and no clock, on the schematic at commit 53381e2, and printed
the holds every 4 us. The preamplifier's holds were within 1 mV of their final values by 14 us at
typ and by 26 us at slow_cold, where ``fold_gate`` was the last. ``bp_filt`` is the slowest,
because only the bias block's 1 uA copy discharges its 20 pF.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``bp_filt`` final (V)
     - Within 1 mV of it at
     - ``out`` at 46 us (V)
   * - typ
     - 0.4035
     - 34 us
     - 0.457
   * - slow_hot
     - 0.2617
     - 38 us
     - 0.492
   * - slow_cold
     - 0.1794
     - 34 us
     - 0.527
   * - fast_cold
     - 0.5361
     - 34 us
     - 0.423

The times count from the start of the ramp. The datasheet asks for ``rst_n`` low for at least
30 us after the supplies are up, so the ``startup`` bench releases it at 40 us. With every block
extracted the three slots coded 0, 0 and 7 at every corner, and the 3.5 pC slot read back within
1.4 to 2.3 fC (single ``signoff sim`` runs at commit cda082e). At slow_cold ``bp_filt`` moved
0.42 mV between the release and the third read.

To show what the bench guards, we ran it once at typ with the settle port tied to vss in a copy
of ``channel_driven``. Every slot then coded 7 with ``ovf``, ``out`` stayed at 2.4 mV, and
``bp_filt`` was still at 1.194 V at the release.

Hole collection
---------------

Every block keeps its circuit in hole mode, and what changes is where ``pre`` rests and which
way each switch and reference moves. The board's references follow one parameter ``holes`` in
``benches/board.spice``: vbase 0.30 or 0.85 V, vthr 0.79 or 0.36 V, vclamp 0 or 0.28 V, and the
sign of the detector's charge and leakage. A hole deck is the electron deck's body with
``holes=1``, and the command benches take the word ``holes`` as their argument.

Preamplifier
~~~~~~~~~~~~

S2 is now a transmission gate, XMS2n (1 um) beside XMS2p (1.5 um). At slow_cold a 1 um PMOS
passes 0.85 V with 4.7 kOhm and the 1 um NMOS 0.30 V with 3.2 kOhm, so 1.5 um settles Cf in the
same time. With the NMOS alone at typ, Cf's plate ended the reset 45 mV short of 0.85 V and the
offset after a swing was -54 mV.

The charge that S2 leaves on Cf does not set the preset offset, because S1 opens first and fixes
the charge on ``in``. Tripling XMS2p moved the hole offset by 0.09 mV at typ. The offset follows
how far ``pre`` moves from its reset level (M1's self-bias point, 0.32 to 0.69 V over the
corners) to vbase, by about -26 mV per volt, through the wiring between ``in`` and ``pre``, S1's
own capacitance and M1's Miller capacitance against the 1 pF of Cf. On the preamplifier alone
(a scratch deck with its own S1, S2 and S3 sequence, extracted and merged, single ``signoff sim``
runs at commit d46d910, which the project does not keep) the offset 400 ns after the release was:

.. list-table::
   :header-rows: 1

   * - Corner
     - vbase 0.30 V (mV)
     - vbase 0.85 V (mV)
   * - typ
     - +3.71
     - -10.55
   * - slow_hot
     - +0.72
     - -11.80
   * - slow_cold
     - -0.37
     - -13.19
   * - fast_cold
     - +8.77
     - -7.01

The hole offset is within the 15 mV of the ``preset_offset_holes`` row but thin at slow_cold.
The lever, if it is needed, is to part the ``in`` and ``pre`` wiring around S1 in the layout.

At the hole operating point the reset loop binds the phase margin at slow_hot (46.25 degrees),
as it does for electrons, because the reset state does not depend on vbase. The integrating
loop with ``pre`` near 0.65 V has 68.2 degrees at slow_cold, so the review's concern about S3
conducting through its PMOS half binds nothing. The headroom does not depend on the polarity,
because both use the range 0.30 to 0.85 V, and it binds on ``cascode_n`` at ``pre`` = 0.30 V.
Scratch decks at the crossed corners with 1.08 V and 60 C (commit d46d910) gave 2.3 mV at sf and -0.9 mV at ff
for both polarities, on ``cascode_n`` at ``pre`` = 0.30 V. They are not the crossed-corner runs of
run X, whose 5.0 and 5.8 mV the pending row ``crossing_headroom`` quotes, and that row stays
pending for both polarities.

Sampler
~~~~~~~

Park is now a transmission gate (XMpkn 2 um, XMpkp 3 um, with its own minimum inverter for
``park_b``). The 3 um PMOS gives 1.58 kOhm at 0.85 V against the NMOS's 1.61 kOhm at 0.30 V, both
at slow_cold. The clamp takes ``s`` to the new pin vclamp and keeps its 4 um, because at 0.28 V
it settles in about 500 ns, well inside the 3.6 us that the clamp is held, and its injection
stays at 3 fC. The noise of vclamp reaches ``s`` unfiltered when the clamp opens. On the board's
100 Ohm and 10 nF it is the kT/C of 10 nF, 0.64 uV rms, about 8 e referred to ``in``, and any
noise of the reference itself adds to it, so vclamp needs the decoupling of the other
references.

Discriminator
~~~~~~~~~~~~~

The hole comparator is the PMOS image of the electron one: a PMOS pair of the electron pair's
area, NMOS mirror loads of 16 um2 each because they set most of its offset, an NMOS second stage
and a trim DAC of seven PMOS units with cascodes on vthr. The DAC has no fixed unit, so codes 3
and 4 straddle vthr, and a set bit goes to ``stage1_h``, so that a higher code fires at a lower
``pre`` and the trim search runs unchanged. Its switches are PMOS, because NMOS switches cut off
when ``stage1_h`` rises above vdd - Vth, and the floating bit nodes slowed the comparator by
about 8 ns.

``holes`` steers the one 5 uA of ``bn`` into the diode of the comparator in use, and the idle
diode is parked at vss. The hole side makes the core's only copy of the bias, 2.9 uA into a PMOS
diode. ``comp`` is the NAND of the electron ``stage2`` and the inverted hole ``stage2_h``, and the
idle second stage is parked at the rail that holds its input to the NAND high. The hole mode
draws 2.66 uA more than the electron mode (3.2 uW at typ), and the electron mode draws what it
drew before within 1 nA.

Firing ``pre`` on the extracted core alone, with ``pre`` ramped slowly from a source (scratch
decks at commit 8a4e8c0, which the project does not keep):

.. list-table::
   :header-rows: 1

   * - Corner
     - Electrons, codes 0 and 7 (mV)
     - Holes, codes 0 and 7 (mV)
     - Step, electrons and holes (mV)
   * - typ
     - 747.5, 823.4
     - 397.6, 321.6
     - 11.40, 11.07
   * - slow_hot
     - 744.3, 826.3
     - 399.7, 321.6
     - 12.29, 11.43
   * - slow_cold
     - 755.7, 817.3
     - 393.5, 328.9
     - 9.22, 9.45
   * - fast_cold
     - 752.6, 819.3
     - 395.2, 322.3
     - 10.03, 10.65

The delay and mismatch figures here come from the same scratch decks. The electron thresholds
moved by 0.45 mV from the core before this work, because the second stage moved to the end of
its row and its wiring fell from 43 to 28 fF. The hole comparator's delay at 5 mV overdrive is within 6.5 ns of the electron one's at typ and the slow corners, and
14 ns shorter at fast_cold, where the electron first stage swings further. Over 16 extracted
mismatch samples the spread of the firing ``pre`` was 1.71 mV (holes) and 1.78 mV (electrons) at
slow_cold, and 1.67 and 1.81 mV at slow_hot. The core's load on ``pre`` grew from 50 to about
105 fF (115 to 122 fF in hole mode), which took about 0.2 degrees from the reset loop's margin
in a stability run with that load added. The core is now 45,434 um2.

Sequencer
~~~~~~~~~

``holes`` is registered on a flop that ``rst_n`` clears and that loads only on a clock edge
with ``slot`` low, and a second flop records that it has loaded. A slot that rises before then
is kept as slot low. ``pump`` is the thermometer register XOR the polarity flop, never the pin,
so it is known while ``holes`` is unknown. The flow now holds 28 flip-flops and 7 more xor2
cells.

The first logic case for a polarity change flipped ``holes`` at the instant ``slot`` rose. With
no clock edge with ``slot`` low in between, the sequencer ran that slot with the old polarity
while the model was already in the new one, and it coded 7 with ``ovf`` instead of 2. The case
now keeps ``slot`` low for 2 us after the change, and the datasheet requires a clock edge with
``slot`` low before the next slot.

Model
~~~~~

The model keeps its charge counted positive for electrons and takes the carrier's sign at the
injection and the leakage, so the pump equations are those of the electron mode. It has its own
hole baseline, park and clamp levels and thresholds, and the model bench measures them with
``tclsh tcl/model_bench.tcl holes``.

With the follower's time constant taken from a small falling step (321 ns), as the electron
bench takes it from a rising one, the hole model read the late 0.40 pC slot 5.5 fC away from the
transistors, and ``error_pct`` was 1.25 % at typ on a build with a stand-in core (commit d541625,
run by hand outside signoff). The PMOS follower falls faster the further ``out`` lags, which a single exponential does not follow. In hole mode the
bench now fits the follower's time constant to the 63 % time of ``out`` behind the sampler's RC,
taken as two lags in series. We chose that fit after seeing the 1.25 %, so it is a fit to that
result and not an independent measurement. The electron bench is unchanged.

Benches in hole mode
~~~~~~~~~~~~~~~~~~~~

Three faults of the benches showed up in the first whole runs of the hole mode, and each was
mended in the bench:

- The trim DAC deck held the channel's settle port at vss, so every operating point started from
  the keepers alone. In hole mode at slow_cold two trim codes found an operating point with
  ``pre`` at 1.08 V, and ``comp`` never rose on their ramp. The deck now closes the settle
  switches for its first 150 ns, as the analog-only decks hold ``rst_n`` low, and the eight codes
  fire 9.8 fC apart at most there (one ``signoff sim`` run of ``trim_dac_holes`` at slow_cold).
- With the 1 GOhm path alone the noise bench left ``pre`` beside ``in``, 0.445 V below vbase at
  slow_hot in hole mode, outside the window in which the bench takes the amplifier as biased. In
  hole mode a noiseless DC current through that path now moves ``pre`` to vbase - 0.2 V before
  the analyses, and the electron deck is as it was (424.5 e rms at slow_hot on the same build
  before and after). The extra operating points also renumbered ngspice's plots, so the
  spectrum is now taken as the plot before the integrated noise rather than by its name.
- Run beside the hole sweep, the whole channel's function bench ran past signoff's 30-minute
  time-out at typ and slow_cold, and the hole function at fast_cold did the same in the sweep.
  Alone each takes about 10 minutes. The longest whole-channel decks now have a 60-minute
  time-out.

Results of the hole mode
~~~~~~~~~~~~~~~~~~~~~~~~

Run L (``.ci/run`` on a clean clone of commit 6e8cdcd) held every hole row that CI runs, and
every electron row held as before. Two figures moved enough to name:

- ``preset_leak`` at slow_cold rose from 0.88 fC (run I) to 1.50 fC against 2 fC. The sampler's
  park is now a transmission gate, which is the change nearest to the measured event, but we
  have not run the two samplers side by side, so the cause is not shown.
- The hole trim DAC was centred on the core alone, where codes 3 and 4 straddle vthr. In the
  channel the firing charges of codes 0 and 7 lie at 470 and 550 fC at typ, so 0.49 pC falls near
  code 2 and the mean position at slow_cold is 0.34, inside the range at 3 sigma (0.216 to
  0.473). The electron DAC sits about as far above its core-alone centre (code 4 fires at
  518 fC at typ in the channel), and we have not separated how much of that is the ramp's rate
  against the comparator's delay and how much the gain from ``in`` to ``pre``. One fixed unit on
  ``stage1_h``, or vthr set about 20 mV lower for holes, would centre the hole DAC.
