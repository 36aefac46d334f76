.subckt pump in p0 p1 p2 p3 p4 p5 p6 vph vpl vdd vss

* QUANTUM CAPACITORS
* Each half quantum is its own instance, because copies made with m share one mismatch draw.
XC0a in bottom0 cap_cmim w=8.485u l=8.485u ; half quantum, 109.35 fF on the 5 nm grid
XC0b in bottom0 cap_cmim w=8.485u l=8.485u ; half quantum, own mismatch draw
XC1a in bottom1 cap_cmim w=8.485u l=8.485u ; half quantum, 109.35 fF on the 5 nm grid
XC1b in bottom1 cap_cmim w=8.485u l=8.485u ; half quantum, own mismatch draw
XC2a in bottom2 cap_cmim w=8.485u l=8.485u ; half quantum, 109.35 fF on the 5 nm grid
XC2b in bottom2 cap_cmim w=8.485u l=8.485u ; half quantum, own mismatch draw
XC3a in bottom3 cap_cmim w=8.485u l=8.485u ; half quantum, 109.35 fF on the 5 nm grid
XC3b in bottom3 cap_cmim w=8.485u l=8.485u ; half quantum, own mismatch draw
XC4a in bottom4 cap_cmim w=8.485u l=8.485u ; half quantum, 109.35 fF on the 5 nm grid
XC4b in bottom4 cap_cmim w=8.485u l=8.485u ; half quantum, own mismatch draw
XC5a in bottom5 cap_cmim w=8.485u l=8.485u ; half quantum, 109.35 fF on the 5 nm grid
XC5b in bottom5 cap_cmim w=8.485u l=8.485u ; half quantum, own mismatch draw
XC6a in bottom6 cap_cmim w=8.485u l=8.485u ; half quantum, 109.35 fF on the 5 nm grid
XC6b in bottom6 cap_cmim w=8.485u l=8.485u ; half quantum, own mismatch draw

* PLATE DRIVERS
Xdriver0 p0 bottom0 vph vpl vdd vss pump_driver
Xdriver1 p1 bottom1 vph vpl vdd vss pump_driver
Xdriver2 p2 bottom2 vph vpl vdd vss pump_driver
Xdriver3 p3 bottom3 vph vpl vdd vss pump_driver
Xdriver4 p4 bottom4 vph vpl vdd vss pump_driver
Xdriver5 p5 bottom5 vph vpl vdd vss pump_driver
Xdriver6 p6 bottom6 vph vpl vdd vss pump_driver

* WIRE LOADS
Cw_bottom0 bottom0 vss 4.2f ; 1.15f plate to substrate, 3f routing
Cw_bottom1 bottom1 vss 4.2f ; 1.15f plate to substrate, 3f routing
Cw_bottom2 bottom2 vss 4.2f ; 1.15f plate to substrate, 3f routing
Cw_bottom3 bottom3 vss 4.2f ; 1.15f plate to substrate, 3f routing
Cw_bottom4 bottom4 vss 4.2f ; 1.15f plate to substrate, 3f routing
Cw_bottom5 bottom5 vss 4.2f ; 1.15f plate to substrate, 3f routing
Cw_bottom6 bottom6 vss 4.2f ; 1.15f plate to substrate, 3f routing
.ends pump

.subckt pump_driver drive bottom vph vpl vdd vss

* LOCAL COMPLEMENT
XM1 drive_bar drive vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; light load
XM2 drive_bar drive vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; balanced with XM1

* LEVEL SHIFTER
XM3 shift_bar drive vss vss sg13_hv_nmos w=2u l=0.45u ng=2 ; beats XM5 with 1.08 V on its gate
XM4 shift drive_bar vss vss sg13_hv_nmos w=2u l=0.45u ng=2 ; beats XM6 with 1.08 V on its gate
XM5 shift_bar shift vph vph sg13_hv_pmos w=0.5u l=0.8u ng=1 ; weak, short crowbar
XM6 shift shift_bar vph vph sg13_hv_pmos w=0.5u l=0.8u ng=1 ; weak, short crowbar

* BREAK BEFORE MAKE
* gate_p falls only once gate_n is low, and gate_n rises only once gate_p is high.
XM7 gate_p shift nand_stack vss sg13_hv_nmos w=1u l=0.45u ng=1 ; pulls XM19 on in 1 ns
XM8 nand_stack gate_n_bar vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; as XM7
XM9 gate_p shift vph vph sg13_hv_pmos w=1u l=0.4u ng=1 ; turns XM19 off first
XM10 gate_p gate_n_bar vph vph sg13_hv_pmos w=1u l=0.4u ng=1 ; as XM9
XM11 gate_n shift vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; turns XM20 off first
XM12 gate_n gate_p_bar vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; as XM11
XM13 gate_n shift nor_stack vph sg13_hv_pmos w=1u l=0.4u ng=1 ; small load on shift
XM14 nor_stack gate_p_bar vph vph sg13_hv_pmos w=1u l=0.4u ng=1 ; as XM13

* FEEDBACK INVERTERS
* Both are skewed so that each switch is well off before the other gate moves.
XM15 gate_p_bar gate_p vss vss sg13_hv_nmos w=0.5u l=1u ng=1 ; weak, trips high
XM16 gate_p_bar gate_p vph vph sg13_hv_pmos w=1u l=0.4u ng=1 ; strong against XM15
XM17 gate_n_bar gate_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; strong against XM18
XM18 gate_n_bar gate_n vph vph sg13_hv_pmos w=0.5u l=1u ng=1 ; weak, trips low

* PLATE SWITCHES
XM19 bottom gate_p vph vph sg13_hv_pmos w=3u l=0.4u ng=2 ; 2.8 kOhm at slow_hot, plate settles in 8.5 ns
XM20 bottom gate_n vpl vss sg13_hv_nmos w=1u l=0.45u ng=1 ; 2.8 kOhm at slow_hot, matches XM19

* WIRE LOADS
Cw_drive_bar drive_bar vss 1f
Cw_shift shift vss 2f
Cw_shift_bar shift_bar vss 2f
Cw_gate_p gate_p vss 2f
Cw_gate_n gate_n vss 2f
Cw_gate_p_bar gate_p_bar vss 1f
Cw_gate_n_bar gate_n_bar vss 1f
.ends pump_driver
