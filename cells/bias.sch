v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=mode}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=vref}
C {opin.sym} -400 -150 0 0 {name=p6 lab=vcm}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=ib1}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=ib2}
T {REFERENCE DIODE} -100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=MN0 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} -80 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -80 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -120 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} -80 0 0 0 {name=l4 lab=vss}
T {4u/2u: long L for mirror accuracy, VGS about 0.5 V at 10 uA} -60 35 0 0 0.15 0.15 {}
T {IB1 SINK, X1 SLOW, X4 FAST} 150 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MA0 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=ib1}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {unit leg, always on} 240 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MB0 l=2u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.28p as=2.88p pd=14.3u ps=18.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=ib1}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=s0}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {three units, on in fast mode} 440 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MS0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 120 0 0 {name=l13 lab=s0}
C {lab_pin.sym} 420 180 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 380 150 0 0 {name=l15 lab=mode}
C {lab_pin.sym} 420 150 0 0 {name=l16 lab=vss}
T {source switch, under 10 mV drop at 30 uA} 440 185 0 0 0.15 0.15 {}
T {IB2 SINK, X1 SLOW, X4 FAST} 600 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 0 0 0 {name=MA1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 670 -30 0 0 {name=l17 lab=ib2}
C {lab_pin.sym} 670 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 630 0 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 670 0 0 0 {name=l20 lab=vss}
T {unit leg, always on} 690 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 0 0 0 {name=MB1 l=2u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.28p as=2.88p pd=14.3u ps=18.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 870 -30 0 0 {name=l21 lab=ib2}
C {lab_pin.sym} 870 30 0 0 {name=l22 lab=s1}
C {lab_pin.sym} 830 0 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 870 0 0 0 {name=l24 lab=vss}
T {three units, on in fast mode} 890 35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 150 0 0 {name=MS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=1.36p as=1.36p pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 870 120 0 0 {name=l25 lab=s1}
C {lab_pin.sym} 870 180 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 830 150 0 0 {name=l27 lab=mode}
C {lab_pin.sym} 870 150 0 0 {name=l28 lab=vss}
T {source switch, under 10 mV drop at 30 uA} 890 185 0 0 0.15 0.15 {}
T {VCM DIVIDER OF VREF} -100 300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -100 400 0 0 {name=RV1 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 370 0 0 {name=l29 lab=vref}
C {lab_pin.sym} -100 430 0 0 {name=l30 lab=vcm}
T {100k: 4 uA from vref} -60 435 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -100 500 0 0 {name=RV2 w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 470 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} -100 530 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 450 0 0 {name=CV model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 420 0 0 {name=l33 lab=vcm}
C {lab_pin.sym} 100 480 0 0 {name=l34 lab=vss}
T {2 pF: filters divider noise on vcm, pole near 1.6 MHz} 140 485 0 0 0.15 0.15 {}
