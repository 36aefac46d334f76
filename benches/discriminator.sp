discriminator testbench
.include spice/discriminator.spice

.param code=4 center=0.79 span=6m rate=0.5e3 ramp_on=1 step_on=0
.param rise_target=0.795 fall_target=0.785 top=0.85
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.param ramp={2*span/rate}

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
vidd supply vdd 0
ibn supply bn 5u

* THRESHOLD REFERENCE
vreference reference 0 0.79
rthr reference vthr 100
cthr vthr 0 100n

* TRIM DRIVERS
vtrim0 drive0 0 {vdd*bit0}
vtrim1 drive1 0 {vdd*bit1}
vtrim2 drive2 0 {vdd*bit2}
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k

* PREAMPLIFIER OUTPUT
* Two sources in series: a slow ramp from center - span to center + span and back,
* and the overdrive steps. Only one of them is switched on in each run. The ramp is
* 0.5 mV/us so that comparator lag adds under 0.1 mV to the hysteresis.
vramp ramp_out 0 ac 1 pwl(0 {ramp_on*(center-span)} 2u {ramp_on*(center-span)}
+ {2u+ramp} {ramp_on*(center+span)} {4u+ramp} {ramp_on*(center+span)}
+ {4u+2*ramp} {ramp_on*(center-span)} {6u+2*ramp} {ramp_on*(center-span)})
vstep step_out ramp_out pwl(0 {step_on*0.30} 1u {step_on*0.30} 1.001u {step_on*rise_target}
+ 3u {step_on*rise_target} 3.001u {step_on*top} 5u {step_on*top}
+ 5.001u {step_on*fall_target} 7u {step_on*fall_target})
rsource step_out pre 2k

Xdut pre vthr trim0 trim1 trim2 comp bn vdd 0 discriminator
cload comp 0 10f ; sequencer input and wire

.control
save pre vthr comp vdd vidd#branch vramp#branch
set failed = 0
let rising = vector(8)
let falling = vector(8)
let level = vector(2)
let delay = vector(2)
let idd = vector(2)
let cpre = vector(2)

* THRESHOLD PER CODE
let k = 0
while k lt 8
  alterparam code = $&k
  alterparam ramp_on = 1
  alterparam step_on = 0
  reset
  dc vramp 0.60 0.95 0.5m
  let half = v(vdd)[0]/2
  let found = -1
  meas dc found when v(comp)=$&half
  if found lt 0
    echo "error: code $&k never switches in the dc sweep"
    set failed = 1
    let found = 0.79
  end
  alterparam center = $&found
  reset
  tran 10n 56u 0 20n
  let half = v(vdd)[0]/2
  let up = -1
  let down = -1
  meas tran up when v(comp)=$&half rise=1
  meas tran down when v(comp)=$&half fall=1
  if up lt 0
    echo "error: code $&k has no rising crossing"
    set failed = 1
  else
    meas tran pre_up find v(pre) at=$&up
    meas tran thr_up find v(vthr) at=$&up
    let rising[k] = pre_up - thr_up
    let level[0] = thr_up
  end
  if down lt 0
    echo "error: code $&k has no falling crossing"
    set failed = 1
  else
    meas tran pre_down find v(pre) at=$&down
    meas tran thr_down find v(vthr) at=$&down
    let falling[k] = pre_down - thr_down
  end
  let k = k + 1
end

* STEPS AND HYSTERESIS
setplot const
let threshold = rising*1000
let steps = threshold[1,7] - threshold[0,6]
let step_max = vecmax(steps)
let step_min = vecmin(steps)
let hysteresis = vecmax(abs(rising - falling))*1000

* OVERDRIVE STEPS AT CODE 4
setplot const
let rise_target = level[0] + rising[4] + 5m
let fall_target = level[0] + falling[4] - 5m
alterparam code = 4
alterparam ramp_on = 0
alterparam step_on = 1
alterparam rise_target = $&rise_target
alterparam fall_target = $&fall_target
reset
tran 0.1n 7u 0 2n
let half = v(vdd)[0]/2
let up = -1
let down = -1
meas tran up when v(comp)=$&half rise=1
meas tran down when v(comp)=$&half fall=1
if up lt 1.0005u
  echo "error: no response to the rising overdrive step"
  set failed = 1
end
if up gt 2.9u
  echo "error: no response to the rising overdrive step"
  set failed = 1
end
if down lt 5.0005u
  echo "error: no response to the falling overdrive step"
  set failed = 1
end
let delay[0] = (up - 1.0005u)*1e9
let delay[1] = (down - 5.0005u)*1e9

* SUPPLY CURRENT
meas tran idd_low avg i(vidd) from=0.5u to=0.95u
meas tran idd_high avg i(vidd) from=2.5u to=2.95u
let idd[0] = idd_low*1e6
let idd[1] = idd_high*1e6

* INPUT CAPACITANCE
setplot const
alterparam ramp_on = 1
alterparam step_on = 0
let center = level[0] + rising[4] + 5m
alterparam center = $&center
reset
ac lin 1 1meg 1meg
let cpre[0] = abs(imag(i(vramp)))/(2*pi*1meg)*1e15

* FIGURES
if $failed = 1
  echo "error: a measure failed, no figures"
else
  let value = threshold[0]
  echo "threshold0_mv = $&value"
  let value = threshold[1]
  echo "threshold1_mv = $&value"
  let value = threshold[2]
  echo "threshold2_mv = $&value"
  let value = threshold[3]
  echo "threshold3_mv = $&value"
  let value = threshold[4]
  echo "threshold4_mv = $&value"
  let value = threshold[5]
  echo "threshold5_mv = $&value"
  let value = threshold[6]
  echo "threshold6_mv = $&value"
  let value = threshold[7]
  echo "threshold7_mv = $&value"
  echo "step_max_mv = $&step_max"
  echo "step_min_mv = $&step_min"
  echo "hysteresis_mv = $&hysteresis"
  let value = delay[0]
  echo "delay_rise_ns = $&value"
  let value = delay[1]
  echo "delay_fall_ns = $&value"
  let value = vecmax(delay)
  echo "delay_ns = $&value"
  let value = idd[0]
  echo "idd_low_ua = $&value"
  let value = idd[1]
  echo "idd_high_ua = $&value"
  let value = vecmax(idd)
  echo "idd_ua = $&value"
  let value = cpre[0]
  echo "cpre_ff = $&value"
end
.endc
.end
