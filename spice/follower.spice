* Source follower to the ADC
.subckt follower s out bp settle vdd vss

* REFERENCE
XMr          bp bp vdd vdd sg13_hv_pmos w=10u l=4u ng=1             ; 1 uA diode, one unit of XMs

* GATE FILTER
* The source's gate is held on XCbp through a keeper of about 0.3 GOhm, so that the bias
* block's noise is gone well below the 1 kHz at which the ADC's pedestal is renewed.
* XMs and XMr are thick oxide because a thin-oxide source leaks enough gate current to move
* its gate by tens of mV across the keeper.
XMkeep       bp_filt keep_gate bp vss sg13_lv_nmos w=0.15u l=15u ng=1 ; about 0.3 GOhm in weak inversion
XMkeep_ref   keep_gate keep_gate bp vss sg13_lv_nmos w=20u l=0.5u ng=2 ; 4000 x XMkeep, sets its gate
XMkeep_bias  keep_gate bp vdd vdd sg13_hv_pmos w=0.5u l=12u ng=1     ; 20 nA
XCbp         bp_filt vdd cap_cmim w=57.5u l=57.5u m=4                ; 20 pF, corner near 30 Hz; four units because one MIM may not exceed 5625 um2

* POWER-ON SETTLE
* XCbp starts at vdd, and the keeper alone takes about 0.2 s to pull it down to bp. While rst_n
* is low the switch ties bp_filt to bp, and the 1 uA of the bias copy discharges XCbp.
XMsettle     bp_filt settle bp vss sg13_lv_nmos w=1u l=0.5u ng=1     ; long for little charge left on XCbp

* CURRENT SOURCE
XMs          out bp_filt vdd vdd sg13_hv_pmos w=10u l=4u ng=1 m=22    ; 20 uA, 22 units of XMr, keeps bp above 0.18 V at 1.08 V for xbias

* FOLLOWER
XMf          vss s out out sg13_lv_pmos w=10u l=4u ng=1 m=12          ; own n-well on out, 480 um2 for flicker, W/L sets out within 0.35 to 0.85 V

* OUTPUT FILTER
* The ADC samples the follower once, so its noise is limited only by the capacitance on out.
XCo          out vss cap_cmim w=57.5u l=57.5u m=16                   ; 80 pF, set against the follower's settling; 57.5 um units for the same MIM area limit

.ends follower
