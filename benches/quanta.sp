quanta bench
.include spice/core.spice

.param tfirst=100n period=200n tend=1500n

* CORE
xcore in pre vthr trim0 trim1 trim2 0 comp p0 p1 p2 p3 p4 p5 p6 vph vpl bn vdd 0 core
ccomp comp 0 10f

* HELD INPUT
* The sensed current is integrated on 1 pF by the simulator's own method, so v(charge)
* tracks the plate charge exactly (1 V per pC) where a post-run integral would not.
vhold hold 0 0.55
vsense in hold 0
fcharge 0 charge vsense 1
ccharge charge 0 1p
rcharge charge 0 1e12

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vph_source vph_board_source 0 2.0
rph vph_board_source vph_board 100
cph vph_board 0 100n
vph_sense vph_board vph 0
vpl_source vpl_board 0 0
rpl vpl_board vpl 100
cpl vpl 0 100n
vthr_source vthr_board 0 0.79
rthr vthr_board vthr 100
cthr vthr 0 100n
vpre pre 0 0.30
ibn vdd bn 5u

* TRIM AT CODE 4
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}

* PUMP DRIVES
* Each line rises in its own 200 ns tick and all fall together at the end of the slot.
vp0 p0_source 0 pulse(0 {vdd} {tfirst} 1n 1n {tend-tfirst} 10u)
vp1 p1_source 0 pulse(0 {vdd} {tfirst+period} 1n 1n {tend-tfirst-period} 10u)
vp2 p2_source 0 pulse(0 {vdd} {tfirst+2*period} 1n 1n {tend-tfirst-2*period} 10u)
vp3 p3_source 0 pulse(0 {vdd} {tfirst+3*period} 1n 1n {tend-tfirst-3*period} 10u)
vp4 p4_source 0 pulse(0 {vdd} {tfirst+4*period} 1n 1n {tend-tfirst-4*period} 10u)
vp5 p5_source 0 pulse(0 {vdd} {tfirst+5*period} 1n 1n {tend-tfirst-5*period} 10u)
vp6 p6_source 0 pulse(0 {vdd} {tfirst+6*period} 1n 1n {tend-tfirst-6*period} 10u)
rp0 p0_source p0 100
rp1 p1_source p1 100
rp2 p2_source p2 100
rp3 p3_source p3 100
rp4 p4_source p4 100
rp5 p5_source p5 100
rp6 p6_source p6 100

.options method=trap reltol=1e-4

.control
save v(charge) i(vph_sense)
tran 1n 1700n

* CHARGE PER QUANTUM
let quanta = vector(7)
let settle = vector(7)
let supply_edge = vector(7)
let failed = 0
let k = 0
while k lt 7
  let start = 100n + k*200n - 20n
  let stop = 100n + k*200n + 180n
  let edge = 100n + k*200n + 0.5n
  let first = -1
  meas tran first find v(charge) at=$&start
  let final = -1
  meas tran final find v(charge) at=$&stop
  let q = (final - first)*1e-12
  let s = -1
  meas tran s integ i(vph_sense) from=$&start to=$&stop
  let deviation = abs(v(charge) - final) - 1e-3*(final - first)
  let last = 0
  meas tran last when deviation=0 fall=last from=$&edge to=$&stop
  if q lt 100f
    let failed = 1
  end
  if last le edge
    let failed = 1
  end
  let quanta[k] = q
  let supply_edge[k] = s
  let settle[k] = last - edge
  let k = k + 1
end

* RETURN OF ALL SEVEN
let high = 0
meas tran high find v(charge) at=1480n
let low = 1
meas tran low find v(charge) at=1700n
let back = (low - high)*1e-12
let deviation = abs(v(charge) - low) - 1e-3*(high - low)
let last = 0
meas tran last when deviation=0 fall=last from=1500.5n to=1700n
let fall = -1
meas tran fall integ i(vph_sense) from=1480n to=1700n
let idle = -1
meas tran idle avg i(vph_sense) from=1400n to=1480n

* FIGURES
let mean = mean(quanta)
let error = 100*vecmax(abs(quanta - mean))/mean
if failed = 1
  let error = 999
  echo "quanta: a measure failed"
end
let value = quanta[0]*1e15
echo "q0_fc = $&value"
let value = quanta[1]*1e15
echo "q1_fc = $&value"
let value = quanta[2]*1e15
echo "q2_fc = $&value"
let value = quanta[3]*1e15
echo "q3_fc = $&value"
let value = quanta[4]*1e15
echo "q4_fc = $&value"
let value = quanta[5]*1e15
echo "q5_fc = $&value"
let value = quanta[6]*1e15
echo "q6_fc = $&value"
let value = mean*1e15
echo "mean_fc = $&value"
echo "error_pct = $&error"
let value = back*1e15
echo "return_fc = $&value"
let value = vecmax(settle)*1e9
echo "settle_ns = $&value"
let value = (last - 1500.5n)*1e9
echo "return_settle_ns = $&value"
let value = mean(supply_edge)*1e15
echo "vph_rise_fc = $&value"
let value = fall/7*1e15
echo "vph_fall_fc = $&value"
let value = idle*1e9
echo "vph_idle_na = $&value"
.endc
.end
