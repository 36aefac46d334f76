* Ludex CDS divider: move of s against a step of pre through the sampler, with the follower on s
.include spice/bias.spice
.include spice/follower.spice

* SUPPLY AND BIAS PIN
Vsupply vdd_board 0 {vdd}
Rsupply vdd_board vdd 0.2
Csupply vdd 0 100n
Ibias_sink ibias 0 10u

* REFERENCE
Vbase_src vbase_board 0 0.30
Rbase vbase_board vbase 100
Cbase vbase 0 10n

* BLOCKS
xbias ibias bn_pre bp_pre bn_disc bp_fol vdd 0 bias
xsampler pre s vbase 0 track park bypass clamp vdd 0 sampler
xfollower s out bp_fol 0 vdd 0 follower
Cadc out 0 10p

* BIAS LOADS
* Copies of the reference diodes that the preamplifier and the discriminator hang on these lines.
XMpre_n bn_pre bn_pre 0 0 sg13_hv_nmos w=16.6u l=2u ng=2   ; as XMsink_ref
XMpre_p bp_pre bp_pre vdd vdd sg13_hv_pmos w=80u l=1u ng=8   ; as XMload_ref
XMdisc_n bn_disc bn_disc 0 0 sg13_lv_nmos w=18u l=2u ng=9  ; as XMbias of the discriminator

* SAMPLER CONTROLS
* Track stays closed and bypass open, so the step reaches the plate through R alone. The clamp
* holds s at 0 V and opens 0.5 us before the step.
Vtrack_src track_board 0 {vdd}
Rtrack track_board track 50
Vbypass_src bypass_board 0 0
Rbypass bypass_board bypass 50
Vpark_src park_board 0 0
Rpark park_board park 50
Vclamp_src clamp_board 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rclamp clamp_board clamp 50

* STEP OF PRE
* 0.35 V to 0.75 V, inside the 0.30 to 0.85 V range of pre, leaves s near 0.2 V.
Vpre_src pre_board 0 pwl(0 0.35 1.5u 0.35 1.501u 0.75)
Rpre pre_board pre 50

.control
save v(pre) v(s) v(out)
tran 1n 6u

* LEVELS
* R with Cc and Cg in series is about 250 ns, so the level taken 4.4 us after the step is
* final. Each level is an average over 100 ns.
unlet pre_before pre_after s_before s_after
meas tran pre_before avg v(pre) from=1.4u to=1.5u
meas tran pre_after avg v(pre) from=5.9u to=6u
meas tran s_before avg v(s) from=1.4u to=1.5u
meas tran s_after avg v(s) from=5.9u to=6u
let pre_step = pre_after - pre_before
let s_step = s_after - s_before
let ratio = s_step / pre_step
echo "pre_step_v = $&pre_step"
echo "s_step_v = $&s_step"
echo "ratio = $&ratio"

* SETTLING OF S
* The move of s over the last 0.5 us, against its step, shows that the ratio is the final one.
unlet s_late
meas tran s_late avg v(s) from=5.4u to=5.5u
let creep = abs(s_after - s_late) / abs(s_step)
echo "s_creep = $&creep"
.endc
.end
