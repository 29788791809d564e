* a flat int1 of a few devices, as Magic extracts it, for the noise grouping test
.subckt int1 vdd vss vref vcm ib mode rst t2 t1 t0 inp inn d0 d0b d1 d1b d2 d2b d3 d3b vgp vgn gp gn cmo cmi x1p x1n
X0 xota_tail gp xota_o1n vss sg13_lv_nmos w=18u l=5u
X1 inp net_1 vss rppd l=73.57u w=0.5u
X2 net_1 vgp vss rppd l=73.57u w=0.5u
X3 vgp net_2 vss rppd l=73.57u w=0.5u
X4 net_2 net_3 vss rppd l=73.57u w=0.5u
X5 net_3 d0 vref vref sg13_lv_pmos w=2u l=0.13u
X6 xota_zp xota_o1n vss rppd l=4u w=0.5u
X7 x1n vgp cap_cmim w=27.69u l=27.69u
X8 vss vss vss rppd l=73.57u w=0.5u
C0 vgp vss 1f
.ends
