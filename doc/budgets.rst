Budgets
=======

The plan's budgets, kept against what the benches measure on the schematic. Each measured
figure names its bench and corner. Figures from the first whole sign-off run are in the README.

Slot timing
-----------

The slot timing moved from the plan in two ways. Bypass stays closed for three ticks, so that
the Cc plate has caught up with ``pre`` after the preset, and the clamp stays on for four ticks
after bypass opens, so that the noise taken onto the plate while bypass is closed has decayed
through R Cc before the first CDS sample. The CDS window stays 4 us.

.. list-table::
   :header-rows: 1

   * - Tick
     - Action
   * - slot low
     - reset, park and clamp on, track and bypass off, pump drive cleared, code and ovf held
   * - 0
     - reset off, code and ovf cleared
   * - 1
     - park off, track and bypass on
   * - 4
     - bypass off
   * - 8
     - clamp off (first CDS sample), pump armed
   * - 9
     - charge injected by the benches (and 60 ns into the clock period for the late phase)
   * - 17
     - last tick that can start a burst of quanta
   * - first edge after a burst ends
     - bypass on for one tick, then the pump is armed again until tick 17. At code 7 this is
       the edge that sends the seventh quantum, and the pump stays off for the slot.
   * - 28
     - track off (second CDS sample, T = 4.0 us), code valid, ovf set if the comparator was
       high at the falling edge before it, at any code

``slot`` is high for at least 29 ticks plus the ADC's conversion and low for at least 2 us. The
benches hold it high for 6 us and low for 2 us and read ``out`` at tick 28.5.

Power at typical
----------------

``power`` bench, typ, one slot with three quanta, every block drawn: 1.144 mW against 1.2 mW
and the project's 1.17 mW margin (run H). The drain sink runs at 145 times its 5 uA reference,
about 725 uA (765 uA and 1.196 mW in run F), so that the second comparator of the hole mode fits.
The fold sink takes 111 uA, M1 carries the difference less the 38 uA of the output branch, and
the regulation 16 uA. The follower runs at 20 uA from a 1 uA copy, because its 80 pF output
capacitor limits its noise.

Noise at slow_hot
-----------------

``noise`` bench, slow_hot, an estimate from ``.noise`` in the integrating state. The first
column is the first landing (run A), the second the design of run B. With the fold sink at
111 uA, run F gives 411.3 e in all (fold sink 105.5 e), and the other terms as in run B. With
every block drawn and the drain sink at 725 uA, run H gives 424.6 e: M1 234.1 e, drain sink
148.4 e, fold sink 112.0 e, front end 336.3 e, follower at ``out`` 151.2 e and bypass remainder
148.8 e. The records of run H are in ``doc/records/noise.csv``.

.. list-table::
   :header-rows: 1

   * - Source
     - Run A (e rms)
     - Run B (e rms)
   * - input transistor M1
     - 305
     - 229
   * - fold sink (run A: the whole 890 uA sink)
     - 268
     - 104
   * - drain sink
     - 
     - 146
   * - fold regulation
     - about 200
     - 36
   * - detector series resistance
     - 104
     - 106
   * - front end from ``.noise`` with CDS and RC, all of the above and the rest
     - 472
     - 326
   * - kT/C of both samples
     - 135
     - 137
   * - leakage, 100 pA over 4 us
     - 50
     - 50
   * - follower at ``out``, one ADC sample from 1 kHz up
     - 357
     - 148
   * - bypass noise left at the first sample
     - 178
     - 138
   * - total
     - 634
     - 411

The row of the specification is 500 e and our aim was 450 e. The levers taken were, in order:
wide devices written as drawn units, a sink at M1's drain so that the fold sink carries 111 uA,
and a keeper filter on the follower's bias. The first sample moved two ticks later, but bypass
now stays closed for three ticks so that the plate catches up with the preset, so the clamp
still opens four ticks after bypass. The bypass term fell with the quieter front end. The follower term integrates from 1 kHz up, which assumes that dark frames renew the
pedestal at least every millisecond. The 350 e stretch stays out of reach without a second
filter pole, because kT/C, the follower and the bypass remainder alone make about 250 e.

CPU time of a whole run
-----------------------

``scripts/bench_times.py`` prints the time of every bench after each configuration, summed over
its runs. Each ngspice run has one thread, so the time of a run is its CPU time. Run H is
``.ci/run`` on a clean clone on 8 cores, with every block drawn and extracted. The transfer and
trim records ran beside it for about six minutes near the end of the channel's run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU (min)
   * - trim (four ramps a sample)
     - 32
     - 88.0
   * - function
     - 4
     - 66.4
   * - linearity
     - 4
     - 35.2
   * - slow_charge
     - 4
     - 33.6
   * - trim_dac
     - 4
     - 12.9
   * - model (block benches, four channel slots, model sweeps)
     - 1
     - 9.2
   * - preset
     - 4
     - 9.3
   * - overrange
     - 2
     - 8.9
   * - full_scale
     - 4
     - 8.2
   * - quanta, extracted core
     - 40
     - 7.8
   * - baseline
     - 14
     - 5.7
   * - follower
     - 16
     - 4.0
   * - flow (OpenROAD, one thread)
     - 1
     - 3.0
   * - noise, power, preamp_op, stability
     - 8
     - 5.7
   * - logic (Icarus)
     - 1
     - 0.1
   * - channel, all benches
     - 
     - 297.8
   * - planted faults in the channel configuration (wall time)
     - 3
     - 9.4
   * - core, preamplifier, sampler, follower and bias configurations (wall time)
     - 
     - about 6
   * - whole run (user CPU time of ``.ci/run``)
     - 
     - 334

The channel's run took 2924 s and ``.ci/run`` 3220 s. The longest single runs are the function bench (17.6 minutes at
its slowest corner) and the slow-charge bench (9.3 minutes), so the wall time is set by the
four function runs and the trim samples packed around them. Against run F (203 CPU minutes,
1825 s), every channel bench now simulates four drawn blocks with their extracted capacitance,
which made the function bench about 1.5 times slower, and the slow-charge bench is new. The
30-minute aim on 8 cores is therefore missed, and ``.ci/run`` stays inside the 120-minute bound.
Meeting the aim would take about 60 CPU minutes off the channel: the trim search over fewer
samples or shorter ramps, and the function and linearity benches on fewer slots, each of which
needs its row's coverage argued again. The times are wall times of single-threaded runs, so
they move by some percent from run to run.

Full-scale timing
-----------------

``full_scale`` bench, run H, every corner, every block drawn: code 7 at the clock edge and at the
worst phase, whose crossing lands 5 ns after a falling edge. Settling to 1 % of 0.44 pC takes
1.61 to 1.76 us over the eight runs, against 2.0 us and the design target of 1.8 us. The seventh quantum ends the
pumping and opens the bypass on its own edge. The bypass then drags the sampler plate down with
``pre``, and the downward slew of ``pre`` is set by the fold sink less the output branch, about
73 uA with the fold sink at 111 uA (1.82 us at fast_cold at 100 uA in run B).
