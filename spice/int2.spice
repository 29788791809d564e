.subckt int2 vdd vss vref vcm ib mode rst t2 t1 t0 x1p x1n dc dcb vgp vgn gp gn cmo cmi x2p x2n

* SLOW-MODE SWITCHES
* Each mode has its own kc and theta, so the switches short the mode segments of R2 and Rz in slow
* mode. On, the Rz switch is 14 ohm at typ and 46 ohm at ss, 1.08 V, -40 C, and the R2 switch 37 and
* 122 ohm (op of the switch alone), against segments of about 220 and 920 ohm. The typ share reaches
* the refit through the measured theta and int2 gain.
xmode_inv modeb mode vdd vss sg13g2_inv_1
xmr2p x1p modeb r2p0 vss sg13_lv_nmos w=48u l=0.13u ng=12 m=1 ad=7.5p as=8.4p pd=57u ps=63u
xmr2n x1n modeb r2n0 vss sg13_lv_nmos w=48u l=0.13u ng=12 m=1 ad=7.5p as=8.4p pd=57u ps=63u
xmrzp rzp8 modeb zp vss sg13_lv_nmos w=120u l=0.13u ng=24 m=1 ad=17.4p as=18.4p pd=140u ps=150u
xmrzn rzn8 modeb zn vss sg13_lv_nmos w=120u l=0.13u ng=24 m=1 ad=17.4p as=18.4p pd=140u ps=150u

* INPUT RESISTORS R2
xr2p0 x1p r2p0 vss rppd w=r2_mode_w l=r2_mode_l m=1 b=0
xr2p1 r2p0 r2p1 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2p2 r2p1 r2p2 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2p3 r2p2 r2p3 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2p4 r2p3 r2p4 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2p5 r2p4 r2p5 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2p6 r2p5 r2p6 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2p7 r2p6 r2p7 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2p8 r2p7 vgp vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n0 x1n r2n0 vss rppd w=r2_mode_w l=r2_mode_l m=1 b=0
xr2n1 r2n0 r2n1 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n2 r2n1 r2n2 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n3 r2n2 r2n3 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n4 r2n3 r2n4 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n5 r2n4 r2n5 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n6 r2n5 r2n6 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n7 r2n6 r2n7 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n8 r2n7 vgn vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0

* COMPENSATION DAC
xdac vref vss dc dcb vgp vgn comp_dac

* RZ IN SERIES WITH THE C2 BANK, MODE SEGMENT AT THE BANK
xrzp1 vgp rzp1 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp2 rzp1 rzp2 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp3 rzp2 rzp3 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp4 rzp3 rzp4 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp5 rzp4 rzp5 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp6 rzp5 rzp6 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp7 rzp6 rzp7 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp8 rzp7 rzp8 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp9 rzp8 zp vss rppd w=rz_mode_w l=rz_mode_l m=1 b=0
xrzn1 vgn rzn1 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn2 rzn1 rzn2 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn3 rzn2 rzn3 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn4 rzn3 rzn4 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn5 rzn4 rzn5 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn6 rzn5 rzn6 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn7 rzn6 rzn7 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn8 rzn7 rzn8 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn9 rzn8 zn vss rppd w=rz_mode_w l=rz_mode_l m=1 b=0
xc2 vdd vss zp x2n zn x2p mode rst t2 t1 t0 capbank

* OTA2
* Its gates and CMFB nodes are pins, joined one level up, so that the loop benches can open them.
xota vdd vss gp gn x2p x2n vcm ib mode cmo cmi ota2

* GATE JOIN IN RESET
* The bank joins its plates behind Rz, so the kc and R2 currents of the reset state cross Rz. This
* switch keeps them off OTA2's gates, which would otherwise hold OTA2's first stage at a rail until
* the release. Same size as the bank's MXa, with a PMOS for gates near 0.4 V at ss and -40 C.
xrst_inv rstb rst vdd vss sg13g2_inv_1
xmjn vgp rst vgn vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1 ad=3.8p as=5.3p pd=21.5u ps=32.1u
xmjp vgp rstb vgn vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1 ad=3.8p as=5.3p pd=21.5u ps=32.1u

* ESTIMATED WIRE LOADS
cwvgp vgp vss 20f
cwvgn vgn vss 20f
cwx2p x2p vss 20f
cwx2n x2n vss 20f

.ends int2
