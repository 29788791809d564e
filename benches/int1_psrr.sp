cupfir int1_psrr: first-integrator differential supply rejection at the band edge
.include $ROOT/build/taps.spice
.include $ROOT/spice/fir_dac.spice
.include $ROOT/spice/rin.spice
.include $ROOT/spice/int1.spice
.include $ROOT/benches/int1_servo.inc

.param band_edge = {mode > 0.5 ? 100k : 25k}
vband band 0 {band_edge}
rband band 0 1meg

vvdd vdd_src 0 {vdd} ac 0
rvdd vdd_src vdd 0.5
vvref vref 0 {vref}
iibias vdd ibias {ibias}
vmode mode 0 {mode * vdd}
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
xbias vdd 0 ibias mode vref vcm ib1 ib2 bias
rib2 vdd ib2 20k

* STATIC CODE 1 0 1 0, THE SERVO CARRIES ITS NET DAC CURRENT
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

xdut vdd 0 vref vcm ib1 mode 0 t2 t1 t0 inp inn d0 d0b d1 d1b d2 d2b d3 d3b vg1p vg1n vg1p vg1n cm1 cm1 x1p x1n int1
vinject inject 0 0 ac 0
xservo x1p x1n inp inn servo inject int1_servo mode={mode}
.nodeset v(x1p)=0.4 v(x1n)=0.4


* Magic's extraction of int1 had about 4,000 equations, which KLU factored some 40 times faster than Sparse
.option klu
.control
set num_threads=1
op
let x1p_v = v(x1p)
let x1n_v = v(x1n)
let edge = v(band)
set edgefreq = "$&edge"
echo "x1p_v = $&x1p_v"
echo "x1n_v = $&x1n_v"
if (x1p_v < 0.15) or (x1p_v > 0.65) or (x1n_v < 0.15) or (x1n_v > 0.65)
  echo "error: OTA1 outputs outside the linear range 0.15 to 0.65 V"
  quit 1
end
alter @vinject[acmag] = 1
ac lin 1 $edgefreq $edgefreq
let signal_gain = mag(v(x1p) - v(x1n))
set signal = "$&signal_gain"
alter @vinject[acmag] = 0
alter @vvdd[acmag] = 1
ac lin 1 $edgefreq $edgefreq
let supply_gain = mag(v(x1p) - v(x1n)) + 1e-30
let psrr = 20 * log10($signal / supply_gain)
echo "psrr_db = $&psrr"
.endc
.end
