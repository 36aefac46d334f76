.include spice/core.spice
.include spice/channel.spice
.include benches/board.spice

.param trim_code0=0 trim_code1=0 trim_code2=0

* FRONT END
* The logic is replaced by drivers of 200 Ohm: the preamplifier is released at 1 us and the
* sampler tracks as in a slot, so pre carries its normal load.
xdut in pre s out cal vph vpl vbase vthr vclamp ibias trim0 trim1 trim2 holes comp
+ reset park track bypass clamp settle pump0 pump1 pump2 pump3 pump4 pump5 pump6 vdd 0 channel_analog

* The settle switches are closed for the first 150 ns, so that each operating point finds the
* held gates on their references. With the keepers alone it railed pre at two trim codes in hole
* mode at slow_cold.
Vsettle_src settle_drive 0 pwl(0 {vdd} 150n {vdd} 151n 0)
Rsettle settle_drive settle 200
Vreset_src reset_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rreset reset_drive reset 200
Vpark_src park_drive 0 pwl(0 {vdd} 1.2u {vdd} 1.201u 0)
Rpark park_drive park 200
Vtrack_src track_drive 0 pwl(0 0 1.2u 0 1.201u {vdd})
Rtrack track_drive track 200
Vclamp_src clamp_drive 0 pwl(0 {vdd} 2.2u {vdd} 2.201u 0)
Rclamp clamp_drive clamp 200
Rbypass bypass 0 200
Vpump pump_idle 0 {holes*vdd}
Rpump0 pump0 pump_idle 200
Rpump1 pump1 pump_idle 200
Rpump2 pump2 pump_idle 200
Rpump3 pump3 pump_idle 200
Rpump4 pump4 pump_idle 200
Rpump5 pump5 pump_idle 200
Rpump6 pump6 pump_idle 200
Vcal_src cal_board 0 0
Rcal cal_board cal 50
Ccomp comp 0 5f

* CHARGE RAMP
* 0.1 pC/us from 2.5 us, slow next to the comparator's delay.
Iramp det 0 pwl(0 0 2.5u 0 2.501u {charge_sign*100n})

.control
save v(comp)
let charges = unitvec(8)
let code = 0
while code lt 8
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4)
  alterparam trim_code0 = $&bit0
  alterparam trim_code1 = $&bit1
  alterparam trim_code2 = $&bit2
  reset
  tran 10n 9.5u
  unlet tfire
  meas tran tfire when v(comp)=0.5 rise=1 from=2.5u
  let charges[code] = ((tfire - 2.5e-6) * 100e-9 + (tfire - 1e-6) * 100e-12) * 1e15
  let charge = charges[code]
  echo "code $&code fires at $&charge fC"
  let code = code + 1
end
let step = 0
let k = 1
while k lt 8
  if abs(charges[k] - charges[k - 1]) gt step
    let step = abs(charges[k] - charges[k - 1])
  end
  let k = k + 1
end
let span = charges[7] - charges[0]
echo "step_fc = $&step"
echo "span_fc = $&span"
.endc
