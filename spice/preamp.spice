* Charge preamplifier
.subckt preamp in pre vbase rst settle bn bp vdd vss

* INPUT
* Wide devices are written as the units that would be drawn, each with its own taps. A single
* wide instance puts the whole body network in one resistor and overstates its noise.
XM1       m1_drain in vdd vdd sg13_hv_pmos w=100u l=0.45u ng=10 m=30  ; flicker area and 12 mS, 30 units of 10 um fingers
XMcascode fold vss m1_drain vdd sg13_lv_pmos w=40u l=0.13u ng=4 m=5    ; 64 uA near weak inversion, small for little capacitance on the fold and m1_drain

* DRAIN SINK
* Most of M1's current leaves at its drain, where there is room for a sink out of the fold's
* headroom. The fold then carries only the cascode and output currents.
XMdrain_sink m1_drain sink_gate vss vss sg13_hv_nmos w=47u l=3u ng=5 m=16 ; 725 uA in moderate inversion, long for flicker, narrow for little capacitance on m1_drain

* FOLD AND OUTPUT BRANCH
XMsink      fold fold_gate vss vss sg13_hv_nmos w=100u l=1u ng=10 m=29  ; 111 uA near weak inversion for a low saturation voltage, short for a small fold capacitance
XMcascode_n pre cascode_n fold vss sg13_lv_nmos w=100u l=0.3u ng=10 m=4  ; weak inversion, low saturation voltage at 38 uA
XMload      pre load_gate vdd vdd sg13_hv_pmos w=68u l=1u ng=7 m=9      ; 38 uA, alone because 0.23 V above pre holds one device

* UPWARD DRIVE
* The output branch alone lifts pre by 38 uA at most. Beyond that the fold rises above its target,
* the sense device turns on and the mirror adds its current to pre. At the target it is off.
XMboost_sense  boost_gate fold vss vss sg13_lv_nmos w=2u l=0.26u ng=1   ; off below 0.25 V on its gate
XMboost_mirror boost_gate boost_gate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; diode of the mirror
XMboost        pre boost_gate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; as the diode, a larger ratio overshoots pre

* SINK BIAS
* Both sink gates are held on their capacitors through the slot and refreshed during reset, so the
* noise of the bias pins never reaches the sinks. The keepers only define the DC levels.
* From cold supplies a keeper takes milliseconds to charge its hold, so while rst_n is low a
* settle switch beside each keeper ties the held gate to its reference.
XMsink_ref       bn bn vss vss sg13_hv_nmos w=16.6u l=2u ng=2                ; takes the 5 uA of bn for the keeper and clamp biases
XMdrain_ref      drain_ref drain_ref vss vss sg13_hv_nmos w=5.2u l=3u ng=1   ; XMdrain_sink over 145, sets the power margin
XMdrain_ref_bias drain_ref bp vdd vdd sg13_hv_pmos w=80u l=1u ng=8          ; 5 uA
XMhold           sink_gate rst_b drain_ref sink_gate sg13_hv_pmos w=10u l=0.45u ng=2 ; 200 ns with XCsink, thick oxide leaks no gate current
XMsink_keep      sink_gate sink_keep_gate drain_ref drain_ref sg13_lv_pmos w=0.15u l=15u ng=1 ; about 2 GOhm in weak inversion
XMsink_keep_ref  sink_keep_gate sink_keep_gate drain_ref drain_ref sg13_lv_pmos w=20u l=0.5u ng=2 ; 4000 x XMsink_keep, sets its gate
XMsink_keep_bias sink_keep_gate bn vss vss sg13_hv_nmos w=1.6u l=20u ng=1    ; 50 nA
XCsink           sink_gate vss cap_cmim w=28.75u l=28.75u m=16               ; 20 pF, keeps the keeper noise below the slot band; 4 by 4 units within the largest MIM plate
XMsink_settle    sink_gate settle drain_ref vss sg13_lv_nmos w=1u l=0.5u ng=1 ; power-on, charges XCsink from the 5 uA of drain_ref

