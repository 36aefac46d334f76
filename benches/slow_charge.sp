* Ludex channel with charge delivered slower than one quantum a period
.include spice/core.spice
.include spice/channel.spice
.include benches/board.spice
.include benches/channel_board.spice

.param holes=0
.param trim_code0=0 trim_code1=0 trim_code2=1

* SLOTS
* Slot k rises at 2.05 us + 8 us k, so tick 0 starts with the clock edge at 2.2 us + 8 us k.
Vrst_src rst_board 0 pwl(0 0 150n 0 151n {vdd})
Rrst rst_board rst_n 50
Vslot_src slot_board 0 pulse(0 {vdd} 2.05u 1n 1n 6u 8u)
Rslot slot_board slot 50

* CHARGES
* Slot 0 is dark and slot 1 sets the gain with a short pulse. Slots 2 to 4 take a constant
* current from tick 9: 1.2 pC over 1.5 us comes in about one quantum every three periods, so
* each quantum ends its burst and the next needs the pump armed again.
Iq1 det 0 pulse(0 {0.420p/15n} 12.0u 5n 5n 10n 1)
Iq2 det 0 pulse(0 {1.20p/1.5u} 20.0u 5n 5n {1.5u-5n} 1)
Iq3 det 0 pulse(0 {2.05p/0.9u} 28.0u 5n 5n {0.9u-5n} 1)
Iq4 det 0 pulse(0 {3.20p/0.3u} 36.0u 5n 5n {0.3u-5n} 1)
Vcal_src cal_board 0 0
Rcal cal_board cal 50

.options reltol=1e-4

.control
save v(out) v(code0) v(code1) v(code2) v(ovf)
tran 20n 42u

compose charge values 0 0.420 1.20 2.05 3.20
compose expected values 0 0 2 4 7
let nslot = 5
let vout = unitvec(nslot)
let code = unitvec(nslot)
let flag = unitvec(nslot)
let half = 0.5
let k = 0
while k lt nslot
  let tread = 8.0e-6 + 8e-6 * k
  let tfrom = tread - 0.1e-6
  let tto = tread + 0.1e-6
  unlet outk c0 c1 c2 ov
  meas tran outk avg v(out) from=$&tfrom to=$&tto
  meas tran c0 find v(code0) at=$&tread
  meas tran c1 find v(code1) at=$&tread
  meas tran c2 find v(code2) at=$&tread
  meas tran ov find v(ovf) at=$&tread
  let vout[k] = outk
  let code[k] = (c0 gt half) + 2 * (c1 gt half) + 4 * (c2 gt half)
  let flag[k] = ov gt half
  let k = k + 1
end

let gain = (vout[1] - vout[0]) / (charge[1] - charge[0])
let quantum = 0.4375
let code_errors = 0
let ovf_count = 0
let worst = 0
let k = 2
while k lt nslot
  let residual = (vout[k] - vout[0]) / gain
  let error = (code[k] * quantum + residual - charge[k]) * 1000
  if code[k] ne expected[k]
    let code_errors = code_errors + 1
  end
  let ovf_count = ovf_count + flag[k]
  if abs(error) gt worst
    let worst = abs(error)
  end
  let charge_k = charge[k]
  let code_k = code[k]
  let flag_k = flag[k]
  echo "slot $&k: charge $&charge_k pC, code $&code_k, ovf $&flag_k, residual $&residual pC, error $&error fC"
  let k = k + 1
end
echo "code_errors = $&code_errors"
echo "ovf_count = $&ovf_count"
echo "residual_error_fc = $&worst"
.endc
.end
