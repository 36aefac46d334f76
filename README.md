# Ludex readout channel

Ludex is a hard-macro readout channel for a pulsed X-ray pixel detector in IHP SG13G2 at 1.2 V.
A charge preamplifier integrates the charge of one detector column, electrons or, with the
`holes` pin high, holes from a p-on-n sensor. Beyond 0.49 pC the
discriminator fires and a zero-balance charge pump, driven by a 3-bit sequencer, removes one
0.4375 pC quantum per 200 ns clock, so one channel covers 3.5 pC in eight ranges. A CDS sampler
with an RC of about 250 ns and a PMOS source follower hand the residual to an external ADC. The
charge is `code x 0.4375 pC + residual`.

```
 detector       +------------ preamp ------------+        +--------- sampler ----------+
 15 pF, 50 Ohm  | M1 thick-oxide PMOS, drain and  |  pre   | R 12.5k   Cc 40p            |  s  follower
 100 pA    in --+--|>  fold sinks, NMOS cascode ---+--+-----+--/\/\--+--||--+------------+--- PMOS SF --- out
           |    | Cf 1p, preset switches S1 S2 S3 |  |     | bypass to plate, clamp, Cg |     80 pF (ADC, 10 pF)
  cal -||--+    +---------------------------------+  |     +----------------------------+
  Cinj 0.5p|                                         |
           |  +================================ core ================================+
           +--| pump: 7 x 2 cap_cmim units, common centroid in a ring of dummies,    |
           |  |   vpl 0 V <-> vph 2.0 V   NMOS and PMOS discriminators, trim DACs    |---> comp
           |  +======================================================================+  |
           |    <--- pump[6:0] ---+                                                     |
           +-------------- sequencer (5 MHz, SystemVerilog) <---------------------------+---> code[2:0], ovf
                                   ^ holes (registered with slot low)
```

The circuits are hand-written SPICE subcircuits on the kit's devices, one block per file in
`spice/`. Every analog block is drawn by a short Magic script of its own in `layout/` with the
kit's device generators (`core.tcl` for the pump and both discriminators, then `preamp.tcl`,
`sampler.tcl`, `follower.tcl` and `bias.tcl`, with their shared procedures in `draw.tcl`), and
every channel bench simulates every block extracted. The core keeps Magic's own netlist. The
other blocks are simulated from their extraction with the fingers summed back into the
schematic's devices and every extracted capacitor kept (`tcl/merge.tcl`, `make merged`), which
signoff matches against the schematic. The sequencer is synthesisable SystemVerilog in `rtl/`, co-simulated in ngspice through
d_cosim with Icarus, checked by a self-checking testbench around a real-number model of the
channel (`model/`, `tb/`) and taken through the kit's OpenROAD flow (`flow/`). Benches are plain
ngspice decks in `benches/`, and the noise estimate, the trim search, the full-scale phase search
and the model bench are Tcl in `tcl/`. The datasheet is `doc/datasheet.md`.

![drawn blocks](doc/layout.png)

From left to right: core, preamplifier, sampler, follower and bias, at one scale.

## Results

The figures below come from `.ci/run` on a clean clone of commit 6e8cdcd with an empty HOME, on
2026-12-21 (run L), which ran `signoff run` whole on every configuration in `signoff/`: the
channel, the core, the preamplifier, the sampler, the follower and the bias. Each ended in
SIGNOFF PASS. Every analog block is drawn and every channel bench simulates it extracted: the
core from Magic's own netlist, the other four from their extraction with the fingers merged
into the schematic's devices and every extracted capacitor kept. The noise figure is an
estimate from `.noise`, as ngspice has no periodic noise analysis. The model's figures come
from the real-number model with parameters measured at typical in the same run.

