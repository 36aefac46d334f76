* Bias distribution
.subckt bias ibias bn_pre bp_pre bn_disc bp_fol vdd vss

* MASTER
XMm1  ibias ibias vdd vdd sg13_lv_pmos w=2u l=2u ng=1            ; 10 uA master diode, half
XMm2  ibias ibias vdd vdd sg13_lv_pmos w=2u l=2u ng=1            ; 10 uA master diode, half
XCm   vdd ibias cap_cmim w=28.3u l=28.3u m=2                    ; 2.4 pF, filters the pin's noise, two units of the largest drawn cap_cmim

* PMOS COPIES
XMp1  bn_pre ibias vdd vdd sg13_lv_pmos w=2u l=2u ng=1           ; 5 uA to the preamp's NMOS diode
XMp2  bn_disc ibias vdd vdd sg13_lv_pmos w=2u l=2u ng=1          ; 5 uA to the discriminator
XMp3  nref ibias vdd vdd sg13_lv_pmos w=2u l=2u ng=1             ; 5 uA NMOS reference

* NMOS COPIES
XMn0  nref nref vss vss sg13_lv_nmos w=2u l=2u ng=1              ; 5 uA NMOS diode
XMn1  bp_pre nref vss vss sg13_lv_nmos w=2u l=2u ng=1            ; 5 uA from the preamp's PMOS diode
XMn2  bp_fol nref vss vss sg13_lv_nmos w=2u l=16u ng=1           ; 1 uA from the follower's PMOS diode, long for a low current

.ends bias
