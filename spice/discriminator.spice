.subckt discriminator pre vthr trim0 trim1 trim2 holes comp bn vdd vss

* POLARITY
* holes is static: 0 for electrons (pre rises from 0.30 V past vthr near 0.79 V), vdd for holes
* (pre falls from 0.85 V past vthr near 0.36 V). The 5 uA on bn is steered to the diode of the
* comparator in use. The idle comparator's diode and mirrors are parked off and it draws no
* current. Its second stage is held at the rail that keeps comp off: stage2 at vdd, stage2_h at
* vss (stage2_hb high), so the output NAND follows the comparator in use.
XMpol_p holes_n holes vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; minimum, static
XMpol_n holes_n holes vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum, static
XMsteer bn holes_n bn_e vss sg13_lv_nmos w=1u l=0.3u ng=1 ; electron bias, off for holes
XMsteer_h bn holes bn_h vss sg13_lv_nmos w=1u l=0.3u ng=1 ; hole bias, off for electrons
XMpark bn_e holes vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ; electron mirrors off for holes
XMpark_h bn_h holes_n vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ; hole fold off for electrons

* ELECTRON COMPARATOR
* NMOS pair on pre and vthr; comp = 1 when pre > vthr at code 4.
XMbias bn_e bn_e vss vss sg13_lv_nmos w=18u l=2u ng=9 ; 5 uA reference, long for matching
XMtail tail bn_e vss vss sg13_lv_nmos w=36u l=2u ng=18 ; 10 uA for 5 mV in 30 ns

* INPUT PAIR
XMpre mirror pre tail vss sg13_lv_nmos w=6u l=2u ng=3 ; 12 um2 for 2 mV offset sigma, moderate inversion
XMthr stage1 vthr tail vss sg13_lv_nmos w=6u l=2u ng=3 ; matched to XMpre

* MIRROR LOAD
XMdiode mirror mirror vdd vdd sg13_lv_pmos w=12u l=1u ng=4 ; weak inversion for headroom at 1.08 V
XMload stage1 mirror vdd vdd sg13_lv_pmos w=12u l=1u ng=4 ; matched to XMdiode

* SECOND STAGE
XMgain stage2 stage1 vdd vdd sg13_lv_pmos w=0.75u l=0.5u ng=1 ; eighth of load current, short to keep stage1 light
XMsink stage2 bn_e vss vss sg13_lv_nmos w=2.4u l=2u ng=2 ; 0.67 uA, balances XMgain at code 4
XMpark2 stage2 holes_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds stage2 high for holes

* TRIM COMPLEMENTS
XMinv0_p trim0_n trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; minimum, static
XMinv0_n trim0_n trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum, static
XMinv1_p trim1_n trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; minimum, static
XMinv1_n trim1_n trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum, static
XMinv2_p trim2_n trim2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; minimum, static
XMinv2_n trim2_n trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum, static

* TRIM DAC
* Each bit steers its current to stage1 when set and to mirror when clear. The fixed
* unit on mirror balances code 4. The cascode gates sit on vthr at the pair's current
* density, which holds every unit at the tail's drain voltage, so the step follows the
* tail current and gm over corners.
XMfixed unit_fixed bn_e vss vss sg13_lv_nmos w=1.5u l=2u ng=1 ; one unit, 0.42 uA
XMdac0 unit0 bn_e vss vss sg13_lv_nmos w=1.5u l=2u ng=1 ; one unit
XMdac1 unit1 bn_e vss vss sg13_lv_nmos w=3u l=2u ng=2 ; two units
XMdac2 unit2 bn_e vss vss sg13_lv_nmos w=6u l=2u ng=4 ; four units
XMcascode_fixed mirror vthr unit_fixed vss sg13_lv_nmos w=0.5u l=2u ng=1 ; pair density
XMcascode0 bit0 vthr unit0 vss sg13_lv_nmos w=0.5u l=2u ng=1 ; pair density
XMcascode1 bit1 vthr unit1 vss sg13_lv_nmos w=1u l=2u ng=2 ; pair density
XMcascode2 bit2 vthr unit2 vss sg13_lv_nmos w=2u l=2u ng=4 ; pair density
XMset0 stage1 trim0 bit0 vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ; switch, long for low leakage
XMclear0 mirror trim0_n bit0 vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ; switch, long for low leakage
XMset1 stage1 trim1 bit1 vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ; switch, long for low leakage
XMclear1 mirror trim1_n bit1 vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ; switch, long for low leakage
XMset2 stage1 trim2 bit2 vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ; switch, long for low leakage
XMclear2 mirror trim2_n bit2 vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ; switch, long for low leakage

