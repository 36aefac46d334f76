* Ludex polarity change: electrons, a change to holes in one slot low, holes, and back
.include spice/core.spice
.include spice/channel.spice
.include benches/board.spice
.include benches/channel_board.spice

.param holes=0 leakage=0
.param trim_code0=0 trim_code1=0 trim_code2=1

* SLOTS
* Six slots of 6 us. Slots 0 and 1 read electrons and slots 2 to 4 holes, slot 5 electrons again.
* Each change is made 2 us into the slot low before slots 2 and 5, and slot stays low for the
* datasheet's minimum of 8 us after it.
.param change_holes=18.05u change_electrons=50.05u
.csparam change_holes={change_holes} change_electrons={change_electrons} supply={vdd}
Vrst_src rst_board 0 pwl(0 0 150n 0 151n {vdd})
Rrst rst_board rst_n 50
Vslot_src slot_board 0 pwl(0 0 2.05u 0 2.051u {vdd} 8.05u {vdd} 8.051u 0 10.05u 0 10.051u {vdd}
+ 16.05u {vdd} 16.051u 0 26.05u 0 26.051u {vdd} 32.05u {vdd} 32.051u 0 34.05u 0 34.051u {vdd}
+ 40.05u {vdd} 40.051u 0 42.05u 0 42.051u {vdd} 48.05u {vdd} 48.051u 0 58.05u 0 58.051u {vdd}
+ 64.05u {vdd} 64.051u 0)
Rslot slot_board slot 50

* CHARGES
* At tick 9 of each slot: electrons 0.42 pC in slot 1 and 1.5825 pC in slot 5, holes 1.5825 pC
* in slot 2 and 0.42 pC in slot 4. The detector's leakage turns with the polarity.
.param tq=15n
Iq1 det 0 pulse(0 {0.420p/tq} 12.0u 5n 5n 10n 1)
Iq2 0 det pulse(0 {1.5825p/tq} 28.0u 5n 5n 10n 1)
Iq4 0 det pulse(0 {0.420p/tq} 44.0u 5n 5n 10n 1)
Iq5 det 0 pulse(0 {1.5825p/tq} 60.0u 5n 5n 10n 1)
Ileak_turning det 0 pwl(0 100p {change_holes} 100p {change_holes+10n} -100p
+ {change_electrons} -100p {change_electrons+10n} 100p)
Vcal_src cal_board 0 pwl(0 1.2 1u 1.2)
Rcal cal_board cal 50

.options reltol=1e-4

.control
* The change on the board's own sources: holes, vbase, vthr, vclamp and the rest level of cal.
let t1 = change_holes
let t2 = t1 + 10e-9
let t3 = change_electrons
let t4 = t3 + 10e-9
let v_high = supply
alter @vholes[pwl] = [ 0 0 $&t1 0 $&t2 $&v_high $&t3 $&v_high $&t4 0 ]
alter @vbase_src[pwl] = [ 0 0.30 $&t1 0.30 $&t2 0.85 $&t3 0.85 $&t4 0.30 ]
alter @vthr_src[pwl] = [ 0 0.79 $&t1 0.79 $&t2 0.36 $&t3 0.36 $&t4 0.79 ]
alter @vclamp_ref_src[pwl] = [ 0 0 $&t1 0 $&t2 0.28 $&t3 0.28 $&t4 0 ]
alter @vcal_src[pwl] = [ 0 1.2 $&t1 1.2 $&t2 0 $&t3 0 $&t4 1.2 ]
save v(out) v(code0) v(code1) v(code2) v(ovf) v(vbase) v(vclamp)
tran 20n 64.1u

compose charge values 0 0.420 1.5825 0 0.420 1.5825
compose expected values 0 0 3 0 0 3
compose rise values 2.05 10.05 26.05 34.05 42.05 58.05
let nslot = 6
let vout = unitvec(nslot)
let code = unitvec(nslot)
let overflow = unitvec(nslot)
let k = 0
while k lt nslot
  let tread = (rise[k] + 5.95) * 1e-6
  let tfrom = tread - 0.1e-6
  let tto = tread + 0.1e-6
  unlet outk c0 c1 c2 ov
  meas tran outk avg v(out) from=$&tfrom to=$&tto
  meas tran c0 find v(code0) at=$&tread
  meas tran c1 find v(code1) at=$&tread
  meas tran c2 find v(code2) at=$&tread
  meas tran ov find v(ovf) at=$&tread
  let vout[k] = outk
  let code[k] = (c0 gt 0.5) + 2 * (c1 gt 0.5) + 4 * (c2 gt 0.5)
  let overflow[k] = ov gt 0.5
  let k = k + 1
end

* Pedestal and gain of each polarity from its dark slot and its 0.42 pC slot.
let gain_electrons = (vout[1] - vout[0]) / (charge[1] - charge[0])
let gain_holes = (vout[4] - vout[3]) / (charge[4] - charge[3])
let residual_holes = (vout[2] - vout[3]) / gain_holes
let residual_electrons = (vout[5] - vout[0]) / gain_electrons
let error_holes = (code[2] * 0.4375 + residual_holes - charge[2]) * 1000
let error_electrons = (code[5] * 0.4375 + residual_electrons - charge[5]) * 1000
let residual_error_fc = abs(error_holes)
if abs(error_electrons) gt residual_error_fc
  let residual_error_fc = abs(error_electrons)
end

let code_errors = 0
let ovf_count = 0
let k = 0
while k lt nslot
  if code[k] ne expected[k]
    let code_errors = code_errors + 1
  end
  let ovf_count = ovf_count + overflow[k]
  let charge_k = charge[k]
  let code_k = code[k]
  let out_k = vout[k]
  let ovf_k = overflow[k]
  echo "slot $&k: charge $&charge_k pC, code $&code_k, ovf $&ovf_k, out $&out_k V"
  let k = k + 1
end

* How far vbase and vclamp still were from their levels when the first hole slot started.
let tstart = 26.2e-6
unlet vbase_start vclamp_start
meas tran vbase_start find v(vbase) at=$&tstart
meas tran vclamp_start find v(vclamp) at=$&tstart
let vbase_short = (0.85 - vbase_start) * 1000
let vclamp_short = (0.28 - vclamp_start) * 1000
echo "at the first hole slot vbase is $&vbase_short mV and vclamp $&vclamp_short mV short"
echo "error_holes_fc = $&error_holes"
echo "error_electrons_fc = $&error_electrons"
echo "gain_electrons_v_per_pc = $&gain_electrons"
echo "gain_holes_v_per_pc = $&gain_holes"
echo "code_errors = $&code_errors"
echo "ovf_count = $&ovf_count"
echo "residual_error_fc = $&residual_error_fc"
.endc
.end
