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
