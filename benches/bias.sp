* Ludex bias block: each copy against its share of ibias
.include spice/bias.spice

* SUPPLY AND MASTER CURRENT
Vsupply vdd_board 0 {vdd}
Rsupply vdd_board vdd 0.2
Csupply vdd 0 100n
Ibias_sink ibias 0 10u

* LOADS
* Each line ends in a copy of the diode that it feeds, through a meter.
xbias ibias bn_pre bp_pre bn_disc bp_fol vdd 0 bias
Vbn_pre bn_pre bn_pre_load 0
XMpre_n bn_pre_load bn_pre_load 0 0 sg13_hv_nmos w=16.6u l=2u ng=2  ; as XMsink_ref of the preamplifier
Vbp_pre bp_pre_load bp_pre 0
XMpre_p bp_pre_load bp_pre_load vdd vdd sg13_hv_pmos w=80u l=1u ng=8 ; as XMload_ref of the preamplifier
Vbn_disc bn_disc bn_disc_load 0
XMdisc_n bn_disc_load bn_disc_load 0 0 sg13_lv_nmos w=18u l=2u ng=9 ; as XMbias of the discriminator
Vbp_fol bp_fol_load bp_fol 0
XMfol_p bp_fol_load bp_fol_load vdd vdd sg13_hv_pmos w=10u l=4u ng=1 ; as XMr of the follower

.control
save i(vbn_pre) i(vbp_pre) i(vbn_disc) i(vbp_fol)
tran 10n 3u

* COPIES
* Design shares of the 10 uA master: 5 uA to each preamplifier and discriminator diode, 1 uA to
* the follower's reference.
unlet bn_pre bp_pre bn_disc bp_fol
meas tran bn_pre avg i(vbn_pre) from=2u to=3u
meas tran bp_pre avg i(vbp_pre) from=2u to=3u
meas tran bn_disc avg i(vbn_disc) from=2u to=3u
meas tran bp_fol avg i(vbp_fol) from=2u to=3u
compose nominal values 5e-6 5e-6 5e-6 1e-6
let current = vector(4)
let current[0] = bn_pre
let current[1] = bp_pre
let current[2] = bn_disc
let current[3] = bp_fol
let error = 100 * abs(current / nominal - 1)
let bn_pre_ua = bn_pre * 1e6
let bp_pre_ua = bp_pre * 1e6
let bn_disc_ua = bn_disc * 1e6
let bp_fol_ua = bp_fol * 1e6
let copy_error = vecmax(error)
echo "bn_pre_ua = $&bn_pre_ua"
echo "bp_pre_ua = $&bp_pre_ua"
echo "bn_disc_ua = $&bn_disc_ua"
echo "bp_fol_ua = $&bp_fol_ua"
echo "copy_error_pct = $&copy_error"
.endc
.end
