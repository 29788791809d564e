v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} 0 -1220 0 0 0.4 0.4 {}
T {SECOND STAGE} 840 -1220 0 0 0.4 0.4 {}
T {FIRST STAGE} 1600 -1220 0 0 0.4 0.4 {}
T {SECOND STAGE} 2440 -1220 0 0 0.4 0.4 {}
T {CMFB} 3100 -1220 0 0 0.4 0.4 {}
T {diode for ib, 10 uA a unit
in fast mode} 70 -985 0 1 0.2 0.2 {}
T {copies ib into
the nmos reference} 535 -985 0 0 0.2 0.2 {}
T {L = 8u for ro at the
low output level} 535 -445 0 0 0.2 0.2 {}
T {mode inverter} 395 -265 0 0 0.2 0.2 {}
T {mode inverter} 395 -125 0 0 0.2 0.2 {}
T {passes nb to the
slow-mode loads} 745 -195 0 0 0.2 0.2 {}
T {holds the slow-mode
loads off in fast mode} 675 -65 0 0 0.2 0.2 {}
T {nmos pair, 720 um2 for flicker noise,
5u long for 0.17 V across it at ff, 1.08 V, 125 C} 1670 -600 0 1 0.2 0.2 {}
T {matches M1} 1930 -600 0 0 0.2 0.2 {}
T {tail, twice ib, 0.13 V left
at the slow corner} 1875 -445 0 0 0.2 0.2 {}
T {fixed half of the
load current} 1500 -912 0 0 0.2 0.2 {}
T {cmfb half, four
times MED2} 1700 -912 0 0 0.2 0.2 {}
T {matches MPC1} 1900 -912 0 1 0.2 0.2 {}
T {matches MPF1} 2100 -912 0 1 0.2 0.2 {}
T {wide and short for gm
and a low vsg} 1070 -912 0 1 0.2 0.2 {}
T {matches M5} 2540 -912 0 0 0.2 0.2 {}
T {60 uA in fast mode,
15 uA slow} 1155 -445 0 0 0.2 0.2 {}
T {matches MNL1} 2440 -445 0 1 0.2 0.2 {}
T {adds 25 uA in slow
mode for the DAC
current} 790 -440 0 1 0.2 0.2 {}
T {matches MNS1} 2820 -430 0 0 0.2 0.2 {}
T {about 2.2 kOhm, zero near 30 MHz
for margin with the gate load} 1390 -785 0 0 0.2 0.2 {}
T {4.4 pF, sets 30 MHz fast
and 10 MHz slow. Four 27u units,
as a MIM side is 30u at most} 1370 -690 0 0 0.2 0.2 {}
T {matches RZ1} 2300 -800 0 1 0.2 0.2 {}
T {matches CC1} 2320 -665 0 1 0.2 0.2 {}
T {diode load} 3200 -912 0 0 0.2 0.2 {}
T {diode load and mirror input
of MPC1, MPC2} 3490 -985 0 0 0.2 0.2 {}
T {nmos pair fits below
a 0.40 V gate} 3170 -600 0 1 0.2 0.2 {}
T {matches ME1} 3430 -600 0 0 0.2 0.2 {}
T {error amplifier tail,
a quarter of ib} 3375 -445 0 0 0.2 0.2 {}
T {about 510 kOhm, light
load on the output} 4080 -725 0 0 0.2 0.2 {}
T {matches RC1} 4080 -580 0 0 0.2 0.2 {}
T {bypasses RC1 above
about 2 MHz} 3770 -725 0 0 0.2 0.2 {}
T {matches CM1} 3770 -580 0 0 0.2 0.2 {}
N 460 -420 460 -360 {}
N 320 -100 320 -40 {}
N 600 -40 600 20 {}
N 1080 -420 1080 -360 {}
N 880 -420 880 -360 {}
N 1800 -420 1800 -360 {}
N 2520 -420 2520 -360 {}
N 2720 -420 2720 -360 {}
N 3300 -420 3300 -360 {}
N 180 -1020 180 -960 {}
N 1920 -1020 1920 -960 {}
N 2120 -1020 2120 -960 {}
N 3420 -1020 3420 -960 {}
N 460 -1020 460 -960 {}
N 320 -300 320 -240 {}
N 2520 -1020 2520 -960 {}
N 1480 -1020 1480 -960 {}
N 1680 -1020 1680 -960 {}
N 3180 -1020 3180 -960 {}
N 1080 -1020 1080 -960 {}
N 1680 -640 1800 -640 {}
N 1800 -640 1920 -640 {}
N 1800 -680 1800 -640 {}
N 3180 -640 3300 -640 {}
N 3300 -640 3420 -640 {}
N 3300 -680 3300 -640 {}
N 600 -170 700 -170 {}
N 220 -960 300 -960 {}
N 300 -960 420 -960 {}
N 300 -960 300 -880 {}
N 180 -880 300 -880 {}
N 180 -930 180 -880 {}
N 100 -880 180 -880 {}
N 300 -1100 300 -960 {}
N 460 -930 460 -480 {}
N 460 -480 460 -450 {}
N 420 -480 420 -300 {}
N 420 -480 460 -480 {}
N 420 -300 600 -300 {}
N 600 -300 1040 -300 {}
N 1040 -300 1760 -300 {}
N 1760 -300 2560 -300 {}
N 2560 -300 3260 -300 {}
N 600 -300 600 -200 {}
N 1040 -420 1040 -300 {}
N 1760 -420 1760 -300 {}
N 2560 -420 2560 -300 {}
N 3260 -420 3260 -300 {}
N 280 -240 280 -170 {}
N 280 -170 280 0 {}
N 200 -170 280 -170 {}
N 320 -210 320 -170 {}
N 320 -170 320 -130 {}
N 320 -170 560 -170 {}
N 280 0 520 0 {}
N 520 -40 520 0 {}
N 520 -40 560 -40 {}
N 600 -140 600 -70 {}
N 1680 -610 1680 -540 {}
N 1680 -540 1800 -540 {}
N 1800 -540 1920 -540 {}
N 1920 -610 1920 -540 {}
N 1800 -540 1800 -450 {}
N 1600 -640 1640 -640 {}
N 1960 -640 2000 -640 {}
N 1120 -960 1160 -960 {}
N 1160 -960 1160 -860 {}
N 1160 -860 1260 -860 {}
N 1260 -860 1480 -860 {}
N 1480 -860 1680 -860 {}
N 1480 -930 1480 -860 {}
N 1680 -930 1680 -860 {}
N 1680 -860 1680 -670 {}
N 2440 -960 2480 -960 {}
N 2440 -960 2440 -860 {}
N 2340 -860 2440 -860 {}
N 2120 -860 2340 -860 {}
N 1920 -860 2120 -860 {}
N 2120 -930 2120 -860 {}
N 1920 -930 1920 -860 {}
N 1920 -860 1920 -670 {}
N 300 -1100 1440 -1100 {}
N 1440 -1100 2160 -1100 {}
N 1440 -1100 1440 -960 {}
N 2160 -1100 2160 -960 {}
N 1580 -1050 1640 -1050 {}
N 1640 -1050 1960 -1050 {}
N 1640 -1050 1640 -960 {}
N 1960 -1050 1960 -960 {}
N 1080 -930 1080 -700 {}
N 1080 -700 1080 -640 {}
N 1080 -640 1080 -480 {}
N 1080 -480 1080 -450 {}
N 880 -480 880 -450 {}
N 880 -480 1080 -480 {}
N 1000 -700 1080 -700 {}
N 1260 -860 1260 -800 {}
N 1260 -740 1260 -700 {}
N 1080 -640 1260 -640 {}
N 2520 -930 2520 -700 {}
N 2520 -700 2520 -640 {}
N 2520 -640 2520 -480 {}
N 2520 -480 2520 -450 {}
N 2720 -480 2720 -450 {}
N 2520 -480 2720 -480 {}
N 2520 -700 2600 -700 {}
N 2340 -860 2340 -800 {}
N 2340 -740 2340 -700 {}
N 2340 -640 2520 -640 {}
N 3140 -960 3140 -880 {}
N 3140 -880 3180 -880 {}
N 3180 -930 3180 -880 {}
N 3180 -880 3180 -670 {}
N 3460 -960 3460 -880 {}
N 3420 -880 3460 -880 {}
N 3420 -930 3420 -880 {}
N 3420 -880 3420 -670 {}
N 3460 -880 3540 -880 {}
N 3180 -610 3180 -540 {}
N 3180 -540 3300 -540 {}
N 3300 -540 3420 -540 {}
N 3420 -610 3420 -540 {}
N 3300 -540 3300 -450 {}
N 3100 -640 3140 -640 {}
N 3460 -640 3650 -640 {}
N 3650 -640 3950 -640 {}
N 3650 -670 3650 -640 {}
N 3650 -640 3650 -610 {}
N 3950 -670 3950 -640 {}
N 3950 -640 3950 -610 {}
N 3590 -760 3650 -760 {}
N 3650 -760 3950 -760 {}
N 3650 -760 3650 -730 {}
N 3950 -760 3950 -730 {}
N 3590 -520 3650 -520 {}
N 3650 -520 3950 -520 {}
N 3650 -550 3650 -520 {}
N 3950 -550 3950 -520 {}
C {devices/iopin.sym} -100 -1160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 -1120 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 1600 -640 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 2000 -640 2 0 {name=p4 lab=inn}
C {devices/opin.sym} 1000 -700 2 0 {name=p5 lab=outp}
C {devices/opin.sym} 2600 -700 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} 3100 -640 0 0 {name=p7 lab=vcm}
C {devices/iopin.sym} 100 -880 2 0 {name=p8 lab=ib}
C {devices/ipin.sym} 200 -170 0 0 {name=p9 lab=mode}
C {devices/opin.sym} 3540 -880 0 0 {name=p10 lab=cmo}
C {devices/ipin.sym} 1580 -1050 0 0 {name=p11 lab=cmi}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -960 0 1 {name=MPB l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X ad=1.16p as=1.16p pd=8.58u ps=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -960 0 0 {name=MPN l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X ad=1.16p as=1.16p pd=8.58u ps=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -420 0 0 {name=MNB l=8u w=32u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X ad=9.28p as=9.28p pd=64.58u ps=64.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -240 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.29p as=0.29p pd=2.58u ps=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.145p as=0.145p pd=1.58u ps=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -170 0 0 {name=MSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.58p as=0.58p pd=4.58u ps=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -40 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.29p as=0.29p pd=2.58u ps=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -640 0 0 {name=M1 l=5u w=144u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=41.76p as=41.76p pd=288.6u ps=288.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -640 0 1 {name=M2 l=5u w=144u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=41.76p as=41.76p pd=288.6u ps=288.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -420 0 0 {name=MNT l=8u w=32u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X ad=9.28p as=9.28p pd=64.58u ps=64.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -960 0 0 {name=MPF1 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X ad=1.16p as=1.16p pd=8.58u ps=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -960 0 0 {name=MPC1 l=1u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X ad=0.58p as=0.58p pd=4.58u ps=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -960 0 1 {name=MPC2 l=1u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X ad=0.58p as=0.58p pd=4.58u ps=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -960 0 1 {name=MPF2 l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X ad=1.16p as=1.16p pd=8.58u ps=8.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -960 0 1 {name=M5 l=0.5u w=120u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=34.8p as=34.8p pd=240.6u ps=240.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -420 0 0 {name=MNL1 l=8u w=32u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X ad=9.28p as=9.28p pd=64.58u ps=64.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -420 0 0 {name=MNS1 l=8u w=32u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X ad=9.28p as=9.28p pd=64.58u ps=64.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -960 0 0 {name=M6 l=0.5u w=120u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=34.8p as=34.8p pd=240.6u ps=240.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 -420 0 1 {name=MNL2 l=8u w=32u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X ad=9.28p as=9.28p pd=64.58u ps=64.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 -420 0 1 {name=MNS2 l=8u w=32u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X ad=9.28p as=9.28p pd=64.58u ps=64.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/rppd.sym} 1260 -770 2 1 {name=RZ1
w=0.5e-6
l=4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 1260 -670 2 1 {name=CC1
model=cap_cmim
w=27e-6
l=27e-6
m=4
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2340 -770 2 1 {name=RZ2
w=0.5e-6
l=4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 2340 -670 2 1 {name=CC2
model=cap_cmim
w=27e-6
l=27e-6
m=4
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 -960 0 0 {name=MED1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.58p as=0.58p pd=4.58u ps=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 -960 0 1 {name=MED2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.58p as=0.58p pd=4.58u ps=4.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 -640 0 0 {name=ME1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.9p as=2.9p pd=20.58u ps=20.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 -640 0 1 {name=ME2 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=2.9p as=2.9p pd=20.58u ps=20.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -420 0 0 {name=MNE l=8u w=32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=9.28p as=9.28p pd=64.58u ps=64.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {sg13g2_pr/rppd.sym} 3950 -700 0 0 {name=RC1
w=0.5e-6
l=1000e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 3950 -580 2 1 {name=RC2
w=0.5e-6
l=1000e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/cap_cmim.sym} 3650 -700 0 0 {name=CM1
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3650 -580 2 1 {name=CM2
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 180 -1020 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 -1020 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 -1020 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 -1020 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -1020 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -300 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 -1020 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -1020 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -1020 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3180 -1020 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -1020 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -360 2 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -40 2 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 20 2 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -360 2 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -360 2 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 -360 2 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3300 -360 2 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -360 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -360 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 -680 2 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3300 -680 2 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 -170 2 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -700 2 0 {name=l24 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3260 -300 2 0 {name=l25 sig_type=std_logic lab=nb}
C {devices/lab_wire.sym} 440 -170 0 0 {name=l26 sig_type=std_logic lab=modeb}
C {devices/lab_pin.sym} 600 -105 2 0 {name=l27 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 1800 -500 2 0 {name=l28 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 1370 -860 0 0 {name=l29 sig_type=std_logic lab=o1n}
C {devices/lab_wire.sym} 2290 -860 0 0 {name=l30 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 1260 -720 0 0 {name=l31 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 840 -420 0 0 {name=l32 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 2340 -720 0 0 {name=l33 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 2760 -420 2 0 {name=l34 sig_type=std_logic lab=nbs}
C {devices/lab_pin.sym} 3180 -760 2 0 {name=l35 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 3300 -500 2 0 {name=l36 sig_type=std_logic lab=etail}
C {devices/lab_wire.sym} 3590 -640 0 0 {name=l37 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 3590 -760 0 0 {name=l38 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3590 -520 0 0 {name=l39 sig_type=std_logic lab=outn}
