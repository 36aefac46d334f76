* Charge preamplifier
.subckt preamp in pre vbase rst bn bp vdd vss

* INPUT
XM1   d1 in vdd vdd sg13_hv_pmos w=3000u l=0.45u ng=300         ; flicker area and 14 mS, 10 um fingers for low gate resistance
XMc1  fold vss d1 vdd sg13_lv_pmos w=400u l=0.13u ng=40         ; keeps the drain of XM1 off the fold node

* FOLD
XMs   fold sgate vss vss sg13_hv_nmos w=3200u l=2u ng=320       ; 890 uA, long for output resistance and flicker, thick oxide for no gate current
XMcn  pre vcn fold vss sg13_lv_nmos w=60u l=0.3u ng=6           ; weak inversion for gm and a small saturation voltage
XMcp  pre vcp load vdd sg13_lv_pmos w=160u l=0.5u ng=16         ; weak inversion, small saturation voltage
XMl   load lgate vdd vdd sg13_lv_pmos w=320u l=1u ng=32         ; 8 x bias diode, 40 uA in weak inversion

* BIAS
XMbn  bn bn vss vss sg13_hv_nmos w=17.4u l=2u ng=2                 ; sets XMs to 890 uA at the fold voltage
XMh   sgate rst_b bn sgate sg13_hv_pmos w=10u l=0.45u ng=2      ; thick oxide, no gate current onto the held node
XMpr  sgate keep bn bn sg13_lv_pmos w=0.15u l=15u ng=1           ; about 2 GOhm, holds sgate at DC between resets
XMrep keep keep bn bn sg13_lv_pmos w=20u l=0.5u ng=2             ; 4000 x XMpr, sets its gate
XMnk  keep bn vss vss sg13_hv_nmos w=0.8u l=20u ng=1             ; 50 nA
XCsg  sgate vss cap_cmim w=115u l=115u                          ; 20 pF, with XMpr keeps bias noise out of the slot
XMbp  bp bp vdd vdd sg13_lv_pmos w=40u l=1u ng=4                ; 1/8 of XMl
XMlp  lgate lkeep bp bp sg13_lv_pmos w=0.15u l=15u ng=1          ; about 2 GOhm, filters the load gate
XMlr  lkeep lkeep bp bp sg13_lv_pmos w=20u l=0.5u ng=2           ; 4000 x XMlp, sets its gate
XMln  lkeep bn vss vss sg13_hv_nmos w=0.8u l=20u ng=1            ; 50 nA
XClg  lgate vss cap_cmim w=82u l=82u                            ; 10 pF

XRcp  vdd cpr vss rppd w=0.5u l=100u                            ; 52 kOhm, 0.13 V across XMl
XMcpr vcp vcp cpr vdd sg13_lv_pmos w=10u l=0.5u ng=1            ; 1/16 of XMcp
XMcpn vcp bn vss vss sg13_hv_nmos w=7.8u l=2u ng=1              ; 2.5 uA

XMrf  vref bp vdd vdd sg13_lv_pmos w=20u l=1u ng=2              ; 2.5 uA
XRrf  vref vss vss rppd w=0.5u l=120u                           ; 62 kOhm, fold target shared by XMs and XMcn
XMrk  refkeep bp vdd vdd sg13_lv_pmos w=0.4u l=1u ng=1          ; 50 nA
XMrr  refkeep refkeep vref vss sg13_lv_nmos w=20u l=0.5u ng=2   ; 4000 x XMrp, sets its gate
XMrp  vref_f refkeep vref vss sg13_lv_nmos w=0.15u l=15u ng=1   ; about 2 GOhm, filters the fold target
XCrf  vref_f vss cap_cmim w=58u l=58u                           ; 5 pF

* CASCODE REGULATION
XMt   tail bp vdd vdd sg13_lv_pmos w=128u l=1u ng=16            ; 16 uA, sets the noise of the regulation
XMa1  vcn fold tail tail sg13_hv_pmos w=120u l=0.6u ng=12           ; weak inversion, thick oxide for headroom and flicker
XMa2  amir vref_f tail tail sg13_hv_pmos w=120u l=0.6u ng=12        ; matched to XMa1
XMn2  amir amir vss vss sg13_lv_nmos w=2u l=8u ng=1             ; mirror load, low gm for low noise
XMn1  vcn amir vss vss sg13_lv_nmos w=2u l=8u ng=1              ; matched to XMn2
XMcl  vdd bn vcn vss sg13_lv_nmos w=1u l=1u ng=1               ; off in use, holds vcn near 0.3 V while pre is railed
XCvcn vcn vss cap_cmim w=25.8u l=25.8u                         ; 1 pF, keeps the regulation below the main crossover

* FEEDBACK CAPACITOR
XCf   in cfp cap_cmim w=25.8u l=25.8u                           ; 1 pF

* RESET SWITCHES
XMs1  in s1 pre vss sg13_lv_nmos w=15u l=0.13u ng=2             ; keeps the reset loop stable, a few fC
XMs2  cfp s2 vbase vss sg13_lv_nmos w=1u l=0.13u ng=1           ; charges Cf within the reset
XMs3n cfp s3 pre vss sg13_lv_nmos w=4u l=0.13u ng=1             ; low end of pre
XMs3p cfp s3_b pre vdd sg13_lv_pmos w=8u l=0.13u ng=1           ; high end of pre

* NON-OVERLAP
XMia_p rst_b rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; input buffer
XMia_n rst_b rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMib_p early rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMib_n early rst_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

XMd1a_p tap1_b early vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1        ; slow stage
XMd1a_n tap1_b early vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XMd1b_p tap1 tap1_b vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
XMd1b_n tap1 tap1_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XMd2a_p tap2_b tap1 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1        ; slow stage
XMd2a_n tap2_b tap1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XMd2b_p tap2 tap2_b vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
XMd2b_n tap2 tap2_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XMd3a_p tap3_b tap2 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1        ; slow stage
XMd3a_n tap3_b tap2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XMd3b_p late tap3_b vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
XMd3b_n late tap3_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1

* S1 on while tap1 and late are high
XMg1_pa s1_b tap1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMg1_pb s1_b late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMg1_na s1_b tap1 g1x vss sg13_lv_nmos w=1u l=0.13u ng=1
XMg1_nb g1x late vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMo1_p s1 s1_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMo1_n s1 s1_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* S2 on while tap2 and late are high
XMg2_pa s2_b tap2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMg2_pb s2_b late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMg2_na s2_b tap2 g2x vss sg13_lv_nmos w=1u l=0.13u ng=1
XMg2_nb g2x late vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMo2_p s2 s2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMo2_n s2 s2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* S3 on while early and late are low
XMg3_pa g3x early vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMg3_pb s3 late g3x vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMg3_na s3 early vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMg3_nb s3 late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMo3_p s3_b s3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMo3_n s3_b s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* WIRE LOADS
Cw_in    in vss 60f
Cw_d1    d1 vss 60f
Cw_fold  fold vss 40f
Cw_pre   pre vss 20f
Cw_load  load vss 10f
Cw_lgate lgate vss 20f
Cw_vcn   vcn vss 5f
Cw_vref  vref_f vss 5f
Cw_vcp   vcp vss 5f
Cw_sgate sgate vss 5f
Cw_cfp   cfp vss 5f
Cb_cfp   cfp vss 5f                                             ; Cf bottom plate over substrate
.ends preamp
