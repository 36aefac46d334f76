* Board around one channel: supplies, references, trim, detector, ADC load.
* Decks place the channel and add its logic's stimuli and the charges.

* POWER-UP
* Supplies, references and ibias start at ramp_from times their values and reach them at
* ramp_time. At the default of 1 they are steady, and the deck starts from the DC
* operating point.
.param ramp_from=1 ramp_time=10u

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
Vbase_src vbase_board 0 pwl(0 {ramp_from*0.30} {ramp_time} 0.30)
Rbase vbase_board vbase 100
Cbase vbase 0 10n
Vthr_src vthr_board 0 pwl(0 {ramp_from*0.79} {ramp_time} 0.79)
Rthr vthr_board vthr 100
Cthr vthr 0 10n
Ibias_sink ibias 0 pwl(0 {ramp_from*10u} {ramp_time} 10u)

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
Ileak det 0 {leakage}

* ADC
Cadc out 0 10p
