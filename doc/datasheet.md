# Ludex readout channel

Ludex is a hard-macro readout channel for one column of a pulsed X-ray pixel detector, in IHP
SG13G2 at 1.2 V. A charge preamplifier integrates the charge of the column on 1 pF, electrons or,
with the `holes` pin high, holes. When the charge passes about 0.49 pC a continuous-time
discriminator fires, and a zero-balance charge pump driven by a 3-bit sequencer removes one
0.4375 pC quantum per 200 ns clock until the residual is below threshold or the code reaches 7. A
correlated double sampler with an RC of about 250 ns halves the residual, and a PMOS source
follower hands it to an external ADC. One channel covers 3.5 pC (about 10^4 photons at 8 keV) in
eight ranges:

    charge = code x 0.4375 pC + residual

```
 detector       +------------ preamp ------------+        +--------- sampler ----------+
 15 pF, 50 Ohm  | thick-oxide PMOS input, drain   |  pre   | R 12.5k   Cc 40p            |  s  follower
 100 pA    in --+--|>  and fold sinks, cascode ---+--+-----+--/\/\--+--||--+------------+--- PMOS SF --- out
           |    | Cf 1p, preset switches          |  |     | bypass, park, clamp, Cg 40p|     80 pF, ADC 10 pF
  cal -||--+    +---------------------------------+  |     +----------------------------+
  Cinj 0.5p|                                         |
           |  +======================== core (drawn) ==========================+
           +--| pump: 7 quanta of 2 cap_cmim units      NMOS and PMOS discrim- |---> comp
           |  |       plates step vpl <-> vph 2.0 V     inators, 3-bit trims   |  |
           |  +================================================================+  |
           |    <--- pump[6:0] ---+                                                 |
           +-------------- sequencer (5 MHz, SystemVerilog) <-----------------------+---> code[2:0], ovf
```

The preamplifier is preset at the start of every slot, so `pre` always starts from vbase and
the threshold is the difference of two references (vthr - vbase).

The same channel reads holes, which a p-on-n sensor delivers as positive charge on `in`. Every
block keeps its circuit, and only where `pre` rests and which way each switch and reference moves
change. With holes, vbase is 0.85 V and `pre` falls through the same 0.30 to 0.85 V range. A
PMOS-input discriminator with its own trim DAC takes over from the NMOS one, and the one 5 uA
discriminator bias is steered to it. The pump plates idle at vph and step to vpl for each quantum,
and the sampler clamps `s` to vclamp (0.28 V), so `out` starts high and falls with the residual.
The sequencer registers `holes` on a clock edge with `slot` low and drives `pump` as the
thermometer code inverted by that register. `comp` and `code` mean the same in both polarities.

Every analog block is drawn in Magic with the kit's device generators. The pump and the two
discriminators form the core, a common-centroid array of 14 quantum units in a ring of dummies
beside the electron discriminator with an interdigitated input pair, and the hole discriminator
in a cell of its own beside it. The preamplifier is drawn as rows of
units with M1's 30 units at the bottom beside the preset switches, so that `in` stays short, and
its hold, load, target and regulation capacitors as arrays of MIM units over the rows. The
sampler interleaves the 32 units of Cc with the 32 of Cg, so that the divider holds 0.5 under a
gradient. The follower's source row has its reference in the middle, and the bias block its
mirrors in one row between dummies.

![drawn blocks](layout.png)

From left to right: core, preamplifier, sampler, follower and bias, at one scale.

| Block | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| core (pump and both discriminators) | 364.5 | 124.7 | 45,434 |
| preamplifier | 233.1 | 344.4 | 80,299 |
| sampler | 273.9 | 322.1 | 88,207 |
| follower | 312.8 | 316.3 | 98,929 |
| bias | 86.4 | 64.6 | 5,578 |
| channel, sum of the blocks | | | 318,447 |

