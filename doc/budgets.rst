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

The sign-off's budget is the specification's aim of 30 minutes on 8 cores and at most 240 CPU
minutes for the whole ``.ci/run``, with the start-up rows in it. Four levers brought it down:

- The trim search, linearity, preset and baseline run on ``channel_driven``, the analog part
  behind the channel's own phase drivers, with the phases from sources and no clock or
  co-simulation. No logic acts in them before the measured event. The design notes compare each
  with its whole-channel form.
- The four ramps of a trim sample run in one ngspice session, so the kit's models are read once.
- The clock is only on the board of decks with logic, because its edges set breakpoints in every
  deck that carries it.
- The drawn blocks' configurations run beside the channel's, whose longest runs leave cores idle
  near its end.

``scripts/signoff_all.sh`` prints the CPU of each configuration (user and system time of its
process tree), and ``scripts/bench_times.py`` the time of every bench summed over its runs, from
the files that each run writes. Each ngspice run has one thread, so the time of a run is its CPU
time while no more runs than cores share the machine. Both runs below are ``.ci/run`` on a clean
clone with an empty HOME on the same 8-core machine, one after the other, so their times compare.
The first is the design before this work (commit 8e0960c, the sources of run H with the documents
after it), whose lock check failed on the new start-up rows while every bench ran. The second is
run I.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Before (min)
     - Run I (min)
   * - trim (four ramps a sample)
     - 32
     - 41.5
     - 9.5
   * - function
     - 4
     - 33.1
     - 30.2
   * - linearity
     - 4
     - 18.0
     - 4.7
   * - slow_charge
     - 4
     - 15.7
     - 14.1
   * - startup (new)
     - 4
     - 
     - 8.0
   * - trim_dac
     - 4
     - 6.2
     - 3.9
   * - full_scale
     - 4
     - 4.5
     - 4.8
   * - overrange
     - 2
     - 4.5
     - 3.7
   * - quanta, extracted core
     - 40
     - 4.3
     - 3.2
   * - model (block benches, four channel slots, model sweeps)
     - 1
     - 4.0
     - 3.4
   * - preset
     - 4
     - 4.0
     - 0.8
   * - baseline
     - 14
     - 2.8
     - 0.8
   * - follower
     - 16
     - 2.2
     - 1.9
   * - noise, power, preamp_op, stability
     - 8
     - 2.8
     - 2.4
   * - flow (OpenROAD, one thread)
     - 1
     - 1.5
     - 1.2
   * - logic (Icarus)
     - 1
     - 0.0
     - 0.0
   * - channel, all benches
     - 
     - 145.0
     - 92.6

.. list-table::
   :header-rows: 1

   * - Whole ``.ci/run``
     - Before
     - Run I
   * - CPU, user and system (min)
     - 169.5
     - 102.2
   * - wall on 8 cores (min)
     - 27.5
     - 18.1
   * - planted faults in the channel configuration, wall (s)
     - 308
     - 257

Three more levers were tried with single runs at typ and left out. KLU saved 3 % on the function
bench (273 against 281 CPU s on the schematic). A maximum step of 100 ns in place of the
function bench's 20 ns saved 4 % and moved its read-back error from 29.9 to 37.7 fC on the
schematic, so the step stays. A trim DAC ramp that covers the first 300 fC in 0.4 us ran in the
same CPU as the full ramp (29.7 against 29.6 s), because the operating point of each code sets the
time.

The block configurations took 9.0 CPU minutes in run I (core 3.9, follower 3.3, preamplifier 1.0,
sampler 0.4, bias 0.4), beside the channel's run. The function bench is now the longest single run
(8.2 minutes at fast_cold) and about a third of the CPU, with the slow-charge bench the next. Both
keep the whole channel, because the logic acts during their measurement.

Run H reported 334 CPU minutes on its machine, from this table's sum of run times while the
records ran beside it, and a whole ``.ci/run`` of the same design on two cores alone took 257 CPU
minutes by ``time``. The design before this work took 169.5 CPU minutes here, so that machine was
about 1.5 times slower than this one per run. Scaled by that factor, run I would take about 150
CPU minutes there.