| row | limit | worst | where | status |
|---|---|---|---|---|
| function_typ, function (wrong codes) | 0 | 0 | every corner | met |
| residual_typ, residual (fC) | 35 | 5.55 | slow_cold | met |
| full_scale_code | 7 | 7 | every corner, clock edge and worst phase | met |
| full_scale_settle (us) | 2.0 | 1.746 | slow_cold, worst phase | met |
| linearity (% of 0.44 pC) | 1.0 (stretch 0.5) | 0.087 | fast_cold | met, stretch met |
| enc (e rms, estimate) | 500 (stretch 350) | 424.6 | slow_hot | met, stretch open |
| quanta (%) | 1.0 | 0.274 | slow_cold, 10 samples a corner, extracted core | met |
| trim (fC) | 12 | 4.88 | slow_cold, 16 samples each at slow_cold and slow_hot | met |
| trim_range (position, mean and 3 sigma) | 0 to 1 | 0.073 to 0.380 | 16 samples a corner | met |
| trim_step (fC) | 20 | 13.0 | slow_hot | met |
| power (mW) | 1.2 | 1.144 | typ | met |
| stability (deg, smallest of four loops) | 45 | 46.3 | typ (46.3 to 49.0 over the corners) | met |
| model (residual difference, % of its range) | 1 | 0.39 | typ, model against transistors on four charges | met |
| startup_code (wrong codes in the first three slots) | 0 | 0 | every corner, from zero supplies | met |
| startup_residual (fC) | 35 | 2.29 | slow_hot | met |
| logic, logic_reset (failed checks, unknown outputs) | 0, 0 | 0, 0 | Icarus, sequencer around the model, both polarities | met |
| flow_setup, flow_hold (ns) | 0, 0 | 59.5, 0.127 | slow corner for setup, fast for hold, after extraction | met |
| flow_route (router violations) | 0 | 0 | one run | met |

Every planted fault was caught in run L: trim bits 1 and 2 swapped (`trim_step`, 36.1 fC), one
quantum built 3 % small in the pump's schematic and layout script (`range_edge`, 11.1 fC against
4.4 fC), a sequencer that wraps past code 7 (`logic`, 245 failed checks) and a sequencer that
starts the first slot after reset before its polarity has loaded (`logic`, 82 failed checks, all
in the hole-mode case) in the channel configuration, and a broken unit in the core (`lvs`) in the
core configuration.

The hole mode repeats the rows with the specification's limits under a `_holes` suffix. CI holds
those below, and `make holes` runs every hole row at every corner (run M, recorded in
`doc/records/holes.md`):

| row | limit | worst in run L | where | status |
|---|---|---|---|---|
| function_holes (wrong codes) | 0 | 0 | typ | met |
| residual_holes (fC) | 35 | 3.37 | typ | met |
| trim_holes (fC) | 12 | 4.24 | slow_cold, 16 samples | met |
| trim_range_holes (position, mean and 3 sigma) | 0 to 1 | 0.216 to 0.473 | slow_cold, 16 samples | met |
| trim_step_holes (fC) | 20 | 11.8 | slow_hot | met |
| power_holes, power_margin_holes (mW) | 1.2, 1.17 | 1.118 | typ | met |
| stability_holes (deg) | 45 | 46.3 | slow_hot | met |
| headroom_holes (mV) | 30 | 30.9 | slow_hot | met |
| open_loop_gain_holes (dB) | 67 | 71.2 | slow_hot | met |
| preset_offset_holes (mV) | +-15 | -11.0 | slow_cold | met |
| startup_code_holes, startup_residual_holes (fC) | 0, 35 | 0, 2.16 | typ, 0.6 pC of holes in the first slot | met |
| polarity_code, polarity_residual (fC) | 0, 35 | 0, 0.89 | typ, first slot after a change each way | met |

Run M (`make holes` on the same commit) ended in SIGNOFF PASS on every hole row at every corner,
with the hole read-back within 6.26 fC (fast_cold), the hole ENC at 427.2 e rms, the trim within
5.00 fC and the model within 0.45 % of the transistors. The datasheet lists each row.

