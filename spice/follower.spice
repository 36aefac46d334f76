* Source follower to the ADC
.subckt follower s out bp vdd vss

* CURRENT SOURCE
* The capacitor on the shared gate filters the bias block's noise above a few kHz, because the
* ADC samples the follower's output once and sees all of its current noise.
XCbp  vdd bp cap_cmim w=58u l=58u                               ; 5 pF, 3 kHz with the reference's gm
* Self-cascoded: each side is a long top device under a wide bottom one with a shared gate,
* which raises the output resistance without a separate cascode bias branch.
XMr1  ref_mid bp vdd vdd sg13_lv_pmos w=8u l=4u ng=2            ; 5 uA reference, long for matching
XMr2  bp bp ref_mid vdd sg13_lv_pmos w=8u l=0.5u ng=1           ; self-cascode of the reference
XMs1  src_mid bp vdd vdd sg13_lv_pmos w=24u l=4u ng=6           ; 15 uA, three reference units, low Vdsat
XMs2  out bp src_mid vdd sg13_lv_pmos w=24u l=0.5u ng=3         ; self-cascode of the source

* FOLLOWER
XMf   vss s out out sg13_lv_pmos w=80u l=1u ng=8                ; own n-well on out, 80 um2 for flicker, Vsg keeps out above 0.35 V

* OUTPUT FILTER
* The ADC samples the follower once, so its noise is limited only by the capacitance on out.
XCo1  out vss cap_cmim w=115u l=115u                            ; 20 pF
XCo2  out vss cap_cmim w=115u l=115u                            ; 20 pF
XCo3  out vss cap_cmim w=115u l=115u                            ; 20 pF
XCo4  out vss cap_cmim w=115u l=115u                            ; 20 pF

* WIRE LOADS
Cw_out      out vss 50f
Cw_src_mid  src_mid vss 5f
Cw_ref_mid  ref_mid vss 2f
Cb_bp       bp vss 27f                                          ; XCbp bottom plate over substrate
.ends follower
