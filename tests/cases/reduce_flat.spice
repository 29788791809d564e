* three fingers of one pair, one drawn the other way round, and a lone device
.subckt cell vdd vss a b y
X0 y a vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u pre_layout=0
X1 vss a y vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=1u l=0.13u pre_layout=0
X2 y a vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u pre_layout=0
X3 y b vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X4 a y cap_cmim l=10u w=10u
X5 a y cap_cmim l=10u w=10u
C0 a b 0.4f
C1 a vss 3f
C2 y a 2f
C3 a y 1f
C4 b vdd 0.5f
.ends cell
