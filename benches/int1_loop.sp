cupfir int1_loop: OTA1 differential and common-mode loop gain in its feedback network, int2 as load
.include $ROOT/build/taps.spice
.include $ROOT/spice/fir_dac.spice
.include $ROOT/spice/comp_dac.spice
.include $ROOT/spice/int2.spice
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

* STATIC CODE 1 0 1 0, NO NET DIFFERENTIAL DAC CURRENT
vd0 d0s 0 {vdd}
vd1 d1s 0 0
vd2 d2s 0 {vdd}
vd3 d3s 0 0
xb0 d0 d0s vdd 0 sg13g2_buf_4
xb1 d1 d1s vdd 0 sg13g2_buf_4
xb2 d2 d2s vdd 0 sg13g2_buf_4
xb3 d3 d3s vdd 0 sg13g2_buf_4
xi0 d0b d0 vdd 0 sg13g2_inv_4
xi1 d1b d1 vdd 0 sg13g2_inv_4
xi2 d2b d2 vdd 0 sg13g2_inv_4
xi3 d3b d3 vdd 0 sg13g2_inv_4

* INT1, MIRRORS SPICE/INT1.SPICE WITH ITS LOOPS OPENED AT THE OTA
xrinp1 inp rinp1 0 rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinp2 rinp1 rinp2 0 rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinp3 rinp2 rinp3 0 rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinp4 rinp3 rinp4 0 rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinp5 rinp4 rinp5 0 rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinp6 rinp5 rinp6 0 rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinp7 rinp6 rinp7 0 rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinp8 rinp7 vgp 0 rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinn1 inn rinn1 0 rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinn2 rinn1 rinn2 0 rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinn3 rinn2 rinn3 0 rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinn4 rinn3 rinn4 0 rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinn5 rinn4 rinn5 0 rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinn6 rinn5 rinn6 0 rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinn7 rinn6 rinn7 0 rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xrinn8 rinn7 vgn 0 rppd w=rin_seg_w l=rin_seg_l m=1 b=0
xdac vref 0 d0 d0b d1 d1b d2 d2b d3 d3b vgp vgn fir_dac
xc1 vdd 0 vgp x1n vgn x1p mode 0 t2 t1 t0 capbank
xota vdd 0 gatep gaten x1p x1n vcm ib1 mode cmo cmi ota
cwvgp vgp 0 20f
cwvgn vgn 0 20f
cwx1p x1p 0 30f
cwx1n x1n 0 30f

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

* NEXT STAGE
* Both bits low and its reference pin at 0.40 V park the compensation DAC at the common mode, so it
* draws no differential current and int2 keeps its operating point without the modulator loop.
vref2 vref2 0 0.4
vdc dcs 0 0
xnext vdd 0 vref2 vcm ib2 mode 0 t2 t1 t0 x1p x1n dcs dcs x2p x2n int2

* DC SERVO
xservo x1p x1n inp inn servo 0 int1_servo mode={mode}
.nodeset v(x1p)=0.4 v(x1n)=0.4 v(x2p)=0.4 v(x2n)=0.4

.control
set num_threads=1
op
let x1p_v = v(x1p)
let x1n_v = v(x1n)
let x2p_v = v(x2p)
let x2n_v = v(x2n)
let servo_mv = 1000 * v(servo)
echo "x1p_v = $&x1p_v"
echo "x1n_v = $&x1n_v"
echo "x2p_v = $&x2p_v"
echo "x2n_v = $&x2n_v"
echo "servo_mv = $&servo_mv"
if (x1p_v < 0.15) or (x1p_v > 0.65) or (x1n_v < 0.15) or (x1n_v > 0.65)
  echo "error: OTA1 outputs outside the linear range 0.15 to 0.65 V"
  quit 1
end
if (x2p_v < 0.15) or (x2p_v > 0.65) or (x2n_v < 0.15) or (x2n_v > 0.65)
  echo "error: the int2 load is not at its operating point"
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
