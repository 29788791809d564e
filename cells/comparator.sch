v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=clk}
C {opin.sym} -400 200 0 0 {name=p6 lab=q}
C {opin.sym} -400 240 0 0 {name=p7 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCLKP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {clock inverter for the tail and the four reset gates, sized for a sharp clkb edge} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MCLKN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 -30 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1380 0 0 1 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1420 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {half the PMOS width for a balanced inverter} 1480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MTAIL l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2780 0 0 1 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2820 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {tail switch, wide so that the pair keeps its headroom at 1.08 V} 2880 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MINP l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=2.04p as=2.04p pd=12.68u ps=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 4220 30 0 0 {name=l13 sig_type=std_logic lab=xp}
C {lab_pin.sym} 4180 0 0 1 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 4220 -30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 4220 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {input pair, 3 um2 each for offset, L = 0.5 um keeps the width and the drain overlap (kickback) small} 4280 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MINN l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=2.04p as=2.04p pd=12.68u ps=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 330 0 0 {name=l17 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 300 0 1 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 270 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 300 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {matched to MINP} 80 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MLATP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 330 0 0 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1380 300 0 1 {name=l22 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1420 270 0 0 {name=l23 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1420 300 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {regeneration PMOS, minimum L, twice the NMOS width} 1480 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=MLATN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 330 0 0 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2780 300 0 1 {name=l26 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2820 270 0 0 {name=l27 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2820 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {matched to MLATP} 2880 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 300 0 0 {name=MREGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 4220 270 0 0 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4180 300 0 1 {name=l30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 4220 330 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {regeneration NMOS, minimum L for the fastest regeneration} 4280 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MREGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 570 0 0 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 600 0 1 {name=l34 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 630 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l36 sig_type=std_logic lab=vss}
T {matched to MREGP} 80 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MRSTOP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 570 0 0 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1380 600 0 1 {name=l38 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1420 630 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 600 0 0 {name=l40 sig_type=std_logic lab=vss}
T {output reset, small to keep the latch nodes light} 1480 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MRSTON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 570 0 0 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2780 600 0 1 {name=l42 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2820 630 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 600 0 0 {name=l44 sig_type=std_logic lab=vss}
T {matched to MRSTOP} 2880 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 600 0 0 {name=MRSTXP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 4220 570 0 0 {name=l45 sig_type=std_logic lab=xp}
C {lab_pin.sym} 4180 600 0 1 {name=l46 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 4220 630 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 600 0 0 {name=l48 sig_type=std_logic lab=vss}
T {drain reset, clears the last decision from the pair drains} 4280 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MRSTXN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 870 0 0 {name=l49 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 900 0 1 {name=l50 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 930 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l52 sig_type=std_logic lab=vss}
T {matched to MRSTXP} 80 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=MQP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 930 0 0 {name=l53 sig_type=std_logic lab=qmid}
C {lab_pin.sym} 1380 900 0 1 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1420 870 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 900 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {NOR pull-up, two in series, drives the flip-flop D line} 1480 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=MQP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 930 0 0 {name=l57 sig_type=std_logic lab=q}
C {lab_pin.sym} 2780 900 0 1 {name=l58 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2820 870 0 0 {name=l59 sig_type=std_logic lab=qmid}
C {lab_pin.sym} 2820 900 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {series partner of MQP1} 2880 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 900 0 0 {name=MQN1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 4220 870 0 0 {name=l61 sig_type=std_logic lab=q}
C {lab_pin.sym} 4180 900 0 1 {name=l62 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4220 930 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 900 0 0 {name=l64 sig_type=std_logic lab=vss}
T {NOR pull-down, standard-cell width} 4280 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MQN2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 1170 0 0 {name=l65 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 1200 0 1 {name=l66 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 1230 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l68 sig_type=std_logic lab=vss}
T {feedback pull-down, standard-cell width} 80 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MQBP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 1230 0 0 {name=l69 sig_type=std_logic lab=qbmid}
C {lab_pin.sym} 1380 1200 0 1 {name=l70 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1420 1170 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1200 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {mirror of MQP1, equal load on both latch outputs} 1480 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=MQBP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2820 1230 0 0 {name=l73 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2780 1200 0 1 {name=l74 sig_type=std_logic lab=q}
C {lab_pin.sym} 2820 1170 0 0 {name=l75 sig_type=std_logic lab=qbmid}
C {lab_pin.sym} 2820 1200 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {series partner of MQBP1} 2880 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1200 0 0 {name=MQBN1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 4220 1170 0 0 {name=l77 sig_type=std_logic lab=qb}
C {lab_pin.sym} 4180 1200 0 1 {name=l78 sig_type=std_logic lab=outp}
C {lab_pin.sym} 4220 1230 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 1200 0 0 {name=l80 sig_type=std_logic lab=vss}
T {mirror of MQN1} 4280 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MQBN2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 1470 0 0 {name=l81 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 1500 0 1 {name=l82 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1530 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l84 sig_type=std_logic lab=vss}
T {mirror of MQN2} 80 1480 0 0 0.2 0.2 {}
T {PMOS pair: the branch of the lower gate wins, so outp, on the inn side, rises when inp > inn.} -400 2100 0 0 0.25 0.25 {}
T {Both latch outputs and both drain nodes reset to vss while clk is low. After the decision both branches cut off, so the latch draws no static current.} -400 2140 0 0 0.25 0.25 {}
