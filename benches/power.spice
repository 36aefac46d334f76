.include spice/core.spice
.include spice/channel.spice
.include benches/board.spice
.include benches/channel_board.spice

.param trim_code0=0 trim_code1=0 trim_code2=1

* SLOT
Vrst_src rst_board 0 pwl(0 0 150n 0 151n {vdd})
Rrst rst_board rst_n 50
Vslot_src slot_board 0 pulse(0 {vdd} 2.05u 1n 1n 6u 8u)
Rslot slot_board slot 50

* CHARGE
.param tq=15n
Iq0 det 0 pulse(0 {charge_sign*1.5825p/tq} 4.0u 5n 5n 10n 1)
Vcal_src cal_board 0 0
Rcal cal_board cal 50

.control
save vdd_board vph_board vpl_board vbase_board vthr_board vclamp_board i(vsupply) i(vph_src)
+ i(vpl_src) i(vbase_src) i(vthr_src) i(vclamp_ref_src)
tran 20n 10.1u

* Power delivered by every supply and reference from the rise of slot to the next rise.
let p_vdd = -v(vdd_board) * i(vsupply)
let p_ref = -v(vph_board) * i(vph_src) - v(vpl_board) * i(vpl_src) - v(vbase_board) * i(vbase_src) - v(vthr_board) * i(vthr_src) - v(vclamp_board) * i(vclamp_ref_src)
unlet avg_vdd avg_ref
meas tran avg_vdd avg p_vdd from=2.05u to=10.05u
meas tran avg_ref avg p_ref from=2.05u to=10.05u
let total = (avg_vdd + avg_ref) * 1000
let supply = avg_vdd * 1000
let references = avg_ref * 1000
echo "supply_mw = $&supply"
echo "references_mw = $&references"
echo "total_mw = $&total"
.endc