XMfold_ref       fold_ref fold_ref vss vss sg13_hv_nmos w=65u l=1u ng=7      ; XMsink over 44.6, the full-scale settling needs the downward slew of pre at 111 uA
XMfold_ref_bias  fold_ref bp vdd vdd sg13_hv_pmos w=40u l=1u ng=4           ; 2.5 uA
XMfold_hold      fold_gate rst fold_ref vss sg13_lv_nmos w=2u l=0.13u ng=1    ; refreshes XCfold during reset
XMfold_keep      fold_gate fold_keep_gate fold_ref vss sg13_lv_nmos w=0.15u l=15u ng=1 ; about 2 GOhm in weak inversion
XMfold_keep_ref  fold_keep_gate fold_keep_gate fold_ref vss sg13_lv_nmos w=20u l=0.5u ng=2 ; 4000 x XMfold_keep, sets its gate
XMfold_keep_bias fold_keep_gate bp vdd vdd sg13_hv_pmos w=0.8u l=1u ng=1    ; 50 nA
XCfold           fold_gate vss cap_cmim w=28.75u l=28.75u m=16               ; 20 pF, as XCsink
XMfold_settle    fold_gate settle fold_ref vss sg13_lv_nmos w=1u l=0.5u ng=1 ; power-on, charges XCfold from the 2.5 uA of fold_ref

* LOAD BIAS
XMload_ref       bp bp vdd vdd sg13_hv_pmos w=80u l=1u ng=8                  ; 5 uA diode, weak inversion
XMload_keep      load_gate load_keep_gate bp vss sg13_lv_nmos w=0.15u l=15u ng=1 ; about 2 GOhm, filters the noise of bp
XMload_keep_ref  load_keep_gate load_keep_gate bp vss sg13_lv_nmos w=20u l=0.5u ng=2 ; 4000 x XMload_keep, sets its gate
XMload_keep_bias load_keep_gate bp vdd vdd sg13_hv_pmos w=0.8u l=1u ng=1    ; 50 nA
XCload           load_gate vss cap_cmim w=27.335u l=27.335u m=9              ; 10 pF, 3 by 3 units
XMload_settle    load_gate settle bp vss sg13_lv_nmos w=1u l=0.5u ng=1       ; power-on, the diode XMload_ref charges XCload

* FOLD TARGET
XMtarget          target_raw bp vdd vdd sg13_hv_pmos w=40u l=1u ng=4         ; 2.5 uA
XRtarget          target_raw vss vss rppd w=0.5u l=94u                       ; 52 kOhm, splits the 0.3 V under pre between XMsink and XMcascode_n
XMtarget_keep     target target_keep_gate target_raw vss sg13_lv_nmos w=0.15u l=15u ng=1 ; about 2 GOhm, filters the resistor noise
XMtarget_keep_ref target_keep_gate target_keep_gate target_raw vss sg13_lv_nmos w=20u l=0.5u ng=2 ; 4000 x XMtarget_keep, sets its gate
XMtarget_keep_bias target_keep_gate bp vdd vdd sg13_hv_pmos w=0.8u l=1u ng=1 ; 50 nA
XCtarget          target vss cap_cmim w=29u l=29u m=4                        ; 5 pF, 2 by 2 units
XMtarget_settle   target settle target_raw vss sg13_lv_nmos w=1u l=0.5u ng=1 ; power-on, long for little charge left on XCtarget

* CASCODE REGULATION
* The amplifier holds the fold node on target and multiplies the output resistance of XMcascode_n.
* Its noise reaches pre through the fold's resistance to ground.
XMtail        tail load_gate vdd vdd sg13_hv_pmos w=64u l=1u ng=8 m=4         ; 16 uA, sets the noise of the regulation
XMregulation  cascode_n fold tail tail sg13_hv_pmos w=60u l=0.6u ng=6 m=2       ; weak inversion, thick oxide for flicker and for tail headroom
XMreference   mirror target tail tail sg13_hv_pmos w=60u l=0.6u ng=6 m=2        ; matched to XMregulation
XMmirror      mirror mirror vss vss sg13_lv_nmos w=2u l=8u ng=1               ; low gm for low noise
XMmirror_out  cascode_n mirror vss vss sg13_lv_nmos w=2u l=8u ng=1            ; matched to XMmirror
XMclamp       vdd bn cascode_n vss sg13_lv_nmos w=1u l=1u ng=1                ; off in use, holds cascode_n near 0.3 V while pre is railed
XCregulation  cascode_n vss cap_cmim w=22.35u l=22.35u m=4                    ; 3 pF, keeps the regulation slower than the main loop; 2 by 2 units

