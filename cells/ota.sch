v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} 0 -760 0 0 0.4 0.4 {}
T {diode for ib, 10 uA a unit in fast mode} 90 -620 0 0 0.2 0.2 {}
T {copies ib into the nmos reference} 90 -460 0 0 0.2 0.2 {}
T {L = 8u for ro at the low output level} 90 -300 0 0 0.2 0.2 {}
T {tail, twice ib, 0.16 V left at the slow corner} 90 -140 0 0 0.2 0.2 {}
T {mode inverter} 90 20 0 0 0.2 0.2 {}
T {mode inverter} 90 180 0 0 0.2 0.2 {}
T {passes nb to the slow-mode loads} 90 340 0 0 0.2 0.2 {}
T {holds the slow-mode loads off in fast mode} 90 500 0 0 0.2 0.2 {}
T {FIRST STAGE} 700 -760 0 0 0.4 0.4 {}
T {nmos pair, 720 um2 for flicker noise, weak inversion} 790 -620 0 0 0.2 0.2 {}
T {matches M1} 790 -460 0 0 0.2 0.2 {}
T {fixed half of the load current} 790 -300 0 0 0.2 0.2 {}
T {matches MPF1} 790 -140 0 0 0.2 0.2 {}
T {cmfb half, four times MED2} 790 20 0 0 0.2 0.2 {}
T {matches MPC1} 790 180 0 0 0.2 0.2 {}
T {SECOND STAGE} 1400 -760 0 0 0.4 0.4 {}
T {wide and short for gm and a low vsg} 1490 -620 0 0 0.2 0.2 {}
T {matches M5} 1490 -460 0 0 0.2 0.2 {}
T {60 uA in fast mode, 15 uA slow} 1490 -300 0 0 0.2 0.2 {}
T {matches MNL1} 1490 -140 0 0 0.2 0.2 {}
T {adds 25 uA in slow mode for the DAC current} 1490 20 0 0 0.2 0.2 {}
T {matches MNS1} 1490 180 0 0 0.2 0.2 {}
T {about 1.2 kOhm, zero above the crossover} 1490 340 0 0 0.2 0.2 {}
T {matches RZ1} 1490 500 0 0 0.2 0.2 {}
T {4.4 pF, sets 30 MHz fast and 10 MHz slow} 1890 340 0 0 0.2 0.2 {}
T {matches CC1} 1890 500 0 0 0.2 0.2 {}
T {CMFB} 2100 -760 0 0 0.4 0.4 {}
T {about 510 kOhm, light load on the output} 2190 -620 0 0 0.2 0.2 {}
T {matches RC1} 2190 -460 0 0 0.2 0.2 {}
T {bypasses RC1 above about 2 MHz} 2190 -300 0 0 0.2 0.2 {}
T {matches CM1} 2190 -140 0 0 0.2 0.2 {}
T {error amplifier tail, a quarter of ib} 2190 20 0 0 0.2 0.2 {}
T {nmos pair fits below a 0.40 V gate} 2190 180 0 0 0.2 0.2 {}
T {matches ME1} 2190 340 0 0 0.2 0.2 {}
T {diode load} 2190 500 0 0 0.2 0.2 {}
T {diode load and mirror input of MPC1, MPC2} 2190 660 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=ib}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=mode}
C {devices/opin.sym} -400 -240 0 0 {name=p10 lab=cmo}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=cmi}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPB l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X ad=1.16p as=1.16p pd=8.58u ps=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -570 2 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 -630 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -600 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -440 0 0 {name=MPN l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X ad=1.16p as=1.16p pd=8.58u ps=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -410 2 0 {name=l5 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 -470 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -440 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MNB l=8u w=32u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X ad=9.28p as=9.28p pd=64.58u ps=64.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -310 2 0 {name=l9 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l10 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 -250 2 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -280 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MNT l=8u w=32u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X ad=9.28p as=9.28p pd=64.58u ps=64.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -150 2 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l14 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 20 -90 2 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -120 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.29p as=0.29p pd=2.58u ps=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 70 2 0 {name=l17 sig_type=std_logic lab=modeb}
C {devices/lab_pin.sym} -20 40 0 0 {name=l18 sig_type=std_logic lab=mode}
C {devices/lab_pin.sym} 20 10 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 40 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.145p as=0.145p pd=1.58u ps=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 170 2 0 {name=l21 sig_type=std_logic lab=modeb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=mode}
C {devices/lab_pin.sym} 20 230 2 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.58p as=0.58p pd=4.58u ps=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 330 2 0 {name=l25 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -20 360 0 0 {name=l26 sig_type=std_logic lab=modeb}
C {devices/lab_pin.sym} 20 390 2 0 {name=l27 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 20 360 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.29p as=0.29p pd=2.58u ps=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 490 2 0 {name=l29 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} -20 520 0 0 {name=l30 sig_type=std_logic lab=mode}
C {devices/lab_pin.sym} 20 550 2 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 520 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -600 0 0 {name=M1 l=3u w=240u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=69.6p as=69.6p pd=480.6u ps=480.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 720 -630 2 0 {name=l33 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l34 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 720 -570 2 0 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 -600 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -440 0 0 {name=M2 l=3u w=240u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=69.6p as=69.6p pd=480.6u ps=480.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 720 -470 2 0 {name=l37 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l38 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 720 -410 2 0 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 -440 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -280 0 0 {name=MPF1 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X ad=1.16p as=1.16p pd=8.58u ps=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 720 -250 2 0 {name=l41 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 680 -280 0 0 {name=l42 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 720 -310 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -280 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -120 0 0 {name=MPF2 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X ad=1.16p as=1.16p pd=8.58u ps=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 720 -90 2 0 {name=l45 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l46 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 720 -150 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -120 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 40 0 0 {name=MPC1 l=1u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X ad=0.58p as=0.58p pd=4.58u ps=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 720 70 2 0 {name=l49 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 680 40 0 0 {name=l50 sig_type=std_logic lab=cmi}
C {devices/lab_pin.sym} 720 10 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 40 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MPC2 l=1u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X ad=0.58p as=0.58p pd=4.58u ps=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 720 230 2 0 {name=l53 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 680 200 0 0 {name=l54 sig_type=std_logic lab=cmi}
C {devices/lab_pin.sym} 720 170 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 200 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=M5 l=0.5u w=120u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=34.8p as=34.8p pd=240.6u ps=240.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 -570 2 0 {name=l57 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l58 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 1420 -630 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -600 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -440 0 0 {name=M6 l=0.5u w=120u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=34.8p as=34.8p pd=240.6u ps=240.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 -410 2 0 {name=l61 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1380 -440 0 0 {name=l62 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 1420 -470 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -440 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -280 0 0 {name=MNL1 l=8u w=32u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X ad=9.28p as=9.28p pd=64.58u ps=64.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 -310 2 0 {name=l65 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1380 -280 0 0 {name=l66 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1420 -250 2 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -280 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -120 0 0 {name=MNL2 l=8u w=32u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X ad=9.28p as=9.28p pd=64.58u ps=64.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 -150 2 0 {name=l69 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1380 -120 0 0 {name=l70 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1420 -90 2 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -120 2 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 40 0 0 {name=MNS1 l=8u w=32u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X ad=9.28p as=9.28p pd=64.58u ps=64.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 10 2 0 {name=l73 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l74 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 1420 70 2 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 40 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNS2 l=8u w=32u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X ad=9.28p as=9.28p pd=64.58u ps=64.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1420 170 2 0 {name=l77 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l78 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 1420 230 2 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 2 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1400 360 0 0 {name=RZ1
w=0.5e-6
l=2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1400 330 2 0 {name=l81 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1400 390 2 0 {name=l82 sig_type=std_logic lab=o1n}
C {sg13g2_pr/rppd.sym} 1400 520 0 0 {name=RZ2
w=0.5e-6
l=2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1400 490 2 0 {name=l83 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1400 550 2 0 {name=l84 sig_type=std_logic lab=o1p}
C {sg13g2_pr/cap_cmim.sym} 1800 360 0 0 {name=CC1
model=cap_cmim
w=54e-6
l=54e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1800 330 2 0 {name=l85 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1800 390 2 0 {name=l86 sig_type=std_logic lab=zp}
C {sg13g2_pr/cap_cmim.sym} 1800 520 0 0 {name=CC2
model=cap_cmim
w=54e-6
l=54e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1800 490 2 0 {name=l87 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1800 550 2 0 {name=l88 sig_type=std_logic lab=zn}
C {sg13g2_pr/rppd.sym} 2100 -600 0 0 {name=RC1
w=0.5e-6
l=1000e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2100 -630 2 0 {name=l89 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2100 -570 2 0 {name=l90 sig_type=std_logic lab=cms}
C {sg13g2_pr/rppd.sym} 2100 -440 0 0 {name=RC2
w=0.5e-6
l=1000e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2100 -470 2 0 {name=l91 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2100 -410 2 0 {name=l92 sig_type=std_logic lab=cms}
C {sg13g2_pr/cap_cmim.sym} 2100 -280 0 0 {name=CM1
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2100 -310 2 0 {name=l93 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2100 -250 2 0 {name=l94 sig_type=std_logic lab=cms}
C {sg13g2_pr/cap_cmim.sym} 2100 -120 0 0 {name=CM2
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2100 -150 2 0 {name=l95 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2100 -90 2 0 {name=l96 sig_type=std_logic lab=cms}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 40 0 0 {name=MNE l=8u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=9.28p as=9.28p pd=64.58u ps=64.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2120 10 2 0 {name=l97 sig_type=std_logic lab=etail}
C {devices/lab_pin.sym} 2080 40 0 0 {name=l98 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2120 70 2 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 40 2 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=ME1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.9p as=2.9p pd=20.58u ps=20.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2120 170 2 0 {name=l101 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l102 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2120 230 2 0 {name=l103 sig_type=std_logic lab=etail}
C {devices/lab_pin.sym} 2120 200 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 360 0 0 {name=ME2 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.9p as=2.9p pd=20.58u ps=20.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2120 330 2 0 {name=l105 sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} 2080 360 0 0 {name=l106 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 2120 390 2 0 {name=l107 sig_type=std_logic lab=etail}
C {devices/lab_pin.sym} 2120 360 2 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=MED1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.58p as=0.58p pd=4.58u ps=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2120 550 2 0 {name=l109 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l110 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 2120 490 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 520 2 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 680 0 0 {name=MED2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.58p as=0.58p pd=4.58u ps=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2120 710 2 0 {name=l113 sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} 2080 680 0 0 {name=l114 sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} 2120 650 2 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 680 2 0 {name=l116 sig_type=std_logic lab=vdd}
