.include spice/core.spice
.include spice/channel.spice
.include benches/board.spice
.include benches/channel_board.spice

.param trim_code0=0 trim_code1=0 trim_code2=1

* SLOTS
* Slot k rises at 2.05 us + 8 us k, so tick 0 starts with the clock edge at 2.2 us + 8 us k.
Vrst_src rst_board 0 pwl(0 0 150n 0 151n {vdd})
Rrst rst_board rst_n 50
Vslot_src slot_board 0 pulse(0 {vdd} 2.05u 1n 1n 6u 8u)
Rslot slot_board slot 50

* CHARGES
* Electrons from the sensor at tick 9, 15 ns of charge per pulse. Slot 0 is dark, slot 1 sets
* the gain near the top of the first range, slots 2 to 9 carry 0.27 pC plus one quantum more each.
* Slots 3, 5, 7 and 9 take their charge 60 ns into the clock period. Its crossing then just
* misses a falling edge, so pre waits longest at the rail for its first quantum.
.param tq=15n
Iq1 det 0 pulse(0 {charge_sign*0.420p/tq} 12.0u 5n 5n 10n 1)
Iq2 det 0 pulse(0 {charge_sign*0.2700p/tq} 20.0u 5n 5n 10n 1)
Iq3 det 0 pulse(0 {charge_sign*0.7075p/tq} 28.06u 5n 5n 10n 1)
Iq4 det 0 pulse(0 {charge_sign*1.1450p/tq} 36.0u 5n 5n 10n 1)
Iq5 det 0 pulse(0 {charge_sign*1.5825p/tq} 44.06u 5n 5n 10n 1)
Iq6 det 0 pulse(0 {charge_sign*2.0200p/tq} 52.0u 5n 5n 10n 1)
Iq7 det 0 pulse(0 {charge_sign*2.4575p/tq} 60.06u 5n 5n 10n 1)
Iq8 det 0 pulse(0 {charge_sign*2.8950p/tq} 68.0u 5n 5n 10n 1)
Iq9 det 0 pulse(0 {charge_sign*3.3325p/tq} 76.06u 5n 5n 10n 1)
Vcal_src cal_board 0 0
Rcal cal_board cal 50

* While pre sits at the rail, gear at the default reltol lost up to 7 fC from in over seven
* quanta, more the longer pre waited for its first quantum. reltol=1e-4 keeps it near 2 fC.
.options reltol=1e-4

.control
save v(out) v(code0) v(code1) v(code2) v(pre)
tran 20n 82u

compose charge values 0 0.420 0.2700 0.7075 1.1450 1.5825 2.0200 2.4575 2.8950 3.3325
let nslot = 10
let vout = unitvec(nslot)
let code = unitvec(nslot)
let half = 0.5
let k = 0
while k lt nslot
  let tread = 8.0e-6 + 8e-6 * k
  let tfrom = tread - 0.1e-6
  let tto = tread + 0.1e-6
  unlet outk c0 c1 c2
  meas tran outk avg v(out) from=$&tfrom to=$&tto
  meas tran c0 find v(code0) at=$&tread
  meas tran c1 find v(code1) at=$&tread
  meas tran c2 find v(code2) at=$&tread
  let vout[k] = outk
  let code[k] = (c0 gt half) + 2 * (c1 gt half) + 4 * (c2 gt half)
  let k = k + 1
end

* Dark slot gives the pedestal, slot 1 the gain, both inside the first range.
let gain = (vout[1] - vout[0]) / (charge[1] - charge[0])
let quantum = 0.4375
let code_errors = 0
let worst = 0
let out_lo = vout[0]
let out_hi = vout[0]
let out_k = vout[0]
echo "slot 0: dark, out $&out_k V, the pedestal"
let out_k = vout[1]
let charge_k = charge[1]
echo "slot 1: charge $&charge_k pC, out $&out_k V, the gain"
let k = 2
while k lt nslot
  let expected = k - 2
  let residual = (vout[k] - vout[0]) / gain
  let error = (code[k] * quantum + residual - charge[k]) * 1000
  if code[k] ne expected
    let code_errors = code_errors + 1
  end
  if abs(error) gt worst
    let worst = abs(error)
  end
  if vout[k] lt out_lo
    let out_lo = vout[k]
  end
  if vout[k] gt out_hi
    let out_hi = vout[k]
  end
  let charge_k = charge[k]
  let code_k = code[k]
  echo "slot $&k: charge $&charge_k pC, code $&code_k, residual $&residual pC, error $&error fC"
  let k = k + 1
end
echo "gain_v_per_pc = $&gain"
echo "code_errors = $&code_errors"
echo "residual_error_fc = $&worst"
echo "out_min_v = $&out_lo"
echo "out_max_v = $&out_hi"
.endc
