.include spice/core.spice
.include spice/channel.spice
.include benches/board.spice
.include benches/channel_board.spice

.param trim_code0=0 trim_code1=0 trim_code2=1

* SLOTS
* slot stays low for 2 us, the shortest reset allowed. Slots 0 and 1 set pedestal and gain.
Vrst_src rst_board 0 pwl(0 0 150n 0 151n {vdd})
Rrst rst_board rst_n 50
Vslot_src slot_board 0 pulse(0 {vdd} 2.05u 1n 1n 6u 8u)
Rslot slot_board slot 50
Vcal_src cal_board 0 0
Rcal cal_board cal 50
.param tq=15n
Iq1 det 0 pulse(0 {charge_sign*0.300p/tq} 12.0u 5n 5n 10n 1)
Iq2 det 0 pulse(0 {charge_sign*20p/tq} 20.0u 5n 5n 10n 1)
Iq4 det 0 pulse(0 {charge_sign*0.250p/tq} 36.0u 5n 5n 10n 1)

.control
save v(out) v(code0) v(code1) v(code2)
tran 20n 40.2u

unlet out0 out1 out3 out4 c0 c1 c2
meas tran out0 avg v(out) from=7.9u to=8.1u
meas tran out1 avg v(out) from=15.9u to=16.1u
meas tran out3 avg v(out) from=31.9u to=32.1u
meas tran out4 avg v(out) from=39.9u to=40.1u
meas tran c0 find v(code0) at=32.0u
meas tran c1 find v(code1) at=32.0u
meas tran c2 find v(code2) at=32.0u
let gain = (out1 - out0) / 0.300
let empty_code = (c0 gt 0.5) + 2 * (c1 gt 0.5) + 4 * (c2 gt 0.5)
let empty_fc = abs((out3 - out0) / gain) * 1000
let after_fc = abs((out4 - out0) / gain - 0.250) * 1000
echo "empty_code = $&empty_code"
echo "empty_fc = $&empty_fc"
echo "after_fc = $&after_fc"
.endc
