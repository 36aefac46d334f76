* The whole channel on its board, with the co-simulated sequencer and the loads of its outputs.

.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
xdut in pre out cal vph vpl vbase vthr vclamp ibias clk slot rst_n trim0 trim1 trim2
+ holes code0 code1 code2 ovf vdd 0 channel

* CLOCK
* Only here, because a clock's edges also set breakpoints in decks that have no logic. It runs
* from clock_start.
.param clock_start=0
Vclk_src clk_board 0 pulse(0 {vdd} {clock_start} 1n 1n 99n 200n)
Rclk clk_board clk 50

* LOADS
Ccode0 code0 0 1p
Ccode1 code1 0 1p
Ccode2 code2 0 1p
Covf ovf 0 1p