* HOLE COMPARATOR
* The PMOS image of the electron comparator: comp = 1 when pre < vthr between codes 3 and 4.
* The bias is folded once: 5 uA into XMbias_h, half of it (2.9 uA at typ, drain voltage) out of
* the PMOS diode XMpbias, from which the tail, the DAC and the second stage are ratioed.
XMbias_h bn_h bn_h vss vss sg13_lv_nmos w=4u l=2u ng=2 ; 5 uA
XMfold pbias bn_h vss vss sg13_lv_nmos w=2u l=2u ng=1 ; 2.9 uA, the only copy
XMpbias pbias pbias vdd vdd sg13_lv_pmos w=6u l=2u ng=3 ; PMOS reference
XMpark_p pbias holes vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 ; PMOS mirrors off for electrons
XMtail_h tail_h pbias vdd vdd sg13_lv_pmos w=24u l=2u ng=12 ; 11 uA, 0.19 V of drain headroom at slow_cold

* INPUT PAIR
XMpre_h mirror_h pre tail_h vdd sg13_lv_pmos w=12u l=1u ng=6 ; 12 um2 as XMpre, gm/Id 15 like XMpre
XMthr_h stage1_h vthr tail_h vdd sg13_lv_pmos w=12u l=1u ng=6 ; matched to XMpre_h

* MIRROR LOAD
XMdiode_h mirror_h mirror_h vss vss sg13_lv_nmos w=8u l=2u ng=4 ; 16 um2: NMOS loads set most of the offset
XMload_h stage1_h mirror_h vss vss sg13_lv_nmos w=8u l=2u ng=4 ; matched to XMdiode_h

* SECOND STAGE
* The source current sets the delay: 0.48 uA matches the electron comparator's delay at typ on the
* extracted core, with its 0.8 uA sink on a longer stage2 swing.
XMgain_h stage2_h stage1_h vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1 ; short to keep stage1_h light
XMsource_h stage2_h pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ; 0.48 uA
XMpark2_h stage2_h holes_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds stage2_h low for electrons
XMinv_h_p stage2_hb stage2_h vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; low threshold, to the NAND
XMinv_h_n stage2_hb stage2_h vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; low threshold, to the NAND

* TRIM DAC
* As the electron DAC with PMOS units and cascodes on vthr, and no fixed unit, so that codes 3
* and 4 straddle vthr: a set bit goes to stage1_h, so a higher code needs a lower pre. The unit
* is 0.9/24 of the tail for the electron DAC's step. The switches are PMOS: NMOS switches cut off
* when stage1_h rises above vdd - Vth, and their bit nodes then float up and slow the comparator.
XMdac_h0 unit_h0 pbias vdd vdd sg13_lv_pmos w=0.9u l=2u ng=1 ; one unit, 0.46 uA
XMdac_h1 unit_h1 pbias vdd vdd sg13_lv_pmos w=1.8u l=2u ng=2 ; two units
XMdac_h2 unit_h2 pbias vdd vdd sg13_lv_pmos w=3.6u l=2u ng=4 ; four units
XMcascode_h0 bit_h0 vthr unit_h0 vdd sg13_lv_pmos w=0.9u l=1u ng=1 ; pair density
XMcascode_h1 bit_h1 vthr unit_h1 vdd sg13_lv_pmos w=1.8u l=1u ng=2 ; pair density
XMcascode_h2 bit_h2 vthr unit_h2 vdd sg13_lv_pmos w=3.6u l=1u ng=4 ; pair density
XMset_h0 stage1_h trim0_n bit_h0 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 ; switch
XMclear_h0 mirror_h trim0 bit_h0 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 ; switch
XMset_h1 stage1_h trim1_n bit_h1 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 ; switch
XMclear_h1 mirror_h trim1 bit_h1 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 ; switch
XMset_h2 stage1_h trim2_n bit_h2 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 ; switch
XMclear_h2 mirror_h trim2 bit_h2 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 ; switch

* OUTPUT
* comp = NAND(stage2, stage2_hb): the idle side holds its input high.
XMnand_p comp stage2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; drives sequencer input
XMnand_ph comp stage2_hb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; drives sequencer input
XMnand_n comp stage2 nand vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; series pull-down
XMnand_nh nand stage2_hb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; series pull-down
.ends
