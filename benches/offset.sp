cupfir offset: input-referred offset of the first integrator, read from the DC servo
.include $ROOT/build/taps.spice
.include $ROOT/spice/fir_dac.spice
.include $ROOT/spice/rin.spice
.include $ROOT/spice/int1.spice
.include $ROOT/benches/int1_servo.inc

* Fast mode: the input pair and its loads set the offset, which the mode barely moves.
.param mode = 1

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vvref vref 0 {vref}
iibias vdd ibias {ibias}
vmode mode 0 {mode * vdd}
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
xbias vdd 0 ibias mode vref vcm ib1 ib2 bias
rib2 vdd ib2 20k

* STATIC CODE 1 0 1 0 AND ITS COMPLEMENT
* No code of the 3 3 3 1 taps is balanced, so the offset is the mean servo output over a code and
* its complement, where the nominal DAC currents cancel.
.param code = 0
vd0 d0s 0 {vdd * (1 - code)}
vd1 d1s 0 {vdd * code}
vd2 d2s 0 {vdd * (1 - code)}
vd3 d3s 0 {vdd * code}
xb0 d0 d0s vdd 0 sg13g2_buf_4
xb1 d1 d1s vdd 0 sg13g2_buf_4
xb2 d2 d2s vdd 0 sg13g2_buf_4
xb3 d3 d3s vdd 0 sg13g2_buf_4
xi0 d0b d0 vdd 0 sg13g2_inv_4
xi1 d1b d1 vdd 0 sg13g2_inv_4
xi2 d2b d2 vdd 0 sg13g2_inv_4
xi3 d3b d3 vdd 0 sg13g2_inv_4

xdut vdd 0 vref vcm ib1 mode 0 t2 t1 t0 inp inn d0 d0b d1 d1b d2 d2b d3 d3b vg1p vg1n vg1p vg1n cm1 cm1 x1p x1n int1
vinject inject 0 0
xservo x1p x1n inp inn servo inject int1_servo mode={mode}
.nodeset v(x1p)=0.4 v(x1n)=0.4


* Magic's extraction of int1 had about 4,000 equations, which KLU factored some 40 times faster than Sparse
.option klu
.control
set num_threads=1
op
let x1p_v = v(x1p)
let x1n_v = v(x1n)
echo "x1p_v = $&x1p_v"
echo "x1n_v = $&x1n_v"
if (x1p_v < 0.15) or (x1p_v > 0.65) or (x1n_v < 0.15) or (x1n_v > 0.65)
  echo "error: OTA1 outputs outside the linear range 0.15 to 0.65 V"
  quit 1
end
let servo_code = v(servo)
set first = "$&servo_code"
alterparam code = 1
reset
op
let offset = -500 * ($first + v(servo))
echo "offset_mv = $&offset"
.endc
.end
