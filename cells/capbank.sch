v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -470 0 0 {name=p1 lab=vdd}
C {iopin.sym} -800 -430 0 0 {name=p2 lab=vss}
C {iopin.sym} -460 0 0 1 {name=p3 lab=ap}
C {iopin.sym} -460 420 0 1 {name=p4 lab=bp}
C {iopin.sym} -460 1020 0 1 {name=p5 lab=an}
C {iopin.sym} -460 600 0 1 {name=p6 lab=bn}
C {ipin.sym} -800 -390 0 0 {name=p7 lab=mode}
C {ipin.sym} -800 -350 0 0 {name=p8 lab=rst}
C {ipin.sym} -800 -310 0 0 {name=p9 lab=t2}
C {ipin.sym} -800 -270 0 0 {name=p10 lab=t1}
C {ipin.sym} -800 -230 0 0 {name=p11 lab=t0}
T {MODE AND TRIM INVERTERS} -460 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -440 0 0 {name=MPI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -320 0 0 {name=MNI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -300 -470 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} -300 -440 2 0 {name=l2 lab=vdd}
C {lab_pin.sym} -300 -290 2 0 {name=l3 lab=vss}
C {lab_pin.sym} -300 -320 2 0 {name=l4 lab=vss}
C {lab_pin.sym} -380 -380 0 0 {name=l5 lab=mode}
C {lab_pin.sym} -240 -380 2 0 {name=l6 lab=modeb}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -440 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -320 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 0 -470 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} 0 -440 2 0 {name=l8 lab=vdd}
C {lab_pin.sym} 0 -290 2 0 {name=l9 lab=vss}
C {lab_pin.sym} 0 -320 2 0 {name=l10 lab=vss}
C {lab_pin.sym} -80 -380 0 0 {name=l11 lab=t0}
C {lab_pin.sym} 60 -380 2 0 {name=l12 lab=t0b}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -440 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -320 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 300 -470 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 300 -440 2 0 {name=l14 lab=vdd}
C {lab_pin.sym} 300 -290 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 300 -320 2 0 {name=l16 lab=vss}
C {lab_pin.sym} 220 -380 0 0 {name=l17 lab=t1}
C {lab_pin.sym} 360 -380 2 0 {name=l18 lab=t1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -440 0 0 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -320 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 600 -470 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 600 -440 2 0 {name=l20 lab=vdd}
C {lab_pin.sym} 600 -290 2 0 {name=l21 lab=vss}
C {lab_pin.sym} 600 -320 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 520 -380 0 0 {name=l23 lab=t2}
C {lab_pin.sym} 660 -380 2 0 {name=l24 lab=t2b}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -440 0 0 {name=MPI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -320 0 0 {name=MNI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 900 -470 2 0 {name=l99 lab=vdd}
C {lab_pin.sym} 900 -440 2 0 {name=l100 lab=vdd}
C {lab_pin.sym} 900 -290 2 0 {name=l101 lab=vss}
C {lab_pin.sym} 900 -320 2 0 {name=l102 lab=vss}
C {lab_pin.sym} 820 -380 0 0 {name=l103 lab=rst}
C {lab_pin.sym} 960 -380 2 0 {name=l104 lab=rstb}
T {P SIDE: FAST BANK OF 13 FIXED UNITS AND 1, 2, 4 TRIM UNITS} -460 -80 0 0 0.3 0.3 {}
T {SLOW BANK OF 39 FIXED UNITS AND 3, 6, 12 TRIM UNITS BEHIND THE MODE SWITCH} 1000 -80 0 0 0.3 0.3 {}
T {N SIDE, MIRRORED} -460 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 210 0 0 {name=CFp model=cap_cmim w=cu_w l=cu_l m=13 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 60 0 0 {name=MTp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -140 60 0 0 {name=l25 lab=t0}
C {lab_pin.sym} -100 60 2 0 {name=l26 lab=vss}
C {lab_wire.sym} -40 120 0 0 {name=l27 lab=xp0}
C {sg13g2_pr/cap_cmim.sym} -100 180 0 0 {name=CTp0 model=cap_cmim w=cu_w l=cu_l m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 180 0 0 {name=MRp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 40 180 0 0 {name=l28 lab=t0b}
C {lab_pin.sym} 80 180 2 0 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 60 0 0 {name=MTp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 210 60 0 0 {name=l30 lab=t1}
C {lab_pin.sym} 250 60 2 0 {name=l31 lab=vss}
C {lab_wire.sym} 310 120 0 0 {name=l32 lab=xp1}
C {sg13g2_pr/cap_cmim.sym} 250 180 0 0 {name=CTp1 model=cap_cmim w=cu_w l=cu_l m=2 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 180 0 0 {name=MRp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 390 180 0 0 {name=l33 lab=t1b}
C {lab_pin.sym} 430 180 2 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 60 0 0 {name=MTp2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 560 60 0 0 {name=l35 lab=t2}
C {lab_pin.sym} 600 60 2 0 {name=l36 lab=vss}
C {lab_wire.sym} 660 120 0 0 {name=l37 lab=xp2}
C {sg13g2_pr/cap_cmim.sym} 600 180 0 0 {name=CTp2 model=cap_cmim w=cu_w l=cu_l m=4 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 180 0 0 {name=MRp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 180 0 0 {name=l38 lab=t2b}
C {lab_pin.sym} 780 180 2 0 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 60 0 0 {name=MMp l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.8p as=5.3p pd=21.5u ps=32.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 960 60 0 0 {name=l40 lab=modeb}
C {lab_pin.sym} 1000 60 2 0 {name=l41 lab=vss}
C {lab_wire.sym} 1040 120 0 0 {name=l42 lab=zp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 210 0 0 {name=MRZp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1160 210 0 0 {name=l43 lab=mode}
C {lab_pin.sym} 1200 210 2 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1450 210 0 0 {name=CSp model=cap_cmim w=cu_w l=cu_l m=39 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 180 0 0 {name=MUp0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.51p as=0.51p pd=3.68u ps=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1660 180 0 0 {name=l45 lab=t0}
C {lab_pin.sym} 1700 180 2 0 {name=l46 lab=vss}
C {lab_wire.sym} 1760 240 0 0 {name=l47 lab=zp0}
C {sg13g2_pr/cap_cmim.sym} 1700 300 0 0 {name=CUp0 model=cap_cmim w=cu_w l=cu_l m=3 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 300 0 0 {name=MRUp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1840 300 0 0 {name=l48 lab=t0b}
C {lab_pin.sym} 1880 300 2 0 {name=l49 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2030 180 0 0 {name=MUp1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2010 180 0 0 {name=l50 lab=t1}
C {lab_pin.sym} 2050 180 2 0 {name=l51 lab=vss}
C {lab_wire.sym} 2110 240 0 0 {name=l52 lab=zp1}
C {sg13g2_pr/cap_cmim.sym} 2050 300 0 0 {name=CUp1 model=cap_cmim w=cu_w l=cu_l m=6 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2210 300 0 0 {name=MRUp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2190 300 0 0 {name=l53 lab=t1b}
C {lab_pin.sym} 2230 300 2 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 180 0 0 {name=MUp2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.04p as=2.04p pd=12.7u ps=12.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2360 180 0 0 {name=l55 lab=t2}
C {lab_pin.sym} 2400 180 2 0 {name=l56 lab=vss}
C {lab_wire.sym} 2460 240 0 0 {name=l57 lab=zp2}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=CUp2 model=cap_cmim w=cu_w l=cu_l m=12 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 300 0 0 {name=MRUp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2540 300 0 0 {name=l58 lab=t2b}
C {lab_pin.sym} 2580 300 2 0 {name=l59 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 810 2 1 {name=CFn model=cap_cmim w=cu_w l=cu_l m=13 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 960 2 1 {name=MTn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -140 960 2 1 {name=l60 lab=t0}
C {lab_pin.sym} -100 960 0 1 {name=l61 lab=vss}
C {lab_wire.sym} -40 900 0 0 {name=l62 lab=xn0}
C {sg13g2_pr/cap_cmim.sym} -100 840 2 1 {name=CTn0 model=cap_cmim w=cu_w l=cu_l m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 840 2 1 {name=MRn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 40 840 2 1 {name=l63 lab=t0b}
C {lab_pin.sym} 80 840 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 960 2 1 {name=MTn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 210 960 2 1 {name=l65 lab=t1}
C {lab_pin.sym} 250 960 0 1 {name=l66 lab=vss}
C {lab_wire.sym} 310 900 0 0 {name=l67 lab=xn1}
C {sg13g2_pr/cap_cmim.sym} 250 840 2 1 {name=CTn1 model=cap_cmim w=cu_w l=cu_l m=2 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 840 2 1 {name=MRn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 390 840 2 1 {name=l68 lab=t1b}
C {lab_pin.sym} 430 840 0 1 {name=l69 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 960 2 1 {name=MTn2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 560 960 2 1 {name=l70 lab=t2}
C {lab_pin.sym} 600 960 0 1 {name=l71 lab=vss}
C {lab_wire.sym} 660 900 0 0 {name=l72 lab=xn2}
C {sg13g2_pr/cap_cmim.sym} 600 840 2 1 {name=CTn2 model=cap_cmim w=cu_w l=cu_l m=4 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 840 2 1 {name=MRn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 740 840 2 1 {name=l73 lab=t2b}
C {lab_pin.sym} 780 840 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 960 2 1 {name=MMn l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.8p as=5.3p pd=21.5u ps=32.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 960 960 2 1 {name=l75 lab=modeb}
C {lab_pin.sym} 1000 960 0 1 {name=l76 lab=vss}
C {lab_wire.sym} 1040 900 0 0 {name=l77 lab=zn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 810 2 1 {name=MRZn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1160 810 2 1 {name=l78 lab=mode}
C {lab_pin.sym} 1200 810 0 1 {name=l79 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1450 810 2 1 {name=CSn model=cap_cmim w=cu_w l=cu_l m=39 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 840 2 1 {name=MUn0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.51p as=0.51p pd=3.68u ps=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1660 840 2 1 {name=l80 lab=t0}
C {lab_pin.sym} 1700 840 0 1 {name=l81 lab=vss}
C {lab_wire.sym} 1760 780 0 0 {name=l82 lab=zn0}
C {sg13g2_pr/cap_cmim.sym} 1700 720 2 1 {name=CUn0 model=cap_cmim w=cu_w l=cu_l m=3 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 720 2 1 {name=MRUn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1840 720 2 1 {name=l83 lab=t0b}
C {lab_pin.sym} 1880 720 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2030 840 2 1 {name=MUn1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2010 840 2 1 {name=l85 lab=t1}
C {lab_pin.sym} 2050 840 0 1 {name=l86 lab=vss}
C {lab_wire.sym} 2110 780 0 0 {name=l87 lab=zn1}
C {sg13g2_pr/cap_cmim.sym} 2050 720 2 1 {name=CUn1 model=cap_cmim w=cu_w l=cu_l m=6 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2210 720 2 1 {name=MRUn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2190 720 2 1 {name=l88 lab=t1b}
C {lab_pin.sym} 2230 720 0 1 {name=l89 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 840 2 1 {name=MUn2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.04p as=2.04p pd=12.7u ps=12.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2360 840 2 1 {name=l90 lab=t2}
C {lab_pin.sym} 2400 840 0 1 {name=l91 lab=vss}
C {lab_wire.sym} 2460 780 0 0 {name=l92 lab=zn2}
C {sg13g2_pr/cap_cmim.sym} 2400 720 2 1 {name=CUn2 model=cap_cmim w=cu_w l=cu_l m=12 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 720 2 1 {name=MRUn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2540 720 2 1 {name=l93 lab=t2b}
C {lab_pin.sym} 2580 720 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 510 0 0 {name=MXb l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.8p as=5.3p pd=21.5u ps=32.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2660 510 0 0 {name=l95 lab=rst}
C {lab_pin.sym} 2700 510 2 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 510 0 0 {name=MXa l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.8p as=5.3p pd=21.5u ps=32.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2860 510 0 0 {name=l97 lab=rst}
C {lab_pin.sym} 2900 510 2 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 510 0 0 {name=MXbp l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=3.8p as=5.3p pd=21.5u ps=32.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2760 510 0 0 {name=l105 lab=rstb}
C {lab_pin.sym} 2800 510 2 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 510 0 0 {name=MXap l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=3.8p as=5.3p pd=21.5u ps=32.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2960 510 0 0 {name=l107 lab=rstb}
C {lab_pin.sym} 3000 510 2 0 {name=l108 lab=vdd}
T {in reset: outputs joined and virtual grounds joined, so the
states are cleared without tying an OTA output to its own input
20u: a few mV at the joined virtual grounds with every tap at 0,
so the OTA drives the joined outputs apart by a few mV only
PMOS beside each NMOS: at ss, -40 C the common mode rises to
0.5-0.75 V while OTA1 wakes, where an NMOS alone let x1 part by 0.57 V} 3080 450 0 0 0.2 0.2 {}
T {20u: about 120 ohm at VGS = 0.68 V,
2 ns against 18 pF in slow mode} 1040 20 0 0 0.15 0.15 {}
T {top plate on the virtual ground,
bottom plate on the low-impedance output} -280 250 0 0 0.15 0.15 {}
T {trim unit: series switch sized with its capacitor, and an
idle unit shorted to its output plate so it holds no charge} -100 450 0 0 0.15 0.15 {}
N -300 -410 -300 -350 {}
N -340 -440 -340 -320 {}
N -380 -380 -340 -380 {}
N -300 -380 -240 -380 {}
N 0 -410 0 -350 {}
N -40 -440 -40 -320 {}
N -80 -380 -40 -380 {}
N 0 -380 60 -380 {}
N 300 -410 300 -350 {}
N 260 -440 260 -320 {}
N 220 -380 260 -380 {}
N 300 -380 360 -380 {}
N 600 -410 600 -350 {}
N 560 -440 560 -320 {}
N 520 -380 560 -380 {}
N 600 -380 660 -380 {}
N -460 0 -400 0 {}
N -460 420 -400 420 {}
N -300 0 -300 180 {}
N -300 240 -300 420 {}
N -100 0 -100 30 {}
N -100 90 -100 120 {}
N -100 120 -100 150 {}
N -100 210 -100 420 {}
N -100 120 80 120 {}
N 80 120 80 150 {}
N 80 210 80 420 {}
N 250 0 250 30 {}
N 250 90 250 120 {}
N 250 120 250 150 {}
N 250 210 250 420 {}
N 250 120 430 120 {}
N 430 120 430 150 {}
N 430 210 430 420 {}
N 600 0 600 30 {}
N 600 90 600 120 {}
N 600 120 600 150 {}
N 600 210 600 420 {}
N 600 120 780 120 {}
N 780 120 780 150 {}
N 780 210 780 420 {}
N 1000 0 1000 30 {}
N 1000 90 1000 120 {}
N 1200 120 1200 180 {}
N 1200 240 1200 420 {}
N 1450 120 1450 180 {}
N 1450 240 1450 420 {}
N 1700 120 1700 150 {}
N 1700 210 1700 240 {}
N 1700 240 1700 270 {}
N 1700 330 1700 420 {}
N 1700 240 1880 240 {}
N 1880 240 1880 270 {}
N 1880 330 1880 420 {}
N 2050 120 2050 150 {}
N 2050 210 2050 240 {}
N 2050 240 2050 270 {}
N 2050 330 2050 420 {}
N 2050 240 2230 240 {}
N 2230 240 2230 270 {}
N 2230 330 2230 420 {}
N 2400 120 2400 150 {}
N 2400 210 2400 240 {}
N 2400 240 2400 270 {}
N 2400 330 2400 420 {}
N 2400 240 2580 240 {}
N 2580 240 2580 270 {}
N 2580 330 2580 420 {}
N -400 0 -300 0 {}
N -300 0 -100 0 {}
N -100 0 250 0 {}
N 250 0 600 0 {}
N 600 0 1000 0 {}
N 1000 0 2900 0 {}
N -400 420 -300 420 {}
N -300 420 -100 420 {}
N -100 420 80 420 {}
N 80 420 250 420 {}
N 250 420 430 420 {}
N 430 420 600 420 {}
N 600 420 780 420 {}
N 780 420 1200 420 {}
N 1200 420 1450 420 {}
N 1450 420 1700 420 {}
N 1700 420 1880 420 {}
N 1880 420 2050 420 {}
N 2050 420 2230 420 {}
N 2230 420 2400 420 {}
N 2400 420 2580 420 {}
N 2580 420 2700 420 {}
N 1000 120 1200 120 {}
N 1200 120 1450 120 {}
N 1450 120 1700 120 {}
N 1700 120 2050 120 {}
N 2050 120 2400 120 {}
N -460 1020 -400 1020 {}
N -460 600 -400 600 {}
N -300 1020 -300 840 {}
N -300 780 -300 600 {}
N -100 1020 -100 990 {}
N -100 930 -100 900 {}
N -100 900 -100 870 {}
N -100 810 -100 600 {}
N -100 900 80 900 {}
N 80 900 80 870 {}
N 80 810 80 600 {}
N 250 1020 250 990 {}
N 250 930 250 900 {}
N 250 900 250 870 {}
N 250 810 250 600 {}
N 250 900 430 900 {}
N 430 900 430 870 {}
N 430 810 430 600 {}
N 600 1020 600 990 {}
N 600 930 600 900 {}
N 600 900 600 870 {}
N 600 810 600 600 {}
N 600 900 780 900 {}
N 780 900 780 870 {}
N 780 810 780 600 {}
N 1000 1020 1000 990 {}
N 1000 930 1000 900 {}
N 1200 900 1200 840 {}
N 1200 780 1200 600 {}
N 1450 900 1450 840 {}
N 1450 780 1450 600 {}
N 1700 900 1700 870 {}
N 1700 810 1700 780 {}
N 1700 780 1700 750 {}
N 1700 690 1700 600 {}
N 1700 780 1880 780 {}
N 1880 780 1880 750 {}
N 1880 690 1880 600 {}
N 2050 900 2050 870 {}
N 2050 810 2050 780 {}
N 2050 780 2050 750 {}
N 2050 690 2050 600 {}
N 2050 780 2230 780 {}
N 2230 780 2230 750 {}
N 2230 690 2230 600 {}
N 2400 900 2400 870 {}
N 2400 810 2400 780 {}
N 2400 780 2400 750 {}
N 2400 690 2400 600 {}
N 2400 780 2580 780 {}
N 2580 780 2580 750 {}
N 2580 690 2580 600 {}
N -400 1020 -300 1020 {}
N -300 1020 -100 1020 {}
N -100 1020 250 1020 {}
N 250 1020 600 1020 {}
N 600 1020 1000 1020 {}
N 1000 1020 2900 1020 {}
N -400 600 -300 600 {}
N -300 600 -100 600 {}
N -100 600 80 600 {}
N 80 600 250 600 {}
N 250 600 430 600 {}
N 430 600 600 600 {}
N 600 600 780 600 {}
N 780 600 1200 600 {}
N 1200 600 1450 600 {}
N 1450 600 1700 600 {}
N 1700 600 1880 600 {}
N 1880 600 2050 600 {}
N 2050 600 2230 600 {}
N 2230 600 2400 600 {}
N 2400 600 2580 600 {}
N 2580 600 2700 600 {}
N 1000 900 1200 900 {}
N 1200 900 1450 900 {}
N 1450 900 1700 900 {}
N 1700 900 2050 900 {}
N 2050 900 2400 900 {}
N 2700 420 2700 480 {}
N 2700 540 2700 600 {}
N 2900 0 2900 480 {}
N 2900 540 2900 1020 {}
N 2700 420 2800 420 {}
N 2800 420 2800 480 {}
N 2800 540 2800 600 {}
N 2700 600 2800 600 {}
N 2900 0 3000 0 {}
N 3000 0 3000 480 {}
N 3000 540 3000 1020 {}
N 2900 1020 3000 1020 {}
N 900 -410 900 -350 {}
N 860 -440 860 -320 {}
N 820 -380 860 -380 {}
N 900 -380 960 -380 {}
