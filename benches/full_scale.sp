* Ludex channel full scale: 3.5 pC at tick 7 and at tick 7 plus 60 ns
.include spice/core.spice
.include spice/channel.spice
.include benches/board.spice
.include benches/channel_board.spice

.param trim_code0=0 trim_code1=0 trim_code2=1

* SLOTS
Vrst_src rst_board 0 pwl(0 0 150n 0 151n {vdd})
Rrst rst_board rst_n 50
Vslot_src slot_board 0 pulse(0 {vdd} 2.05u 1n 1n 6u 8u)
Rslot slot_board slot 50

* CHARGES
.param tq=15n
Iq0 det 0 pulse(0 {3.5p/tq} 3.6u 5n 5n 10n 1)
Iq1 det 0 pulse(0 {3.5p/tq} 11.66u 5n 5n 10n 1)
Vcal_src cal_board 0 0
Rcal cal_board cal 50

.control
save v(pre) v(code0) v(code1) v(code2)
tran 20n 16u

* The residual at pre must stay within 1 % of 0.44 pC, 4.4 mV across Cf, of its value at tick 25.
compose injection values 3.6e-6 11.66e-6
let tolerance = 0.0044
let k = 0
while k lt 2
  let tslot = 2.2e-6 + 8e-6 * k
  let tinj = injection[k]
  let tfinal = tslot + 25e-6 / 5
  let tfrom = tfinal - 0.1e-6
  let tread = tslot + 27.5e-6 / 5
  unlet final c0 c1 c2 tlast
  meas tran final avg v(pre) from=$&tfrom to=$&tfinal
  meas tran c0 find v(code0) at=$&tread
  meas tran c1 find v(code1) at=$&tread
  meas tran c2 find v(code2) at=$&tread
  let deviation = abs(v(pre) - final)
  meas tran tlast when deviation=$&tolerance cross=last from=$&tinj to=$&tfinal
  let settle = (tlast - tinj) * 1e6
  let code = (c0 gt 0.5) + 2 * (c1 gt 0.5) + 4 * (c2 gt 0.5)
  echo "code = $&code"
  echo "settle_us = $&settle"
  let k = k + 1
end
.endc
.end
