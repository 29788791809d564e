.subckt int2 vdd vss vref vcm ib mode rst t2 t1 t0 x1p x1n dc dcb vgp vgn gp gn cmo cmi x2p x2n

* INPUT RESISTORS R2
xr2p1 x1p r2p1 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2p2 r2p1 r2p2 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2p3 r2p2 r2p3 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2p4 r2p3 r2p4 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2p5 r2p4 r2p5 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2p6 r2p5 r2p6 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2p7 r2p6 r2p7 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2p8 r2p7 vgp vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n1 x1n r2n1 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n2 r2n1 r2n2 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n3 r2n2 r2n3 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n4 r2n3 r2n4 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n5 r2n4 r2n5 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n6 r2n5 r2n6 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n7 r2n6 r2n7 vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n8 r2n7 vgn vss rppd w=r2_seg_w l=r2_seg_l m=1 b=0

* COMPENSATION DAC
xdac vref vss dc dcb vgp vgn comp_dac

* RZ IN SERIES WITH THE C2 BANK
xrzp1 vgp rzp1 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp2 rzp1 rzp2 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp3 rzp2 rzp3 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp4 rzp3 rzp4 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp5 rzp4 rzp5 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp6 rzp5 rzp6 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp7 rzp6 rzp7 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp8 rzp7 zp vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn1 vgn rzn1 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn2 rzn1 rzn2 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn3 rzn2 rzn3 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn4 rzn3 rzn4 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn5 rzn4 rzn5 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn6 rzn5 rzn6 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn7 rzn6 rzn7 vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn8 rzn7 zn vss rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xc2 vdd vss zp x2n zn x2p mode rst t2 t1 t0 capbank

* OTA2
* Its gates and CMFB nodes are pins, joined one level up, so that the loop benches can open them.
xota vdd vss gp gn x2p x2n vcm ib mode cmo cmi ota2

* ESTIMATED WIRE LOADS
cwvgp vgp vss 20f
cwvgn vgn vss 20f
cwx2p x2p vss 20f
cwx2n x2n vss 20f

.ends int2