Run J is ``.ci/run`` on a clean clone of commit f58c842, the sources of run I with the documents
and this CPU report after it, held to two cores of the same machine with ``taskset``, which
signoff follows. Every configuration ended in SIGNOFF PASS. It took 69.9 minutes and 138.7 CPU
minutes. Each run took about a third more CPU than on 8 cores (the function bench 42.6 minutes
against 30.2), because the two cores are busy together for the whole run. The wall time is
about half the CPU, as in the review's run of the earlier design (131 minutes for 257).

Run K is ``.ci/run`` on a clean clone of commit ac9b513, which drives ``rst_n`` of the analog
decks through 50 Ohm, on 8 cores of the same machine about an hour after run I. Every
configuration ended in SIGNOFF PASS. It took 26.8 minutes and 164 CPU minutes. Every bench took
about 1.6 times its run I time, the OpenROAD flow as well (104 against 71 s), whose work the
change does not touch, so the machine ran slower that hour. The 30-minute aim then held by about
3 minutes, and a 2-core run at that speed would take about 110 minutes.

On a 2-core machine 1.5 times slower than this one, as the one behind run H, the same run would
take about 105 minutes, inside CI's 120 minutes by about 15 %. The function bench (four runs of
up to 14 minutes on two cores) and the slow-charge bench are the levers left, and both keep the
whole channel because the logic acts during their measurement.

Hole mode
---------

Run L is ``.ci/run`` on a clean clone of commit 6e8cdcd, the hole mode's sources, on 8 cores of
the same machine with nothing beside it. Every configuration ended in SIGNOFF PASS. It took
26.3 minutes and 166.9 CPU minutes (user and system time by ``time``). Its hole benches took
49.5 of those minutes:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Run L (min)
   * - polarity (six slots, whole channel)
     - 4
     - 21.8
   * - function_holes
     - 1
     - 8.5
   * - trim_holes (four ramps a sample)
     - 16
     - 7.1
   * - model_holes
     - 1
     - 4.3
   * - trim_dac_holes
     - 4
     - 3.6
   * - startup_holes
     - 1
     - 2.5
   * - power, stability, preamp_op and baseline in hole mode
     - 11
     - 1.8

The electron benches took 107.5 minutes in run L against 92.6 in run I, with the flow at 62 s
against 71 s. We did not run them alone to part the machine's speed from the load of more runs
at once. Held to two cores, run J took 0.69 minutes
of wall time for each CPU minute of run I, and at that rate run L would take about 115 minutes,
too near CI's 120. So CI now runs the polarity change at typ only and leaves the model's hole
row to ``make holes``, about 20 CPU minutes less. Run N is ``.ci/run`` on a clean clone of
commit b93f806, which makes that change alone. Every configuration ended in SIGNOFF PASS with
the figures of run L. It took 25.9 minutes and 147.6 CPU minutes, about 102 minutes on two cores
at run J's rate. That rate comes from one machine held to two cores, not from a 2-core machine,
so the margin to CI's 120 minutes is an estimate, and a slower 2-core machine would eat it.

``make holes`` runs every hole row at every corner from ``sweeps/holes.toml``. Run M is that
target on commit 6e8cdcd, alone on the same machine, and its verdict, CPU and table are in
``doc/records/holes.md``. It ended in SIGNOFF PASS after 94.2 CPU minutes, of which the hole
function at four corners took 30.9, the polarity change 20.2, trim 11.1 over 32 samples and the
start-up 10.1.

Full-scale timing
-----------------

``full_scale`` bench, run H, every corner, every block drawn: code 7 at the clock edge and at the
worst phase, whose crossing lands 5 ns after a falling edge. Settling to 1 % of 0.44 pC takes
1.61 to 1.76 us over the eight runs, against 2.0 us and the design target of 1.8 us. The seventh quantum ends the
pumping and opens the bypass on its own edge. The bypass then drags the sampler plate down with
``pre``, and the downward slew of ``pre`` is set by the fold sink less the output branch, about
73 uA with the fold sink at 111 uA (1.82 us at fast_cold at 100 uA in run B).
