.include spice/core.spice
.include spice/channel.spice
.include benches/board.spice
.include benches/phases.spice

.param trim_code0=0 trim_code1=0 trim_code2=1

* SLOTS
* Tick 0 of slot k is at 2.2 us + 8 us k, and out is read at 8 us + 8 us k, after track ends.
.param slot_start=2.2u

* CHARGES
* The small charges show a cascode leaving saturation near the baseline.
.param tq=15n
Iq1 det 0 pulse(0 {charge_sign*0.010p/tq} 12.0u 5n 5n 10n 1)
Iq2 det 0 pulse(0 {charge_sign*0.020p/tq} 20.0u 5n 5n 10n 1)
Iq3 det 0 pulse(0 {charge_sign*0.040p/tq} 28.0u 5n 5n 10n 1)
Iq4 det 0 pulse(0 {charge_sign*0.055p/tq} 36.0u 5n 5n 10n 1)
Iq5 det 0 pulse(0 {charge_sign*0.110p/tq} 44.0u 5n 5n 10n 1)
Iq6 det 0 pulse(0 {charge_sign*0.165p/tq} 52.0u 5n 5n 10n 1)
Iq7 det 0 pulse(0 {charge_sign*0.220p/tq} 60.0u 5n 5n 10n 1)
Iq8 det 0 pulse(0 {charge_sign*0.275p/tq} 68.0u 5n 5n 10n 1)
Iq9 det 0 pulse(0 {charge_sign*0.330p/tq} 76.0u 5n 5n 10n 1)
Iq10 det 0 pulse(0 {charge_sign*0.385p/tq} 84.0u 5n 5n 10n 1)
Iq11 det 0 pulse(0 {charge_sign*0.440p/tq} 92.0u 5n 5n 10n 1)
Vcal_src cal_board 0 0
Rcal cal_board cal 50

.control
save v(out) v(comp)
tran 20n 98u

* The line fit is made by the post script from the points echoed here. No pump acts in this
* deck, so each point carries the comparator's peak from the first CDS sample to the second,
* the span in which the sequencer would send a quantum or raise ovf.
compose charge values 0 0.010 0.020 0.040 0.055 0.110 0.165 0.220 0.275 0.330 0.385 0.440
let k = 0
while k lt 12
  let tread = 8.0e-6 + 8e-6 * k
  let tfrom = tread - 0.1e-6
  let tto = tread + 0.1e-6
  let topen = tread - 4.2e-6
  let tclose = tread - 0.2e-6
  unlet outk compk
  meas tran outk avg v(out) from=$&tfrom to=$&tto
  meas tran compk max v(comp) from=$&topen to=$&tclose
  let charge_k = charge[k]
  echo "point $&charge_k $&outk $&compk"
  let k = k + 1
end
.endc
