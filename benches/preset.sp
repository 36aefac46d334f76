* Ludex channel preset: 0.2 pC arriving at tick 0.5
.include spice/core.spice
.include spice/channel.spice
.include benches/board.spice
.include benches/phases.spice

.param holes=0
.param trim_code0=0 trim_code1=0 trim_code2=1

* SLOTS
* Slot 0 is the reference, slot 1 takes 0.2 pC through Cinj at tick 0.5, slot 2 sets the gain.
* Tick 0 of slot k is at 2.2 us + 8 us k.
.param slot_start=2.2u
Vcal_src cal_board 0 pwl(0 0.4 10.3u 0.4 10.305u 0 17u 0 17.005u 0.4)
Rcal cal_board cal 50
.param tq=15n
Iq2 det 0 pulse(0 {0.300p/tq} 20.0u 5n 5n 10n 1)

.control
save v(out)
tran 20n 24.2u

unlet out0 out1 out2
meas tran out0 avg v(out) from=7.9u to=8.1u
meas tran out1 avg v(out) from=15.9u to=16.1u
meas tran out2 avg v(out) from=23.9u to=24.1u
let gain = (out2 - out0) / 0.300
let leak_fc = (out1 - out0) / gain * 1000
echo "leak_fc = $&leak_fc"
.endc
.end
