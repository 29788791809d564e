v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {DRIVER FROM VREF} -80 -230 0 0 0.3 0.3 {}
T {UNIT TAP RESISTOR, 8 SEGMENTS} 180 -230 0 0 0.3 0.3 {}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=vref}
C {iopin.sym} -300 -150 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=d}
C {iopin.sym} -300 -90 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X ad=1.52p as=2.28p pd=12.4u ps=18.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {8u/0.13u: about 500 ohm at |VGS| = 0.8 V (650 ohm ss cold), 0.2% of the 300k unit} 40 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vref}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=drv}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
T {2u/0.13u: about 400 ohm, matched to the PMOS so both levels see the same series resistance} 40 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=drv}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=d}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
T {Each segment is its own instance, so mismatch and the distributed body capacitance show in simulation} 180 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=unit_seg_w l=unit_seg_l model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=drv}
C {lab_pin.sym} 200 30 0 0 {name=l10 lab=n1}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=unit_seg_w l=unit_seg_l model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 300 30 0 0 {name=l12 lab=n2}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3 w=unit_seg_w l=unit_seg_l model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 400 30 0 0 {name=l14 lab=n3}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R4 w=unit_seg_w l=unit_seg_l model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l15 lab=n3}
C {lab_pin.sym} 500 30 0 0 {name=l16 lab=n4}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R5 w=unit_seg_w l=unit_seg_l model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l17 lab=n4}
C {lab_pin.sym} 600 30 0 0 {name=l18 lab=n5}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R6 w=unit_seg_w l=unit_seg_l model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l19 lab=n5}
C {lab_pin.sym} 700 30 0 0 {name=l20 lab=n6}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R7 w=unit_seg_w l=unit_seg_l model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l21 lab=n6}
C {lab_pin.sym} 800 30 0 0 {name=l22 lab=n7}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R8 w=unit_seg_w l=unit_seg_l model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l23 lab=n7}
C {lab_pin.sym} 900 30 0 0 {name=l24 lab=out}
