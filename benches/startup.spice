.include spice/core.spice
.include spice/channel.spice
.include benches/board.spice
.include benches/channel_board.spice

.param trim_code0=0 trim_code1=0 trim_code2=1

* POWER-UP
* Supplies, references and ibias ramp from zero in 10 us with rst_n low and the clock stopped.
* rst_n rises and the clock starts at the datasheet's minimum, 30 us after the ramp ends.
.param ramp_from=0 release=40u clock_start={release}
.csparam release={release}
Vrst_src rst_board 0 pwl(0 0 {release} 0 {release+1n} {vdd})
Rrst rst_board rst_n 50

* SLOTS
* Slot k rises 2.05 us + 8 us k after rst_n, so the clock runs with slot low for 2 us first.
* Slot 0 carries first_charge, set by the deck with the code it must give, slot 1 0.42 pC and
* slot 2 3.5 pC, each at tick 9. Slots 0 and 1 give the pedestal and the gain.
Vslot_src slot_board 0 pulse(0 {vdd} {release+2.05u} 1n 1n 6u 8u)
Rslot slot_board slot 50
.param tq=15n
.csparam first_charge={first_charge} first_code={first_code}
Iq0 det 0 pulse(0 {charge_sign*first_charge*1p/tq} {release+4.0u} 5n 5n 10n 1)
Iq1 det 0 pulse(0 {charge_sign*0.420p/tq} {release+12.0u} 5n 5n 10n 1)
Iq2 det 0 pulse(0 {charge_sign*3.500p/tq} {release+20.0u} 5n 5n 10n 1)
Vcal_src cal_board 0 0
Rcal cal_board cal 50

.options reltol=1e-4

.control
save v(out) v(code0) v(code1) v(code2) v(ovf) v(xdut.xdriven.xanalog.xfollower.bp_filt)
let tstop = release + 24.1u
tran 20n $&tstop

compose charge values 0 0.420 3.500
compose expected values 0 0 7
let charge[0] = first_charge
let expected[0] = first_code
let vout = unitvec(3)
let code = unitvec(3)
let overflow = unitvec(3)
let k = 0
while k lt 3
  let tread = release + 8.0e-6 + 8e-6 * k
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

let left0 = charge[0] - expected[0] * 0.4375
let left1 = charge[1] - expected[1] * 0.4375
let gain = (vout[1] - vout[0]) / (left1 - left0)
let residual = (vout[2] - vout[0]) / gain + left0
let error = code[2] * 0.4375 + residual - charge[2]
let residual_error_fc = abs(error) * 1000
let code_errors = 0
let k = 0
while k lt 3
  if code[k] ne expected[k]
    let code_errors = code_errors + 1
  end
  let charge_k = charge[k]
  let code_k = code[k]
  let out_k = vout[k]
  let ovf_k = overflow[k]
  echo "slot $&k: charge $&charge_k pC, code $&code_k, ovf $&ovf_k, out $&out_k V"
  let k = k + 1
end

* The follower's filter is the slowest hold, so its move after the release shows whether the
* holds had settled.
unlet filter_release filter_end
meas tran filter_release find v(xdut.xdriven.xanalog.xfollower.bp_filt) at=$&release
let third_read = release + 24u
meas tran filter_end find v(xdut.xdriven.xanalog.xfollower.bp_filt) at=$&third_read
let filter_move_mv = (filter_end - filter_release) * 1000
echo "bp_filt at release $&filter_release V, moved $&filter_move_mv mV by the third read"
echo "gain_v_per_pc = $&gain"
echo "code_errors = $&code_errors"
echo "residual_error_fc = $&residual_error_fc"
.endc
