* Ludex follower settling: steps of s through the sampler's RC and through a low source

* SUPPLY AND BIAS PIN
Vsupply vdd_board 0 {vdd}
Rsupply vdd_board vdd 0.2
Csupply vdd 0 100n
Vbias_meter vdd vdd_bias 0
Vfollower_meter vdd vdd_follower 0
Ibias_sink ibias 0 10u

* BLOCKS
xbias ibias bn_pre bp_pre bn_disc bp_fol vdd_bias 0 bias
xfollower s out bp_fol 0 vdd_follower 0 follower
Cadc out 0 10p

* BIAS LOADS
XMpre_n bn_pre bn_pre 0 0 sg13_hv_nmos w=16.6u l=2u ng=2
XMpre_p bp_pre bp_pre vdd vdd sg13_hv_pmos w=80u l=1u ng=8
XMdisc_n bn_disc bn_disc 0 0 sg13_lv_nmos w=18u l=2u ng=9

* SOURCE OF S
* 6.25 kOhm onto 40 pF is the sampler's 250 ns. The second run drops the resistor to 50 Ohm,
* which leaves the follower's own step response.
Vstep step 0 pwl(0 0 2u 0 2.001u 0.25 7u 0.25 7.001u 0 12u 0 12.001u 0.05 17u 0.05 17.001u 0)
Rsource step s 6.25k
Csource s 0 40p

.control
let run_index = 0
save v(out) v(s) i(vfollower_meter)
let edges = vector(4)
let edges[0] = 2u
let edges[1] = 7u
let edges[2] = 12u
let edges[3] = 17u

foreach run rc step
  if run_index eq 1
    alter rsource = 50
  end
  tran 1n 22u

  * SETTLING OF EACH EDGE
  * The band is 0.1 % of the step of out. s_ns is the input's own settling, track_ns that of
  * out - s, and out_ns that of out itself, all from the edge.
  let worst_out = 0
  let worst_track = 0
  let index = 0
  while index lt 4
    let start = edges[index]
    let stop = start + 4.95u
    let finish = stop + 0.04u
    let before = start - 0.05u
    unlet out_0 out_1 s_0 s_1 shift_1 t_out t_s t_track
    meas tran out_0 avg v(out) from=$&before to=$&start
    meas tran out_1 avg v(out) from=$&stop to=$&finish
    meas tran s_0 avg v(s) from=$&before to=$&start
    meas tran s_1 avg v(s) from=$&stop to=$&finish
    let shift = v(out) - v(s)
    meas tran shift_1 avg shift from=$&stop to=$&finish
    let band = 0.001 * abs(out_1 - out_0)
    let error_out = abs(v(out) - out_1) - band
    let error_s = abs(v(s) - s_1) - band
    let error_track = abs(shift - shift_1) - band
    meas tran t_out when error_out=0 fall=last from=$&start to=$&stop
    meas tran t_s when error_s=0 fall=last from=$&start to=$&stop
    meas tran t_track when error_track=0 fall=last from=$&start to=$&stop
    let out_ns = (t_out - start) * 1e9
    let s_ns = (t_s - start) * 1e9
    let track_ns = (t_track - start) * 1e9
    let step_mv = (out_1 - out_0) * 1000
    echo "$run edge $&index step_mv = $&step_mv s_ns = $&s_ns out_ns = $&out_ns track_ns = $&track_ns"
    if out_ns gt worst_out
      let worst_out = out_ns
    end
    if track_ns gt worst_track
      let worst_track = track_ns
    end
    let index = index + 1
  end
  echo "{$run}_out_ns = $&worst_out"
  echo "{$run}_track_ns = $&worst_track"

  unlet i_follower
  meas tran i_follower avg i(vfollower_meter) from=1.5u to=1.95u
  let i_follower_ua = i_follower * 1e6
  echo "{$run}_follower_ua = $&i_follower_ua"
  let run_index = run_index + 1
end
.endc
.end
