.subckt int1 vdd vss vref vcm ib mode rst t2 t1 t0 inp inn d0 d0b d1 d1b d2 d2b d3 d3b vgp vgn gp gn cmo cmi x1p x1n

* INPUT RESISTORS RIN
xrinp1 inp rinp1 vss rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinp2 rinp1 rinp2 vss rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinp3 rinp2 rinp3 vss rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinp4 rinp3 rinp4 vss rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinp5 rinp4 rinp5 vss rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinp6 rinp5 rinp6 vss rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinp7 rinp6 rinp7 vss rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinp8 rinp7 vgp vss rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinn1 inn rinn1 vss rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinn2 rinn1 rinn2 vss rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinn3 rinn2 rinn3 vss rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinn4 rinn3 rinn4 vss rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinn5 rinn4 rinn5 vss rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinn6 rinn5 rinn6 vss rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinn7 rinn6 rinn7 vss rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinn8 rinn7 vgn vss rppd w=rin_seg_w l=rin_seg_l m=1 b=0

* FIR DAC
xdac vref vss d0 d0b d1 d1b d2 d2b d3 d3b vgp vgn fir_dac

* C1 BANK, FEEDBACK FROM EACH OUTPUT TO THE OPPOSITE VIRTUAL GROUND
xc1 vdd vss vgp x1n vgn x1p mode rst t2 t1 t0 capbank

* OTA1
* Its gates and CMFB nodes are pins, joined one level up, so that the loop benches can open them.
xota vdd vss gp gn x1p x1n vcm ib mode cmo cmi ota

* ESTIMATED WIRE LOADS
cwvgp vgp vss 20f
cwvgn vgn vss 20f
cwx1p x1p vss 30f
cwx1n x1n vss 30f

.ends int1
