v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=ap}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=bp}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=an}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=bn}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=mode}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=rst}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=t2}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=t1}
C {ipin.sym} -400 0 0 0 {name=p11 lab=t0}
T {MODE AND TRIM INVERTERS} -100 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -340 0 0 {name=MPI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -80 -370 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -80 -310 0 0 {name=l2 lab=modeb}
C {lab_pin.sym} -120 -340 0 0 {name=l3 lab=mode}
C {lab_pin.sym} -80 -340 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -240 0 0 {name=MNI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -80 -270 0 0 {name=l5 lab=modeb}
C {lab_pin.sym} -80 -210 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -120 -240 0 0 {name=l7 lab=mode}
C {lab_pin.sym} -80 -240 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -340 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 -370 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 120 -310 0 0 {name=l10 lab=t0b}
C {lab_pin.sym} 80 -340 0 0 {name=l11 lab=t0}
C {lab_pin.sym} 120 -340 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -240 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 -270 0 0 {name=l13 lab=t0b}
C {lab_pin.sym} 120 -210 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 80 -240 0 0 {name=l15 lab=t0}
C {lab_pin.sym} 120 -240 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -340 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -370 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 320 -310 0 0 {name=l18 lab=t1b}
C {lab_pin.sym} 280 -340 0 0 {name=l19 lab=t1}
C {lab_pin.sym} 320 -340 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -240 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -270 0 0 {name=l21 lab=t1b}
C {lab_pin.sym} 320 -210 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 280 -240 0 0 {name=l23 lab=t1}
C {lab_pin.sym} 320 -240 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -340 0 0 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 520 -370 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 520 -310 0 0 {name=l26 lab=t2b}
C {lab_pin.sym} 480 -340 0 0 {name=l27 lab=t2}
C {lab_pin.sym} 520 -340 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -240 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 520 -270 0 0 {name=l29 lab=t2b}
C {lab_pin.sym} 520 -210 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 480 -240 0 0 {name=l31 lab=t2}
C {lab_pin.sym} 520 -240 0 0 {name=l32 lab=vss}
T {P SIDE: FAST BANK, 12 CU FIXED AND 1 2 4 CU TRIM} -100 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -100 0 0 0 {name=CFp model=cap_cmim w=cu_w l=cu_l m=13 spiceprefix=X}
C {lab_pin.sym} -100 -30 0 0 {name=l33 lab=ap}
C {lab_pin.sym} -100 30 0 0 {name=l34 lab=bp}
T {top plate on the virtual ground, bottom plate on the low-impedance output} -60 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MXp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -280 -30 0 0 {name=l35 lab=ap}
C {lab_pin.sym} -280 30 0 0 {name=l36 lab=bp}
C {lab_pin.sym} -320 0 0 0 {name=l37 lab=rst}
C {lab_pin.sym} -280 0 0 0 {name=l38 lab=vss}
T {clears the integrator while rst_n is low, so the loop starts from zero states} -260 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MTp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 -30 0 0 {name=l39 lab=ap}
C {lab_pin.sym} 120 30 0 0 {name=l40 lab=xp0}
C {lab_pin.sym} 80 0 0 0 {name=l41 lab=t0}
C {lab_pin.sym} 120 0 0 0 {name=l42 lab=vss}
T {switch sized with its capacitor} 140 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MRp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 90 0 0 {name=l43 lab=xp0}
C {lab_pin.sym} 220 150 0 0 {name=l44 lab=bp}
C {lab_pin.sym} 180 120 0 0 {name=l45 lab=t0b}
C {lab_pin.sym} 220 120 0 0 {name=l46 lab=vss}
T {shorts an idle unit to its output plate, so it holds no charge and loads nothing} 240 155 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 200 0 0 {name=CTp0 model=cap_cmim w=cu_w l=cu_l m=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l47 lab=xp0}
C {lab_pin.sym} 100 230 0 0 {name=l48 lab=bp}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 0 0 0 {name=MTp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 370 -30 0 0 {name=l49 lab=ap}
C {lab_pin.sym} 370 30 0 0 {name=l50 lab=xp1}
C {lab_pin.sym} 330 0 0 0 {name=l51 lab=t1}
C {lab_pin.sym} 370 0 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 120 0 0 {name=MRp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 470 90 0 0 {name=l53 lab=xp1}
C {lab_pin.sym} 470 150 0 0 {name=l54 lab=bp}
C {lab_pin.sym} 430 120 0 0 {name=l55 lab=t1b}
C {lab_pin.sym} 470 120 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 350 200 0 0 {name=CTp1 model=cap_cmim w=cu_w l=cu_l m=2 spiceprefix=X}
C {lab_pin.sym} 350 170 0 0 {name=l57 lab=xp1}
C {lab_pin.sym} 350 230 0 0 {name=l58 lab=bp}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MTp2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -30 0 0 {name=l59 lab=ap}
C {lab_pin.sym} 620 30 0 0 {name=l60 lab=xp2}
C {lab_pin.sym} 580 0 0 0 {name=l61 lab=t2}
C {lab_pin.sym} 620 0 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MRp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 720 90 0 0 {name=l63 lab=xp2}
C {lab_pin.sym} 720 150 0 0 {name=l64 lab=bp}
C {lab_pin.sym} 680 120 0 0 {name=l65 lab=t2b}
C {lab_pin.sym} 720 120 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CTp2 model=cap_cmim w=cu_w l=cu_l m=4 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l67 lab=xp2}
C {lab_pin.sym} 600 230 0 0 {name=l68 lab=bp}
T {P SIDE: SLOW BANK BEHIND THE MODE SWITCH, 36 CU FIXED AND 3 6 12 CU TRIM} -100 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 400 0 0 {name=MMp l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.8p as=5.3p pd=21.5u ps=32.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -80 370 0 0 {name=l69 lab=ap}
C {lab_pin.sym} -80 430 0 0 {name=l70 lab=zp}
C {lab_pin.sym} -120 400 0 0 {name=l71 lab=modeb}
C {lab_pin.sym} -80 400 0 0 {name=l72 lab=vss}
T {20u: about 120 ohm at VGS = 0.68 V, 2 ns against 18 pF in slow mode} -60 435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MRZp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 490 0 0 {name=l73 lab=zp}
C {lab_pin.sym} 20 550 0 0 {name=l74 lab=bp}
C {lab_pin.sym} -20 520 0 0 {name=l75 lab=mode}
C {lab_pin.sym} 20 520 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -100 600 0 0 {name=CSp model=cap_cmim w=cu_w l=cu_l m=39 spiceprefix=X}
C {lab_pin.sym} -100 570 0 0 {name=l77 lab=zp}
C {lab_pin.sym} -100 630 0 0 {name=l78 lab=bp}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MUp0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.51p as=0.51p pd=3.68u ps=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 370 0 0 {name=l79 lab=zp}
C {lab_pin.sym} 220 430 0 0 {name=l80 lab=zp0}
C {lab_pin.sym} 180 400 0 0 {name=l81 lab=t0}
C {lab_pin.sym} 220 400 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MRUp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 490 0 0 {name=l83 lab=zp0}
C {lab_pin.sym} 320 550 0 0 {name=l84 lab=bp}
C {lab_pin.sym} 280 520 0 0 {name=l85 lab=t0b}
C {lab_pin.sym} 320 520 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=CUp0 model=cap_cmim w=cu_w l=cu_l m=3 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l87 lab=zp0}
C {lab_pin.sym} 200 630 0 0 {name=l88 lab=bp}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 400 0 0 {name=MUp1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 470 370 0 0 {name=l89 lab=zp}
C {lab_pin.sym} 470 430 0 0 {name=l90 lab=zp1}
C {lab_pin.sym} 430 400 0 0 {name=l91 lab=t1}
C {lab_pin.sym} 470 400 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 520 0 0 {name=MRUp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 570 490 0 0 {name=l93 lab=zp1}
C {lab_pin.sym} 570 550 0 0 {name=l94 lab=bp}
C {lab_pin.sym} 530 520 0 0 {name=l95 lab=t1b}
C {lab_pin.sym} 570 520 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 600 0 0 {name=CUp1 model=cap_cmim w=cu_w l=cu_l m=6 spiceprefix=X}
C {lab_pin.sym} 450 570 0 0 {name=l97 lab=zp1}
C {lab_pin.sym} 450 630 0 0 {name=l98 lab=bp}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MUp2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.04p as=2.04p pd=12.7u ps=12.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 720 370 0 0 {name=l99 lab=zp}
C {lab_pin.sym} 720 430 0 0 {name=l100 lab=zp2}
C {lab_pin.sym} 680 400 0 0 {name=l101 lab=t2}
C {lab_pin.sym} 720 400 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MRUp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 490 0 0 {name=l103 lab=zp2}
C {lab_pin.sym} 820 550 0 0 {name=l104 lab=bp}
C {lab_pin.sym} 780 520 0 0 {name=l105 lab=t2b}
C {lab_pin.sym} 820 520 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 600 0 0 {name=CUp2 model=cap_cmim w=cu_w l=cu_l m=12 spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l107 lab=zp2}
C {lab_pin.sym} 700 630 0 0 {name=l108 lab=bp}
T {N SIDE: FAST BANK, 12 CU FIXED AND 1 2 4 CU TRIM} -100 620 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -100 700 0 0 {name=CFn model=cap_cmim w=cu_w l=cu_l m=13 spiceprefix=X}
C {lab_pin.sym} -100 670 0 0 {name=l109 lab=an}
C {lab_pin.sym} -100 730 0 0 {name=l110 lab=bn}
T {top plate on the virtual ground, bottom plate on the low-impedance output} -60 735 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 700 0 0 {name=MXn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -280 670 0 0 {name=l111 lab=an}
C {lab_pin.sym} -280 730 0 0 {name=l112 lab=bn}
C {lab_pin.sym} -320 700 0 0 {name=l113 lab=rst}
C {lab_pin.sym} -280 700 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=MTn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 120 670 0 0 {name=l115 lab=an}
C {lab_pin.sym} 120 730 0 0 {name=l116 lab=xn0}
C {lab_pin.sym} 80 700 0 0 {name=l117 lab=t0}
C {lab_pin.sym} 120 700 0 0 {name=l118 lab=vss}
T {switch sized with its capacitor} 140 735 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 820 0 0 {name=MRn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 790 0 0 {name=l119 lab=xn0}
C {lab_pin.sym} 220 850 0 0 {name=l120 lab=bn}
C {lab_pin.sym} 180 820 0 0 {name=l121 lab=t0b}
C {lab_pin.sym} 220 820 0 0 {name=l122 lab=vss}
T {shorts an idle unit to its output plate, so it holds no charge and loads nothing} 240 855 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 900 0 0 {name=CTn0 model=cap_cmim w=cu_w l=cu_l m=1 spiceprefix=X}
C {lab_pin.sym} 100 870 0 0 {name=l123 lab=xn0}
C {lab_pin.sym} 100 930 0 0 {name=l124 lab=bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 700 0 0 {name=MTn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 370 670 0 0 {name=l125 lab=an}
C {lab_pin.sym} 370 730 0 0 {name=l126 lab=xn1}
C {lab_pin.sym} 330 700 0 0 {name=l127 lab=t1}
C {lab_pin.sym} 370 700 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 820 0 0 {name=MRn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 470 790 0 0 {name=l129 lab=xn1}
C {lab_pin.sym} 470 850 0 0 {name=l130 lab=bn}
C {lab_pin.sym} 430 820 0 0 {name=l131 lab=t1b}
C {lab_pin.sym} 470 820 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 350 900 0 0 {name=CTn1 model=cap_cmim w=cu_w l=cu_l m=2 spiceprefix=X}
C {lab_pin.sym} 350 870 0 0 {name=l133 lab=xn1}
C {lab_pin.sym} 350 930 0 0 {name=l134 lab=bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MTn2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 670 0 0 {name=l135 lab=an}
C {lab_pin.sym} 620 730 0 0 {name=l136 lab=xn2}
C {lab_pin.sym} 580 700 0 0 {name=l137 lab=t2}
C {lab_pin.sym} 620 700 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 820 0 0 {name=MRn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 720 790 0 0 {name=l139 lab=xn2}
C {lab_pin.sym} 720 850 0 0 {name=l140 lab=bn}
C {lab_pin.sym} 680 820 0 0 {name=l141 lab=t2b}
C {lab_pin.sym} 720 820 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=CTn2 model=cap_cmim w=cu_w l=cu_l m=4 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l143 lab=xn2}
C {lab_pin.sym} 600 930 0 0 {name=l144 lab=bn}
T {N SIDE: SLOW BANK BEHIND THE MODE SWITCH, 36 CU FIXED AND 3 6 12 CU TRIM} -100 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1100 0 0 {name=MMn l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X ad=3.8p as=5.3p pd=21.5u ps=32.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -80 1070 0 0 {name=l145 lab=an}
C {lab_pin.sym} -80 1130 0 0 {name=l146 lab=zn}
C {lab_pin.sym} -120 1100 0 0 {name=l147 lab=modeb}
C {lab_pin.sym} -80 1100 0 0 {name=l148 lab=vss}
T {20u: about 120 ohm at VGS = 0.68 V, 2 ns against 18 pF in slow mode} -60 1135 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=MRZn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 1190 0 0 {name=l149 lab=zn}
C {lab_pin.sym} 20 1250 0 0 {name=l150 lab=bn}
C {lab_pin.sym} -20 1220 0 0 {name=l151 lab=mode}
C {lab_pin.sym} 20 1220 0 0 {name=l152 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -100 1300 0 0 {name=CSn model=cap_cmim w=cu_w l=cu_l m=39 spiceprefix=X}
C {lab_pin.sym} -100 1270 0 0 {name=l153 lab=zn}
C {lab_pin.sym} -100 1330 0 0 {name=l154 lab=bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MUn0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.51p as=0.51p pd=3.68u ps=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 1070 0 0 {name=l155 lab=zn}
C {lab_pin.sym} 220 1130 0 0 {name=l156 lab=zn0}
C {lab_pin.sym} 180 1100 0 0 {name=l157 lab=t0}
C {lab_pin.sym} 220 1100 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1220 0 0 {name=MRUn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 1190 0 0 {name=l159 lab=zn0}
C {lab_pin.sym} 320 1250 0 0 {name=l160 lab=bn}
C {lab_pin.sym} 280 1220 0 0 {name=l161 lab=t0b}
C {lab_pin.sym} 320 1220 0 0 {name=l162 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 1300 0 0 {name=CUn0 model=cap_cmim w=cu_w l=cu_l m=3 spiceprefix=X}
C {lab_pin.sym} 200 1270 0 0 {name=l163 lab=zn0}
C {lab_pin.sym} 200 1330 0 0 {name=l164 lab=bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1100 0 0 {name=MUn1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.02p as=1.02p pd=6.68u ps=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 470 1070 0 0 {name=l165 lab=zn}
C {lab_pin.sym} 470 1130 0 0 {name=l166 lab=zn1}
C {lab_pin.sym} 430 1100 0 0 {name=l167 lab=t1}
C {lab_pin.sym} 470 1100 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1220 0 0 {name=MRUn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 570 1190 0 0 {name=l169 lab=zn1}
C {lab_pin.sym} 570 1250 0 0 {name=l170 lab=bn}
C {lab_pin.sym} 530 1220 0 0 {name=l171 lab=t1b}
C {lab_pin.sym} 570 1220 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 1300 0 0 {name=CUn1 model=cap_cmim w=cu_w l=cu_l m=6 spiceprefix=X}
C {lab_pin.sym} 450 1270 0 0 {name=l173 lab=zn1}
C {lab_pin.sym} 450 1330 0 0 {name=l174 lab=bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1100 0 0 {name=MUn2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.04p as=2.04p pd=12.7u ps=12.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 720 1070 0 0 {name=l175 lab=zn}
C {lab_pin.sym} 720 1130 0 0 {name=l176 lab=zn2}
C {lab_pin.sym} 680 1100 0 0 {name=l177 lab=t2}
C {lab_pin.sym} 720 1100 0 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1220 0 0 {name=MRUn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 1190 0 0 {name=l179 lab=zn2}
C {lab_pin.sym} 820 1250 0 0 {name=l180 lab=bn}
C {lab_pin.sym} 780 1220 0 0 {name=l181 lab=t2b}
C {lab_pin.sym} 820 1220 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 1300 0 0 {name=CUn2 model=cap_cmim w=cu_w l=cu_l m=12 spiceprefix=X}
C {lab_pin.sym} 700 1270 0 0 {name=l183 lab=zn2}
C {lab_pin.sym} 700 1330 0 0 {name=l184 lab=bn}
