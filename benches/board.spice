* Board around one channel: supplies, references, trim, detector, ADC load.
* Decks place the channel and add its logic's stimuli and the charges.

* POWER-UP
* Supplies, references and ibias start at ramp_from times their values and reach them at
* ramp_time. At the default of 1 they are steady, and the deck starts from the DC
* operating point.
.param ramp_from=1 ramp_time=10u

* POLARITY
* Every deck sets holes, 1 for hole collection and 0 for electrons. The references, the
* detector's charge and its leakage follow it.
.param charge_sign={1 - 2*holes}
.param vbase_level={0.30 + 0.55*holes} vthr_level={0.79 - 0.43*holes} vclamp_level={0.28*holes}

* SUPPLY
Vsupply vdd_board 0 pwl(0 {ramp_from*vdd} {ramp_time} {vdd})
Rsupply vdd_board vdd 0.2
Csupply vdd 0 100n

* REFERENCES
Vph_src vph_board 0 pwl(0 {ramp_from*2.0} {ramp_time} 2.0)
Rph vph_board vph 100
Cph vph 0 10n
Vpl_src vpl_board 0 0
Rpl vpl_board vpl 100
Cpl vpl 0 10n
Vbase_src vbase_board 0 pwl(0 {ramp_from*vbase_level} {ramp_time} {vbase_level})
Rbase vbase_board vbase 100
Cbase vbase 0 10n
Vthr_src vthr_board 0 pwl(0 {ramp_from*vthr_level} {ramp_time} {vthr_level})
Rthr vthr_board vthr 100
Cthr vthr 0 10n
Vclamp_ref_src vclamp_board 0 pwl(0 {ramp_from*vclamp_level} {ramp_time} {vclamp_level})
Rclamp_ref vclamp_board vclamp 100
Cclamp_ref vclamp 0 10n
Ibias_sink ibias 0 pwl(0 {ramp_from*10u} {ramp_time} 10u)

* POLARITY PIN
Vholes holes_board 0 pwl(0 {ramp_from*holes*vdd} {ramp_time} {holes*vdd})
Rholes holes_board holes 1k

* TRIM
Vtrim0 trim0_board 0 {trim_code0*vdd}
Rtrim0 trim0_board trim0 1k
Vtrim1 trim1_board 0 {trim_code1*vdd}
Rtrim1 trim1_board trim1 1k
Vtrim2 trim2_board 0 {trim_code2*vdd}
Rtrim2 trim2_board trim2 1k

* DETECTOR
.param leakage=100p
Cdet det 0 15p
Rdet det in 50
Ileak det 0 {charge_sign*leakage}

* ADC
Cadc out 0 10p
