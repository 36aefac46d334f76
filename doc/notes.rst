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
pulled down moves first) rather than on an interlock. The quanta bench showed no loss: the charge
drawn from vph per edge fell from 518 to 491 fC, so the old driver's crowbar was larger. The
trim trial also stops at tick 10.5 in place of tick 15.5.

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
first trim trials, which read the code at tick 10.5, saw no firing at all, because ``pre`` needed
about 1 us to cross the threshold. The trim trial now reads the code at tick 15.5. The same limit
sets the full-scale settling (1.8 to 1.9 us at typical, against the design target of 1.8 us) and
the 0.2 pC preset case of the review, where the bypass tick cannot charge the plate in time
(11 fC moved against 2 fC). Parking the plate at vdd, so that the bypass tick only sinks current,
was tried and made it worse (126 mV off vbase at tick 2, 15 fC moved), because ``pre`` is then
thrown to the top rail and recovers slowly, so the park level stays at vbase. The fix is more
upward drive at ``pre`` (a larger output branch, or a class AB output), paid for in the power
budget.