Each drawn block's own configuration holds DRC, LVS, extraction and one row on that block alone,
simulated on its extraction at every corner:

| block | row | limit | worst | area (um2) |
|---|---|---|---|---|
| core | quanta (%) | 1.0 | 0.27, 10 samples a corner | 45,434 |
| preamp | stability (deg) | 45 | 46.3 | 80,299 |
| sampler | divider (ratio) | 0.49 to 0.51 | 0.4987, fast_cold | 88,207 |
| follower | follower_linearity (%) | 1 | 0.016, fast_cold at 1.08 V and 60 C | 98,929 |
| bias | bias_copies (%) | 20 | 15.4, fast_cold, 10 samples a corner | 5,578 |

The project's own rows for the design review:

| row | limit | worst | where | status |
|---|---|---|---|---|
| range_edge (fC, model) | 4.4 | 1.09 | typ | met |
| full_scale_target (us) | 1.8 | 1.746 | slow_cold, worst phase | met |
| power_margin (mW) | 1.17 | 1.144 | typ | met |
| slow_charge_code, slow_charge_ovf | 0, 0 | 0, 0 | every corner | met |
| slow_charge_residual (fC) | 35 | 1.50 | slow_hot | met |
| headroom (mV) | 30 | 31.0 | slow_hot | met |
| open_loop_gain (dB) | 67 | 76.5 | slow_hot | met |
| preset_offset (mV) | +-15 | 8.9 | fast_cold | met |
| mismatch_preset (mV) | +-15 | 4.0 | typ, 10 samples | met |
| preset_leak (fC) | +-2 | 1.50 | slow_cold | met |
| overrange_empty_code, overrange_empty (fC), overrange_after (fC) | 0, 5, 35 | 0, 0.02, 0.25 | slow_cold and fast_cold | met |
| out_low, out_high (V) | 0.35, 0.85 | 0.383, 0.832 | ff at 1.08 V and 60 C, ss at 1.32 V and -20 C | met |

The documents name the run behind each figure:

| run | what ran | sources |
|---|---|---|
| A | whole sign-off with `make test`, every block a schematic | commit b56fe42 |
| B | whole `signoff run` of the channel, core drawn | commit 935fade |
| C | `.ci/run` on a clean clone | commit 5fa3d2d |
| D | `.ci/run` on a clean clone, before the fold sink was raised | commit 2be3311 |
| E | `.ci/run` on a clean clone, before the model's block decks took the board's sources | commit 3d6bcb9 |
| F | `.ci/run` on a clean clone, core drawn, the other blocks schematics | commit c6a369c |
| G | `.ci/run` on a clean clone, every block drawn, before the dummy on `in` (preset offset missed) | commit 770428d |
| H | `.ci/run` on a clean clone, every block drawn, before the settle switches and the analog-only decks | commit 7583de9 |
| I | `.ci/run` on a clean clone, the figures above | commit 171f885 |
| J | `.ci/run` on a clean clone held to two cores | commit f58c842 |
| K | `.ci/run` on a clean clone, before the hole mode | commit ac9b513 |
| L | `.ci/run` on a clean clone, the hole mode, the figures above | commit 6e8cdcd |
| M | `make holes`, every hole row at every corner | commit 6e8cdcd |
| N | `.ci/run` on a clean clone, CI's hole rows cut to their typical corner | commit b93f806 |
| X | the crossed corners, once outside CI, core drawn, the other blocks schematics | commit 97f9cac |

The crossed corners of run X are in `doc/notes.rst`. Every row held there except the
preamplifier's headroom at 1.08 V and 60 C with fast NMOS, which stays listed. Run X does not
stand for stability: on the drawn preamplifier the reset loop's phase margin fails the 45 deg
stability row at ff and at sf with 1.08 V and 60 C, though it holds at the four sign-off
corners.

## Use

