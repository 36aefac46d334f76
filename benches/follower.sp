* Ludex follower range and settling: bias, sampler and follower into the ADC load

.include spice/bias.spice
.include spice/sampler.spice

* SUPPLY AND BIAS PIN
Vsupply vdd_board 0 {vdd}
Rsupply vdd_board vdd 0.2
Csupply vdd 0 100n
Vbias_meter vdd vdd_bias 0
Vfollower_meter vdd vdd_follower 0
Ibias_sink ibias 0 10u

* REFERENCE
Vbase_src vbase_board 0 0.30
Rbase vbase_board vbase 100
Cbase vbase 0 10n

* BLOCKS
xbias ibias bn_pre bp_pre bn_disc bp_fol vdd_bias 0 bias
xsampler pre s vbase 0 track park bypass clamp vdd 0 sampler
xfollower s out bp_fol 0 vdd_follower 0 follower
Cadc out 0 10p

* BIAS LOADS
* Copies of the reference diodes that the preamplifier and the discriminator hang on these lines.
XMpre_n bn_pre bn_pre 0 0 sg13_hv_nmos w=16.6u l=2u ng=2   ; as XMsink_ref
XMpre_p bp_pre bp_pre vdd vdd sg13_hv_pmos w=80u l=1u ng=8   ; as XMload_ref
XMdisc_n bn_disc bn_disc 0 0 sg13_lv_nmos w=18u l=2u ng=9  ; as XMbias of the discriminator

* SAMPLER CONTROLS
* Track and bypass stay on, so s follows steps of pre through Cc within a few ns. The clamp
* holds s at 0 V for the low reading and opens before the first step.
Vtrack_src track_board 0 {vdd}
Rtrack track_board track 50
Vbypass_src bypass_board 0 {vdd}
Rbypass bypass_board bypass 50
Vpark_src park_board 0 0
Rpark park_board park 50
Vclamp_src clamp_board 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rclamp clamp_board clamp 50

* STEPS OF PRE
* 0.605 V at pre gives a little more than 0.30 V at s through the divider.
Vpre_src pre_board 0 pwl(0 0.30 1.5u 0.30 1.501u 0.905 9.5u 0.905 9.501u 0.30)
Rpre pre_board pre 50

.control
save v(out) v(s) v(bn_pre) v(bp_pre) v(bn_disc) i(vbias_meter) i(vfollower_meter)
tran 1n 17.5u

* LEVELS
unlet out_low s_low out_high s_high out_back
meas tran out_low avg v(out) from=0.8u to=0.95u
meas tran s_low avg v(s) from=0.8u to=0.95u
meas tran out_high avg v(out) from=9.4u to=9.45u
meas tran s_high avg v(s) from=9.4u to=9.45u
meas tran out_back avg v(out) from=17.4u to=17.45u
echo "out_low_v = $&out_low"
echo "out_high_v = $&out_high"
echo "s_low_v = $&s_low"
echo "s_high_v = $&s_high"

* SETTLING
* Settling is judged on out - s, because s itself moves by a few mV while out catches up: the
* follower's gate capacitance to out shares charge with Cc and Cg. The band is 0.1 % of the
* step, around the level 8 us after the step.
let shift = v(out) - v(s)
unlet shift_high shift_back
meas tran shift_high avg shift from=9.4u to=9.45u
meas tran shift_back avg shift from=17.4u to=17.45u
let band = 0.001 * abs(out_high - out_low)
let error_rise = abs(shift - shift_high) - band
let error_fall = abs(shift - shift_back) - band
unlet t_rise t_fall
meas tran t_rise when error_rise=0 fall=last from=1.5u to=9.45u
meas tran t_fall when error_fall=0 fall=last from=9.5u to=17.45u
let settle_rise = (t_rise - 1.5u) * 1e9
let settle_fall = (t_fall - 9.5u) * 1e9
let settle = settle_rise
if settle_fall gt settle
  let settle = settle_fall
end
echo "settle_rise_ns = $&settle_rise"
echo "settle_fall_ns = $&settle_fall"
echo "settle_ns = $&settle"

* DRIFT OF THE HELD INPUT
unlet s_high_early s_low_early s_low_late
meas tran s_high_early avg v(s) from=8.4u to=8.45u
meas tran s_low_early avg v(s) from=16.4u to=16.45u
meas tran s_low_late avg v(s) from=17.4u to=17.45u
let drift_high = (s_high - s_high_early) * 1000
let drift_low = (s_low_late - s_low_early) * 1000
echo "s_drift_high_mv_per_us = $&drift_high"
echo "s_drift_low_mv_per_us = $&drift_low"

* BIAS LINES AND CURRENTS
unlet vbn_pre vbp_pre vbn_disc i_bias i_follower
meas tran vbn_pre avg v(bn_pre) from=0.8u to=0.95u
meas tran vbp_pre avg v(bp_pre) from=0.8u to=0.95u
meas tran vbn_disc avg v(bn_disc) from=0.8u to=0.95u
meas tran i_bias avg i(vbias_meter) from=0.8u to=0.95u
meas tran i_follower avg i(vfollower_meter) from=0.8u to=0.95u
let i_bias_ua = i_bias * 1e6
let i_follower_ua = i_follower * 1e6
echo "bn_pre_v = $&vbn_pre"
echo "bp_pre_v = $&vbp_pre"
echo "bn_disc_v = $&vbn_disc"
echo "bias_ua = $&i_bias_ua"
echo "follower_ua = $&i_follower_ua"

* LINEARITY
* A second run climbs pre in steps of 0.1 V, so that s takes seven levels from 0 to 0.30 V.
* Every level, the first too, is reached by an equal rising step from 0.05 V below, so the
* follower's lag is the same offset at every level and the fit takes it out.
alter @vpre_src[pwl] = [ 0 0.30 1.2u 0.30 1.201u 0.20 2.5u 0.20 2.501u 0.30 4.5u 0.30 4.501u 0.40 6.5u 0.40 6.501u 0.50 8.5u 0.50 8.501u 0.60 10.5u 0.60 10.501u 0.70 12.5u 0.70 12.501u 0.80 14.5u 0.80 14.501u 0.90 ]
tran 10n 16.5u
foreach level 0 1 2 3 4 5 6
  let level_end = 4.45u + $level * 2u
  let level_start = level_end - 0.1u
  unlet s_$level out_$level
  meas tran s_$level avg v(s) from=$&level_start to=$&level_end
  meas tran out_$level avg v(out) from=$&level_start to=$&level_end
end
compose s_level values $&s_0 $&s_1 $&s_2 $&s_3 $&s_4 $&s_5 $&s_6
compose out_level values $&out_0 $&out_1 $&out_2 $&out_3 $&out_4 $&out_5 $&out_6
let s_mean = mean(s_level)
let out_mean = mean(out_level)
let slope = mean((s_level - s_mean) * (out_level - out_mean)) / mean((s_level - s_mean) * (s_level - s_mean))
let deviation = out_level - out_mean - slope * (s_level - s_mean)
let error_pct = 100 * vecmax(abs(deviation)) / abs(out_6 - out_0)
echo "s_top_v = $&s_6"
echo "follower_gain = $&slope"
echo "error_pct = $&error_pct"
.endc
.end