The areas are the bounding boxes that `signoff run` reports for each block (`area_um2`, run L).
The channel's figure is the sum of the five blocks. The blocks are not yet assembled into one
cell, so the channel's own wiring and any spacing between the blocks come on top of it. Most of
the area is MIM capacitance: Cc and Cg (80 pF) in the sampler, the follower's 80 pF output
capacitor and its bias filter, and 58 pF of hold and filter capacitors in the preamplifier.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| in | analog in | 0.3 to 0.8 V DC | detector column, electrons or holes arrive here |
| out | analog out | 0.35 to 0.85 V | residual for the external ADC (10 pF load), rising with the residual for electrons and falling for holes |
| cal | analog in | 0 to 1.2 V | test charge through Cinj = 0.5 pF, Q = Cinj x step: rests at 1.2 V and falls for electrons, rests at 0 V and rises for holes |
| pre | analog out | 0.30 to 0.85 V | preamplifier output, for probing only (the benches load it with a 60 fF wire estimate alone): from vbase upward for electrons, downward for holes |
| vph | reference | 2.000 V | upper pump reference, quantum = 218.8 fF x (vph - vpl) |
| vpl | reference | 0 V | lower pump reference |
| vbase | reference | 0.30 V (electrons), 0.85 V (holes) | preamplifier baseline after preset |
| vthr | reference | 0.79 V (electrons), 0.36 V (holes) | discriminator threshold, 0.49 V from vbase into the signal range |
| vclamp | reference | 0 V (electrons), 0.28 V (holes) | level of `s` at the first CDS sample |
| ibias | bias | 10 uA into the pin | master current, every bias is mirrored from it |
| clk | digital in | 5 MHz, rail to rail | sequencer clock |
| slot | digital in | rail to rail | acquisition slot, high for a measurement |
| rst_n | digital in | rail to rail | asynchronous reset of the sequencer, active low, which also ties every held bias gate to its reference while low |
| holes | digital in | static | polarity, high for holes; registered by the sequencer on a clock edge with `slot` low |
| trim0, trim1, trim2 | digital in | static | threshold trim code of the polarity in use, trim2 is the most significant bit |
| code0, code1, code2 | digital out | 1 pF load | pump code of the last slot, valid from tick 28 until the next slot |
| ovf | digital out | 1 pF load | residual out of range: comparator still above threshold at the second sample, at any code |
| vdd, vss | supply | 1.2 V | 1.08 to 1.32 V |

Each reference should be driven through at most 100 Ohm and decoupled with 10 nF, as on the
benches. In a multi-channel array vbase, vthr and vclamp come from a shared threshold DAC, set
for the polarity of the sensor.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.20 | 1.32 | V |
| Temperature | -20 | 27 | 60 | C |
| Clock frequency | | 5 | | MHz |
| slot high (29 ticks and the ADC conversion) | 5.8 | 6 | | us |
| slot low | 2 | | | us |
| slot low after a polarity change | 8 | | | us |
| Detector capacitance | | 15 | | pF |
| Detector series resistance | | 50 | | Ohm |
| Detector leakage | | | 100 | pA |
| Charge per slot, full code | 0 | | 3.5 | pC |
| ADC input load | | 10 | | pF |

A charge whose residual after seven quanta is still above the threshold (above about 3.55 pC)
gives code 7 with ovf set. `slot` must stay low for at least 2 us, so that the preset recovers
even from an over-range charge (20 pC was tested).

## Power-up

Five bias gates are held on MIM capacitors behind keepers of 0.3 to 2 GOhm, so that the noise of
the bias lines never reaches the slot band. From cold supplies a keeper alone would take up to
0.2 s to charge its hold. While `rst_n` is low, a settle switch beside each keeper ties the held
gate to its reference. The switches are driven by the `rst_n` receiver, so power-up needs no
clock.

| Held gate | Block | Hold | Charged by |
|---|---|---|---|
| load_gate | preamplifier | 10 pF | the 5 uA load diode |
| target | preamplifier | 5 pF | the 2.5 uA target branch |
| sink_gate | preamplifier | 20 pF | the 5 uA drain reference |
| fold_gate | preamplifier | 20 pF | the 2.5 uA fold reference |
| bp_filt | follower | 20 pF, to vdd | the 1 uA follower copy of the bias block |

The channel is powered up in this order:

1. Bring up vdd, vph, vbase, vthr, vclamp and ibias with `rst_n` and `slot` low, the references
   at the levels of the polarity and `holes` at its level. The clock may be stopped.
2. Hold `rst_n` low for at least 30 us after the last of them is up.
3. Release `rst_n` with the clock running, and keep `slot` low for at least 2 us more. The
   sequencer loads `holes` on the first clock edge, and starts no slot before it has.
4. Start the first slot.

The minimum of step 2 is set by the bias currents, not by the switches. The follower's 20 pF
filter starts at vdd and is discharged only by the 1 uA copy of the bias block, which brings it
within 1 mV of its bias 24 to 28 us after the supplies are up, slow_hot being the last (design
notes, schematic). Released earlier, the filter is left above its bias, and only the keeper's
gigaohms pull it in. Once `rst_n` is high the switches are open and the holds filter as before.