Two commands do all set-up on a fresh machine of this project's kind (Debian with the open
EDA tools and `$PDK_ROOT/ihp-sg13g2`):

```
make function    # the channel's main bench at typical: codes and residuals of ten slots
make test        # the Tcl tests, then signoff run on every configuration, as CI runs them
```

`make bench BENCH=noise CORNER=slow_hot` runs one bench at one corner while designing.
`make flow` takes the sequencer through the OpenROAD flow into `build/flow` and prints its worst
slacks over the slow and fast corners and the router's violations. It uses about 2 CPU minutes.
`make logic` runs the sequencer's testbench and reset test in Icarus. `make transfer` records the
model's transfer from 0 to 3.6 pC in `doc/records/transfer.csv` with the parameters in
`model/params_typ.svh`, and `make plots` redraws the datasheet's plots from `doc/records`
(it installs matplotlib from PyPI into `build/python` on first use).
`scripts/records.py` writes the linearity and noise records from the run folders of a whole
sign-off run.

`make bench BENCH=startup CORNER=slow_cold` powers the channel up from zero supplies and runs its
first three slots. `make bench BENCH=function_holes` runs the main bench in hole mode, and
`make bench BENCH=polarity` changes the polarity to holes and back between slots. `make holes`
runs every hole row at every corner (`sweeps/holes.toml`, 94 CPU minutes in run M) and
writes its verdict and table to `doc/records/holes.md`, whatever the verdict.

`.ci/run` took 26.3 minutes and 167 CPU minutes on 8 cores in run L, of which the hole rows took
about 50. Held to two cores, run J (before the hole mode) took 70 minutes for 139 CPU minutes,
and at that rate run L would have taken about 115 minutes, too near CI's 120. CI now runs the
polarity change at typ only and leaves the model's hole row to `make holes`. Run N, on those
sources, took 25.9 minutes and 148 CPU minutes on 8 cores with every configuration in SIGNOFF
PASS and the same figures as run L, which at run J's rate is about 102 minutes on two cores.
The function bench and the slow-charge bench keep the whole co-simulated channel and are the
largest part. `scripts/signoff_all.sh` prints the CPU of each configuration and the time of each
bench, and `doc/budgets.rst` keeps the sums.

## Tools

The project needs `signoff`, the machine's tested sign-off command, which runs the benches at
the corners and mismatch samples of `signoff/channel.limits.toml` and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the list in `signoff/pending`, which CI prints. It also needs ngspice 45 with
the Icarus co-simulation library (`ivlng`), Icarus Verilog, Magic for the layout (signoff runs
KLayout, Magic and netgen for DRC, LVS and extraction), and Tcl 8.6 with tcltest, which
`scripts/setup.sh` installs from Debian when missing. The sequencer's flow is the machine's
stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2) with Yosys, OpenROAD and KLayout.
`make layout-png` redraws the picture of the drawn blocks through the `klayout` module of
`$PYTHON_EXE`.

## Layout of the repository

| folder | holds |
|---|---|
| `spice/` | one block per file, `core.spice` (pump and discriminator) and `channel.spice` |
| `layout/` | the Magic script of each drawn block, their shared procedures, the extraction configuration of the merged blocks and the script of their picture |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `model/` | the real-number model of the channel, its slot driver and the parameters of one typical run |
| `tb/` | the sequencer's self-checking testbench and reset test, around the model |
| `flow/` | the sequencer's OpenROAD flow configuration, constraints and run script |
| `benches/` | ngspice decks and the board around the channel |
| `tcl/` | noise integration, trim search, measurements and the command benches |
| `tests/` | Tcl tests, `cases/` they read, `faults/` planted in copies |
| `signoff/` | the configurations of the channel and of each drawn block, the locked limits and the pending list |
| `sweeps/` | the configuration of every hole row at every corner, run by `make holes` |
| `doc/` | datasheet, design review, design notes, budgets, plots and the records behind them |
