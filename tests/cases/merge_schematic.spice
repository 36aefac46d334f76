* Two-unit mirror with a capacitor and a resistor
.subckt mirror in out bias vdd vss
XMref in in vdd vdd sg13_hv_pmos w=20u l=1u ng=2 m=2 ; reference
XMout out in vdd vdd sg13_hv_pmos w=20u l=1u ng=2 m=2 ; copy
XMsink bias bias vss vss sg13_lv_nmos w=4u
+ l=2u ng=1
XC out vss cap_cmim w=10u l=10u
XR bias vss rppd w=0.5u l=10u
.ends mirror