The `startup` bench checks the sequence on the whole channel with every block extracted. It
ramps vdd, vph, vbase, vthr, vclamp and ibias from zero in 10 us with `rst_n` low and the clock stopped,
releases `rst_n` and starts the clock 30 us after the ramp ends, and runs three slots of 0, 0.42
and 3.5 pC, ending at the third read. In run L every corner coded the three slots right and read
the 3.5 pC back within 1.4 to 2.3 fC, with the gain from the first two slots of the same run.
The `startup_holes` bench runs the same power-up in hole mode with 0.6 pC of holes in the first
slot, which must code 1, so that a polarity register not loaded before the first slot would show
(design review Q3). In run M every corner coded its three slots right and read 3.5 pC back within
2.16 fC.

## Polarity change

The polarity is set by the board, not by the slot. A change is a sequence, because the
references move by up to 0.55 V through their 100 Ohm and 10 nF (1 us), and because the pump
plates all flip when the sequencer loads the new polarity:

1. With `slot` low, set `holes`, the trim code found for the new polarity, vbase, vthr, vclamp
   and the rest level of `cal` (1.2 V for electrons, 0 V for holes).
2. Keep the clock running and `slot` low for at least 8 us after the last of them is set. On the
   first clock edge with `slot` low the sequencer loads `holes`, and the seven plates move
   together, about 3 pC into `in`, which the preset absorbs. `cal` moves 0.6 pC through Cinj in
   the same way.
3. Start the next slot, or keep the 2 us slot low and discard the first slot after the change.
   No bench runs this second form.

The 8 us are eight time constants of the references, which leave vbase within 0.2 mV and
vclamp within 0.1 mV of their levels. `holes` may change only while `slot` is low, and at least
one clock edge with `slot` low must come before the next slot, or that slot runs with the old
polarity. A slot that rises before the polarity register has loaded after a reset is not run:
the sequencer keeps its phases as with `slot` low until a clock edge with `slot` low has loaded
it.

The `polarity` bench checks the sequence on the whole channel with every block extracted. It
reads two electron slots (0 and 0.42 pC), changes to holes 2 us into a 10 us slot low, reads
1.5825 pC of holes, then a dark and a 0.42 pC hole slot for the hole gain, and changes back to
electrons for a last 1.5825 pC slot. In run L at every corner both first slots after a change
coded 3 and read back within 1.02 fC, and vbase and vclamp were 0.16 mV and 0.08 mV short of
their levels when the first hole slot started. CI runs it at typ, and `make holes` at every
corner.

## Slot timing

The sequencer counts 200 ns ticks from the first rising clock edge after `slot` rises. The
comparator is sampled on the falling clock edge and the code advances on the rising edge, so a
marginal decision has 100 ns to resolve.

| Tick | Action |
|---|---|
| slot low | preset, park and clamp on, track and bypass off, pump drives at rest (low for electrons, high for holes), code and ovf held |
| 0 | preset released, code and ovf cleared |
| 1 | park off, track and bypass on |
| 4 | bypass off |
| 8 | clamp off (first CDS sample), pump armed |
| 9 | earliest useful arrival of the charge |
| 17 | last tick that can start a burst of quanta |
| after each burst | bypass on for one tick, then the pump is armed again until tick 17, so that charge still arriving is pumped; after the seventh quantum it stays off for the rest of the slot |
| 28 | track off (second CDS sample, 4.0 us after the first), code valid, ovf set if the comparator is still high at the falling edge before it, at any code |

The ADC samples `out` between tick 28.5 and the fall of `slot`. Charge that crosses the
threshold after tick 17 is not pumped: it leaves a residual above range and sets ovf. A slot
that ends while the pump is running stops the pump at once, and the next slot starts clean.

## Results

