cupfir int2_loop: OTA2 differential and common-mode loop gain in its feedback network, comparator as load
.include $ROOT/build/taps.spice
.include $ROOT/spice/comp_dac.spice
.include $ROOT/benches/int1_servo.inc

* SUPPLIES AND BIAS
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vvref vref 0 {vref}
iibias vdd ibias {ibias}
vmode mode 0 {mode * vdd}
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
xbias vdd 0 ibias mode vref vcm ib1 ib2 bias
rib1 vdd ib1 20k

* COMPENSATION TAP HELD AT ONE CODE
vdc dc 0 {vdd}
vdcb dcb 0 0

* INT2, MIRRORS SPICE/INT2.SPICE WITH ITS LOOPS OPENED AT THE OTA
xr2p1 x1p r2p1 0 rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2p2 r2p1 r2p2 0 rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2p3 r2p2 r2p3 0 rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2p4 r2p3 r2p4 0 rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2p5 r2p4 r2p5 0 rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2p6 r2p5 r2p6 0 rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2p7 r2p6 r2p7 0 rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2p8 r2p7 vgp 0 rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n1 x1n r2n1 0 rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n2 r2n1 r2n2 0 rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n3 r2n2 r2n3 0 rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n4 r2n3 r2n4 0 rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n5 r2n4 r2n5 0 rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n6 r2n5 r2n6 0 rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n7 r2n6 r2n7 0 rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xr2n8 r2n7 vgn 0 rppd w=r2_seg_w l=r2_seg_l m=1 b=0
xdac vref 0 dc dcb vgp vgn comp_dac
xrzp1 vgp rzp1 0 rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp2 rzp1 rzp2 0 rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp3 rzp2 rzp3 0 rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp4 rzp3 rzp4 0 rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp5 rzp4 rzp5 0 rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp6 rzp5 rzp6 0 rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp7 rzp6 rzp7 0 rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzp8 rzp7 zp 0 rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn1 vgn rzn1 0 rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn2 rzn1 rzn2 0 rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn3 rzn2 rzn3 0 rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn4 rzn3 rzn4 0 rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn5 rzn4 rzn5 0 rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn6 rzn5 rzn6 0 rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn7 rzn6 rzn7 0 rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xrzn8 rzn7 zn 0 rppd w=rz_seg_w l=rz_seg_l m=1 b=0
xc2 vdd 0 zp x2n zn x2p mode 0 t2 t1 t0 capbank
xota vdd 0 gatep gaten x2p x2n vcm ib2 mode cmo cmi ota2
cwvgp vgp 0 20f
cwvgn vgn 0 20f
cwx2p x2p 0 20f
cwx2n x2n 0 20f

* LOOP BREAKS
* Each gate and cmi takes its DC level through the inductor and its AC drive through the capacitor.
* The gate breaks stay open in every run, and the cmi break is open only in the common-mode run.
lgatep vgp gatep 1e6
lgaten vgn gaten 1e6
cgatep gatep drivep 1
cgaten gaten driven 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac -0.5
lcm cmo cmi 1e6
ccm cmi drivecm 1
vdrivecm drivecm 0 dc 0 ac 0

* COMPARATOR LOAD, CLOCK LOW
vclk clk 0 0
xcomp vdd 0 x2p x2n clk q qb comparator

* DC SERVO
* The servo drives x1 in place of OTA1. It crosses over lower than in the int1 benches because R2 C2
* is larger than Rin C1, which only makes it slower.
xservo x2p x2n x1p x1n servo 0 int1_servo mode={mode}
.nodeset v(x2p)=0.4 v(x2n)=0.4

.control
set num_threads=1
op
let x2p_v = v(x2p)
let x2n_v = v(x2n)
let servo_mv = 1000 * v(servo)
echo "x2p_v = $&x2p_v"
echo "x2n_v = $&x2n_v"
echo "servo_mv = $&servo_mv"
if (x2p_v < 0.15) or (x2p_v > 0.65) or (x2n_v < 0.15) or (x2n_v > 0.65)
  echo "error: OTA2 outputs outside the linear range 0.15 to 0.65 V"
  quit 1
end

* DIFFERENTIAL LOOP
alter lcm = 1e-9
alter ccm = 1e-18
ac dec 40 100 2g
let loop_dm = -(v(vgp) - v(vgn)) / (v(gatep) - v(gaten))
wrdata loop_dm.txt loop_dm

* COMMON-MODE LOOP
* The gates stay opened in this run. The integrating capacitors carry the output common mode back to
* the input pair, which passes it on with a large gain because its tail sits close to triode. With
* cmi held that inner loop exceeds unity gain in int2, so a break at cmi alone leaves an unstable
* network behind it and the phase margin reads wrong.
alter lcm = 1e6
alter ccm = 1
alter vdrivep ac = 0
alter vdriven ac = 0
alter vdrivecm ac = 1
ac dec 40 100 2g
let loop_cm = -v(cmo) / v(cmi)
wrdata loop_cm.txt loop_cm

* INNER COMMON-MODE LOOP, CMFB CLOSED
* Closing it last is stable while its gain stays below unity.
alter lcm = 1e-9
alter ccm = 1e-18
alter vdrivecm ac = 0
alter vdrivep ac = 0.5
alter vdriven ac = 0.5
ac dec 40 100 2g
let inner_db = db((v(vgp) + v(vgn)) / (v(gatep) + v(gaten)))
let gate_cm_loop_db = vecmax(inner_db)
echo "gate_cm_loop_db = $&gate_cm_loop_db"
.endc
.end
