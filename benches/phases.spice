* The analog part of the channel on its board, with the sequencer's phases from sources.
* Decks set slot_start, the time of tick 0 of their first slot.

xdut in pre s out cal vph vpl vbase vthr vclamp ibias trim0 trim1 trim2 holes comp
+ rst_n settle reset_b park_b track_b bypass_b clamp_b
+ pump_b pump_b pump_b pump_b pump_b pump_b pump_b vdd 0 channel_driven

* LOGIC STAND-IN
* rst_n is low for the first 150 ns, as in the whole-channel decks, so that the operating point
* finds every held gate tied to its reference. With the keepers alone the operating point railed
* pre on one mismatch sample at slow_cold. After that the settle switches are open as in a running
* channel.
Vrst_src rst_board 0 pwl(0 0 150n 0 151n {vdd})
Rrst rst_board rst_n 50
xrx_comp comp_b comp vdd 0 sg13g2_inv_1                         ; the sequencer's comparator receiver
Vpump pump_b 0 {(1 - holes)*vdd}                                  ; plates idle at vpl for electrons, vph for holes

* PHASES
* The whole channel's phase edges are 300 ps ramps that start 1.68 ns after the clock edge that
* registers them. The pattern repeats every 8 us slot: tick 0 releases the preset, tick 1 ends
* park and starts track and bypass, tick 4 ends bypass, tick 8 opens the clamp, tick 28 ends
* track, and tick 30 (slot low) presets, parks and clamps again.
.func phase_edge(tick) {tick * 200n + 1.68n}
Vreset reset_b 0 pwl(0 0 {phase_edge(0)} 0 {phase_edge(0) + 300p} {vdd}
+ {phase_edge(30)} {vdd} {phase_edge(30) + 300p} 0 8u 0) r=0 td={slot_start}
Vpark park_b 0 pwl(0 0 {phase_edge(1)} 0 {phase_edge(1) + 300p} {vdd}
+ {phase_edge(30)} {vdd} {phase_edge(30) + 300p} 0 8u 0) r=0 td={slot_start}
Vtrack track_b 0 pwl(0 {vdd} {phase_edge(1)} {vdd} {phase_edge(1) + 300p} 0
+ {phase_edge(28)} 0 {phase_edge(28) + 300p} {vdd} 8u {vdd}) r=0 td={slot_start}
Vbypass bypass_b 0 pwl(0 {vdd} {phase_edge(1)} {vdd} {phase_edge(1) + 300p} 0
+ {phase_edge(4)} 0 {phase_edge(4) + 300p} {vdd} 8u {vdd}) r=0 td={slot_start}
Vclamp clamp_b 0 pwl(0 0 {phase_edge(8)} 0 {phase_edge(8) + 300p} {vdd}
+ {phase_edge(30)} {vdd} {phase_edge(30) + 300p} 0 8u 0) r=0 td={slot_start}