Every figure below comes from run L (`.ci/run` on a clean clone of commit 6e8cdcd, with `signoff
run` on the channel and on each drawn block), and gives the worst over the corners and samples
that the row runs, with where it lies. Every analog block is drawn and simulated extracted: the
core from Magic's own netlist, the preamplifier, sampler, follower and bias from their
extraction with the fingers merged into the schematic's devices and every extracted capacitor
kept. "Model" is the real-number model with the parameters that its bench measured at typical.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| wrong codes, one charge in each range | 0 | 0 | every corner |
| read-back error, code x 0.4375 pC + residual (fC) | 35 | 5.55 | slow_cold |
| code for 3.5 pC | 7 | 7 | every corner |
| settling of 3.5 pC to 1 % of 0.44 pC, worst phase (us) | 2.0 (target 1.8) | 1.75 | slow_cold |
| charge over 0.3 to 1.5 us: wrong codes, ovf, read-back error (fC) | 0, 0, 35 | 0, 0, 1.50 | every corner |
| residual nonlinearity, 0 to 0.44 pC (% of 0.44 pC) | 1.0 | 0.087 | fast_cold |
| ENC, 15 pF, 4 us CDS window (e rms, estimate) | 500 | 424.6 | slow_hot |
| quantum against the mean of seven, 10 samples a corner (%) | 1.0 | 0.27 | slow_cold |
| threshold after trim against 0.49 pC, 16 samples (fC) | 12 | 4.88 | slow_cold |
| trim step (fC) | 20 | 13.0 | slow_hot |
| power (mW) | 1.2 | 1.144 | typ |
| phase margin, smallest of four loops (deg) | 45 | 46.3 | typ (46.3 to 49.0) |
| model against transistors, residual (% of its range) | 1.0 | 0.39 | typ |
| step of the transfer at a range edge (fC) | 4.4 | 1.09 | typ, model |
| wrong codes in the first three slots from zero supplies | 0 | 0 | every corner |
| read-back error of 3.5 pC after power-up (fC) | 35 | 2.29 | slow_hot |
| pre after preset, against vbase (mV) | 15 | 8.9 | fast_cold (0.2 to 8.9) |
| out at s = 0 and 0.30 V, both ends of supply and temperature (V) | 0.35 to 0.85 | 0.383 to 0.832 | ff at 1.08 V and 60 C, ss at 1.32 V and -20 C |

### Hole mode

The hole rows repeat the electron rows with the specification's limits. `make holes` runs every
hole row at every corner, and the figures below come from that target on commit 6e8cdcd (run M,
recorded in `doc/records/holes.md`), with the sources of run L. CI holds the rows at the corners
in the last column, and gave the same figures there.

| Figure | Limit | Worst | Where | In CI |
|---|---|---|---|---|
| wrong codes, one hole charge in each range | 0 | 0 | every corner | typ |
| read-back error (fC) | 35 | 6.26 | fast_cold | typ (3.37) |
| code for 3.5 pC | 7 | 7 | every corner | |
| settling of 3.5 pC to 1 % of 0.44 pC, worst phase (us) | 2.0 | 1.90 | slow_hot | |
| residual nonlinearity, 0 to 0.44 pC (% of 0.44 pC) | 1.0 | 0.132 | slow_hot | |
| ENC (e rms, estimate) | 500 | 427.2 | slow_hot | |
| threshold after trim against 0.49 pC, 16 samples (fC) | 12 | 5.00 | slow_hot | slow_cold (4.24) |
| 0.49 pC in the trim range, mean and 3 sigma | 0 to 1 | 0.216 to 0.473 | slow_cold | slow_cold |
| trim step (fC) | 20 | 11.8 | slow_hot | every corner |
| power (mW) | 1.2 (margin 1.17) | 1.118 | typ | typ |
| phase margin at the hole operating point (deg) | 45 | 46.3 | slow_hot | every corner |
| headroom, open-loop gain (mV, dB) | 30, 67 | 30.9, 71.2 | slow_hot | slow corners |
| pre after preset, against vbase (mV) | 15 | -11.0 | slow_cold | every corner |
| after 20 pC: code of the empty slot, its residual, error of the next (fC) | 0, 5, 35 | 0, 0.03, 0.13 | fast_cold | |
| start-up from zero supplies: wrong codes, read-back error (fC) | 0, 35 | 0, 2.16 | typ | typ |
| polarity change: wrong codes, read-back error after it (fC) | 0, 35 | 0, 1.02 | slow_hot | typ (0.89) |
| model against transistors in hole mode (% of its range) | 1.0 | 0.45 | typ | |

The hole mode settles 3.5 pC in 1.90 us at slow_hot against the specification's 2.0 us, slower
than the electron mode's 1.75 us and beyond the project's 1.8 us design target, which is held
for electrons alone.

