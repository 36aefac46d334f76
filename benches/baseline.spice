.include spice/core.spice
.include spice/channel.spice
.include benches/board.spice
.include benches/phases.spice

.param trim_code0=0 trim_code1=0 trim_code2=1

* SLOT
* Tick 0 at 2.2 us, so tick 2 starts at 2.6 us.
.param slot_start=2.2u
Vcal_src cal_board 0 0
Rcal cal_board cal 50

.control
save v(pre) v(vbase)
tran 20n 2.7u
unlet offset
let baseline_error = v(pre) - v(vbase)
meas tran offset find baseline_error at=2.6u
let offset_mv = offset * 1000
echo "offset_mv = $&offset_mv"
.endc
