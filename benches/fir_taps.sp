cupfir fir_taps: tap currents into the first virtual ground and their settling
.include $ROOT/build/taps.spice
.include $ROOT/spice/fir_dac.spice
.include $ROOT/spice/rin.spice
.include $ROOT/spice/int1.spice
.include $ROOT/benches/int1_servo.inc

* Fast mode: the tap ratios do not depend on the mode, and settling matters most against the short period.
.param mode = 1
.param tclk = 78.125n
.param window = {1.5 * tclk}
.param tstart = 200n
.param tflip0 = {tstart}
.param tflip1 = {tstart + window}
.param tflip2 = {tstart + 2 * window}
.param tflip3 = {tstart + 3 * window}

* STATIC CODE 1 0 1 0, THE SERVO CARRIES ITS NET DAC CURRENT

vvdd vdd 0 {vdd}
vvref vref 0 {vref}
vmode mode 0 {vdd}
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
* The bench feeds int1 alone, so its bias current and common mode come from ideal sources at the
* bias cell's values: four times ibias in fast mode, and half of vref.
iib1 ib1 0 {4 * ibias}
vvcm vcm 0 {vref / 2}

* TAP DATA THROUGH KIT BUFFERS, EACH TAP FLIPS ONE WINDOW AFTER THE LAST
bd0 d0s 0 v = {vdd} * abs(1 - min(max((time - tflip0) / 100p, 0), 1))
bd1 d1s 0 v = {vdd} * abs(0 - min(max((time - tflip1) / 100p, 0), 1))
bd2 d2s 0 v = {vdd} * abs(1 - min(max((time - tflip2) / 100p, 0), 1))
bd3 d3s 0 v = {vdd} * abs(0 - min(max((time - tflip3) / 100p, 0), 1))
xb0 d0 d0s vdd 0 sg13g2_buf_4
xb1 d1 d1s vdd 0 sg13g2_buf_4
xb2 d2 d2s vdd 0 sg13g2_buf_4
xb3 d3 d3s vdd 0 sg13g2_buf_4
xi0 d0b d0 vdd 0 sg13g2_inv_4
xi1 d1b d1 vdd 0 sg13g2_inv_4
xi2 d2b d2 vdd 0 sg13g2_inv_4
xi3 d3b d3 vdd 0 sg13g2_inv_4

xdut vdd 0 vref vcm ib1 mode 0 t2 t1 t0 inp inn d0 d0b d1 d1b d2 d2b d3 d3b vg1p vg1n vg1p vg1n cm1 cm1 x1p x1n int1
xservo x1p x1n inp inn servo 0 int1_servo mode=1
.nodeset v(x1p)=0.4 v(x1n)=0.4


* Magic's extraction of int1 had about 4,000 equations, which KLU factored some 40 times faster than Sparse
.option klu
.control
set num_threads=1
op
echo "x1p_v = $&v(x1p)"
echo "x1n_v = $&v(x1n)"
tran 0.1n 700n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata fir_taps_wave.txt v(x1p)-v(x1n) v(d0) v(d1) v(d2) v(d3)
.endc
.end