The sequencer's figures are in the verification table below. Not met: the plan's 400 ns
settling of the follower (3.1 us at slow_hot today) and the preamplifier's 30 mV headroom at
the crossed corners ff and sf with 1.08 V and 60 C. Both are listed with their attempts in the
design notes.

The corners are typ (tt, 1.20 V, 27 C), slow_hot (ss, 1.08 V, 60 C, resistors wcs), slow_cold
(ss, 1.08 V, -20 C, wcs) and fast_cold (ff, 1.32 V, -20 C, bcs). MIM capacitors stay typical.
Crossed corners (sf and fs, and resistors against transistors) were run once outside CI (run X),
with the core drawn and the preamplifier as a schematic, and are listed in the design notes.
There every row held except the preamplifier's headroom at ff and sf with 1.08 V and 60 C, which
fell to 5 mV against the project's 30 mV while the open-loop gain stayed above 73 dB. Run X does
not stand for stability: on the drawn preamplifier the reset loop's phase margin fails the
45 deg stability row at ff and at sf with 1.08 V and 60 C. It holds at the four corners above.

### Transfer

![transfer](transfer.png)

The transfer of the model across the eight ranges, in steps of 2 fC from 0 to 3.6 pC, is
recorded in `doc/records/transfer.csv` by `make transfer` with the parameters that the model
bench measured in run H. The read-back error stays within 0.79 fC, and the largest
nonlinearity of any range is 0.091 % of 0.44 pC, in range 1. Both come from the charges just
above the threshold (0.508 pC is the worst), which reach it only late and send their first
quantum late, so that their residual has less time to settle. The model's only curvature is the
follower's, so it says nothing of the preamplifier's own nonlinearity, which the transistor
benches measure. Each range edge moves the read-back by at most 0.75 fC, so the quanta join
without a visible step.

### Residual nonlinearity

![linearity](linearity.png)

Twelve charges from 0 to 0.44 pC, read at `out` on transistors at each corner, against a line
fitted to each corner's points, in run L. The deviation stays within 0.087 % of 0.44 pC
(0.38 fC) against the specification's 1 % (and its 0.5 % stretch). The bench runs on the analog
part with the sequencer's phases from sources, because no quantum is sent below the threshold.
Run H read 0.037 % on the whole channel, and the design notes compare the two forms.

## Noise

![noise](noise.png)

The noise is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in transient. The `.noise` spectrum of the channel in its integrating state is weighted
by the CDS transfer 4 sin^2(pi f T) with T = 4 us and by the sampler's RC, and the kT/C of both
samples, the leakage shot noise and the follower's noise at `out` are added in quadrature. The
estimate at slow_hot is 424.6 e rms with electrons and 427.2 e rms with holes, with every
block drawn (runs L and M), against 500 e rms and the project's 450 e aim. In hole mode the
plates rest on vph, so vph's noise reaches `in` through the quanta as vpl's does for electrons,
and the bench holds `pre` 0.2 V below vbase by a noiseless DC current through its bias path.

The estimate leaves out:
- the noise of the switches while they move, and the charge they inject, which the pedestal of a
  dark frame removes;
- the ADC's own noise;
- noise below 1 kHz at `out`, which assumes that a dark frame renews the pedestal at least every
  millisecond.

## Power

1.144 mW with electrons and 1.118 mW with holes, at typical and 1.2 V over one slot with three
quanta, from every supply and reference, with every block drawn (`power` and `power_holes`
benches, run L), against 1.2 mW and the project's 1.17 mW margin. By the design's branch currents,
not by a measurement, the preamplifier takes about 0.85 mA of it, the follower 21 uA and the bias
branches about 15 uA. The discriminators drew 20.2 uA with electrons and 22.9 uA with holes on the
extracted core alone at typ (design notes).

## Threshold trim

The firing charge of each channel is trimmed to 0.49 pC with the three trim pins, using the test
charge on `cal`, once for each polarity that the channel will read. Each polarity has its own
comparator and trim DAC, so the two codes differ, and the board keeps both. A higher code fires
at a larger charge in both polarities. The search is `tcl/trim.tcl`. It asks for the firing
charge of one trim code inside a bracket, and it is the same code on the tester and on the
benches:

- On the tester, the comparator is not a pin, so a firing charge is found by bisection on
  steps of `cal` (Q = Cinj x step), falling from 1.2 V for electrons and rising from 0 V for
  holes, one slot each, with code 1 or more meaning that the pump fired. A 120 fC bracket takes
  seven slots to 1 fC.
