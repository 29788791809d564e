cupfir loop_ac: small-signal response of int1 and int2 in their own network, comparator as load
.include $ROOT/build/taps.spice
.include $ROOT/spice/fir_dac.spice
.include $ROOT/spice/comp_dac.spice
.include $ROOT/spice/rin.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/benches/int1_servo.inc

* The loop model takes x1 against the input and x2 against x1 from here. Both integrators are the
* cells of the modulator, loaded as in it: R2 on x1, the comparator and the wires on x2.

* SUPPLIES AND BIAS
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vvref vref 0 {vref}
iibias vdd ibias {ibias}
vmode mode 0 {mode * vdd}
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
vrst rst 0 0
xbias vdd 0 ibias mode vref vcm ib1 ib2 bias

* STATIC CODE 1 0 1 0 THROUGH KIT BUFFERS, THE SERVO CARRIES ITS NET DAC CURRENT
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

* INTEGRATORS
xint1 vdd 0 vref vcm ib1 mode rst t2 t1 t0 inp inn d0 d0b d1 d1b d2 d2b d3 d3b vg1p vg1n vg1p vg1n cm1 cm1 x1p x1n int1
* Both compensation bits low and its reference at 0.40 V park the compensation DAC at the common
* mode: no differential current, and the same resistance at int2's virtual grounds as in operation.
vref2 vref2 0 0.4
vdc dcs 0 0
xint2 vdd 0 vref2 vcm ib2 mode rst t2 t1 t0 x1p x1n dcs dcs vg2p vg2n vg2p vg2n cm2 cm2 x2p x2n int2

* LOADS OF THE MODULATOR
cwx1p x1p 0 50f
cwx1n x1n 0 50f
vclk clk 0 0
xcomp vdd 0 x2p x2n clk q qb comparator

* DC SERVO AROUND INT1, WITH THE AC DRIVE ON TOP OF IT
* x1 is read against the differential voltage at the input pins, so the servo's own gain drops out.
vinject inject 0 dc 0 ac 1
xservo x1p x1n inp inn servo inject int1_servo mode={mode}
.nodeset v(x1p)=0.4 v(x1n)=0.4 v(x2p)=0.4 v(x2n)=0.4


* Magic's extraction of int1 had about 4,000 equations, which KLU factored some 40 times faster than Sparse
.option klu
.control
set num_threads=1
op
let x1p_v = v(x1p)
let x1n_v = v(x1n)
let x2p_v = v(x2p)
let x2n_v = v(x2n)
echo "x1p_v = $&x1p_v"
echo "x1n_v = $&x1n_v"
echo "x2p_v = $&x2p_v"
echo "x2n_v = $&x2n_v"
if (x1p_v < 0.15) or (x1p_v > 0.65) or (x1n_v < 0.15) or (x1n_v > 0.65)
  echo "error: OTA1 outputs outside the linear range 0.15 to 0.65 V"
  quit 1
end
if (x2p_v < 0.15) or (x2p_v > 0.65) or (x2n_v < 0.15) or (x2n_v > 0.65)
  echo "error: OTA2 outputs outside the linear range 0.15 to 0.65 V"
  quit 1
end
ac dec 40 1k 200meg
let h1 = (v(x1p) - v(x1n)) / (v(inp) - v(inn))
let h2 = (v(x2p) - v(x2n)) / (v(x1p) - v(x1n))
set wr_singlescale
set wr_vecnames
wrdata loop_ac.txt h1 h2
.endc
.end
