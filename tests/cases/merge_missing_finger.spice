* mirror, extracted by Magic
.subckt mirror in out bias vdd vss
X0 in in vdd vdd sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=1u
X1 vdd in in vdd sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=1u
X2 in in vdd vdd sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=1u
X3 vdd in in vdd sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=1u
X4 out in vdd vdd sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=1u
X5 vdd in out vdd sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=1u
X6 out in vdd vdd sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=1u
X8 bias bias vss vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=4u l=2u
X9 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=10u l=1u
X10 out vss cap_cmim w=10u l=10u
X11 bias vss rppd w=0.5u l=10u
C0 in vss 12.5f
C1 out vdd 3.1f
.ends mirror