- On the benches, a slow ramp of test charge in one run gives the charge at which the
  comparator output crosses half the supply.

The search runs as follows:

1. Hold the channel in slots as in normal operation and start each ramp at tick 9.
2. At trim code 0 and trim code 7, ramp from 400 to 520 fC and from 460 to 580 fC at 0.05 fC/ns,
   and take the charge at which the pump first fires. A bracket that misses is moved by its own
   span, at most four times.
3. The step is the span of the two firing charges over seven. Predict the code nearest 490 fC.
4. Measure that code finely (a 24 fC bracket at 0.01 fC/ns), then its neighbour on the far side
   of 490 fC, walking on while both lie on one side.
5. Keep the code whose firing charge is nearer to 490 fC.

A channel needs at least four firing charges. In run L the electron trim step is 13.0 fC at
worst (slow_hot), and codes 0 and 7 fire 79.6 fC apart at typical (`trim_dac` bench), so the
range covers three sigma of the preamplifier's and comparator's offset. With holes the step is
11.8 fC at worst (slow_hot), and codes 0 and 7 fire at 470 and 550 fC at typical
(`trim_dac_holes`), so 0.49 pC lies near code 2.

`make trim-record` runs the same procedure on the model over 300 mismatch samples, each a
threshold offset drawn with a sigma of 3 mV (the discriminator's design bound, above the 1.8 fC
spread of the firing charge over 16 transistor samples) from a fixed seed. The record is
`doc/records/trim_model.csv`. With the parameters of run H, every one of the 300 searches ends
on a code, and the largest error after trim is 5.37 fC.

## Offsets after trim

The threshold offset is stated after trim. With electrons, over 16 mismatch samples at each of
slow_cold and slow_hot, the trimmed firing charge lies within 4.88 fC of 0.49 pC, against 12 fC,
and 0.49 pC stays inside the trim range at mean and 3 sigma, 0.073 of the way from code 0's
firing charge at worst (slow_cold, run L). With holes, over 16 samples at slow_cold, it lies
within 4.24 fC, at 0.216 to 0.473 of the range at mean and 3 sigma (run L), and over 16 samples
at each of slow_cold and slow_hot within 5.00 fC (run M).
Before trim, the preset leaves `pre` 8.9 mV above vbase at worst with electrons (fast_cold) and
11.0 mV below it with holes (slow_cold).

## Gain calibration

The absolute spread of cap_cmim sets Cf, the quanta and Cinj together, so it is a gain error
common to the eight ranges of a channel. It is removed by flat-field calibration of the
detector, and the benches keep MIM capacitors typical for that reason. What calibration cannot
remove is the mismatch between quanta, which the common-centroid array holds within 0.33 % of
the mean on the extracted core.

## Verification

| What | How | Result |
|---|---|---|
| sequencer | self-checking testbench around the model in both polarities, every range, 3.6 and 5 pC, late comparator edges, back-to-back slots, slot falling while pumping, rst_n in a slot, charge delivered over 0.3 to 2.4 us, a comparator that rises between the falling edge and the second sample, polarity changes between slots, a slot that rises before the first clock edge after reset | 0 failures |
| reset | Icarus, every input unknown or toggling during reset, `holes` unknown, low and high | 0 unknown outputs |
| sequencer flow | OpenROAD flow of the kit, slow and fast corners, 5 % derate, 5 MHz | setup slack 59.5 ns, hold slack 0.127 ns, 0 router violations |
| drawn blocks | DRC and LVS of the core, preamplifier, sampler, follower and bias in sign-off, extraction by Magic, each block's own row on its extraction | clean, matched, rows met |
| merged netlists | fingers of each extraction summed into the schematic's devices, each group within 1 % of the schematic's width or MIM area (`tcl/merge.tcl`) | every group matched |
| start-up | `startup` bench at every corner from zero supplies, `rst_n` released at the stated minimum, three slots; `startup_holes` at typ in CI and at every corner in `make holes`, with 0.6 pC of holes in the first slot | codes right, 3.5 pC read back within 2.3 fC |
| polarity change | `polarity` bench, a change to holes and back, each in one slot low of 10 us with the references on the board's sources | codes right, first slot after each change read back within 1.1 fC |
| planted faults | trim bits 1 and 2 swapped, one quantum 3 % small, a broken unit in the core, a sequencer that wraps past code 7, a sequencer that starts the first slot before its polarity has loaded | all five caught |

Open items stay in `signoff/pending` with their best figures.