* FEEDBACK CAPACITOR
XCf in cf_plate cap_cmim w=25.8u l=25.8u                                      ; 1 pF

* PRESET SWITCHES
XMS1  in s1 pre vss sg13_lv_nmos w=15u l=0.13u ng=2           ; 160 to 260 Ohm, 2 fC of channel charge
XMS2n cf_plate s2 vbase vss sg13_lv_nmos w=1u l=0.13u ng=1     ; settles Cf well within the reset, vbase at 0.30 V
XMS2p cf_plate s2_b vbase vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; vbase at 0.85 V, as fast as XMS2n at slow_cold
XMS3n cf_plate s3 pre vss sg13_lv_nmos w=4u l=0.13u ng=1      ; low end of pre
XMS3p cf_plate s3_b pre vdd sg13_lv_pmos w=8u l=0.13u ng=1    ; high end of pre
XMS1_dummy in s1_b in vss sg13_lv_nmos w=7.5u l=0.13u ng=1  ; half of S1, turns on as S1 turns off and takes back charge that S1 and the wiring leave on in

* NON-OVERLAP
XMinput_p rst_b rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; also opens XMhold first
XMinput_n rst_b rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; also opens XMhold first
XMbuffer_p early rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; drives the delay line and S3 gate
XMbuffer_n early rst_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives the delay line and S3 gate

* Each stage delays by about 1 ns at typ.
XMdelay1a_p tap1_b early vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1  ; long gate for delay
XMdelay1a_n tap1_b early vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ; long gate for delay
XMdelay1b_p tap1 tap1_b vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1   ; long gate for delay
XMdelay1b_n tap1 tap1_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1  ; long gate for delay
XMdelay2a_p tap2_b tap1 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1   ; long gate for delay
XMdelay2a_n tap2_b tap1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1  ; long gate for delay
XMdelay2b_p tap2 tap2_b vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1   ; long gate for delay
XMdelay2b_n tap2 tap2_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1  ; long gate for delay
XMdelay3a_p tap3_b tap2 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1   ; long gate for delay
XMdelay3a_n tap3_b tap2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1  ; long gate for delay
XMdelay3b_p late tap3_b vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1   ; long gate for delay
XMdelay3b_n late tap3_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1  ; long gate for delay

* S1 on while tap1 and late are high
XMs1_nand_pa s1_b tap1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; small gate
XMs1_nand_pb s1_b late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; small gate
XMs1_nand_na s1_b tap1 s1_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 ; stacked, twice minimum
XMs1_nand_nb s1_stack late vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; stacked, twice minimum
XMs1_driver_p s1 s1_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; 1 ns edge on the S1 gate
XMs1_driver_n s1 s1_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1    ; 1 ns edge on the S1 gate

* S2 on while tap2 and late are high
XMs2_nand_pa s2_b tap2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; small gate
XMs2_nand_pb s2_b late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; small gate
XMs2_nand_na s2_b tap2 s2_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 ; stacked, twice minimum
XMs2_nand_nb s2_stack late vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; stacked, twice minimum
XMs2_driver_p s2 s2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; small switch gate
XMs2_driver_n s2 s2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; small switch gate

* S3 on while early and late are low
XMs3_nor_pa s3_stack early vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; stacked, twice the inverter
XMs3_nor_pb s3 late s3_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; stacked, twice the inverter
XMs3_nor_na s3 early vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; minimum
XMs3_nor_nb s3 late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; minimum
XMs3_inverter_p s3_b s3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; drives the S3 PMOS
XMs3_inverter_n s3_b s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; drives the S3 PMOS
.ends preamp
