cupfir int1_noise: first-integrator input-referred noise over the band, estimate from .noise
.include $ROOT/build/taps.spice
.include $ROOT/spice/fir_dac.spice
.include $ROOT/spice/comp_dac.spice
.include $ROOT/spice/rin.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/benches/int1_servo.inc

* BAND
* The low end is 10 Hz in both modes. Flicker noise below it moves the reading as slowly as an offset
* does, and the offset bench covers that.
.param band_low = 10
.param band_edge = {mode > 0.5 ? 100k : 25k}
vband_low band_low 0 {band_low}
rband_low band_low 0 1meg
vband_edge band_edge 0 {band_edge}
rband_edge band_edge 0 1meg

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

* INT1, GATES AND CMFB JOINED AS IN CUPFIR
xdut vdd 0 vref vcm ib1 mode 0 t2 t1 t0 inp inn d0 d0b d1 d1b d2 d2b d3 d3b
+ vg1p vg1n vg1p vg1n cm1 cm1 x1p x1n int1

* NEXT STAGE
* Both bits low and its reference pin at 0.40 V park the compensation DAC at the common mode, as in
* int1_loop, so int2 loads x1 at its own operating point.
vref2 vref2 0 0.4
vdc dcs 0 0
xnext vdd 0 vref2 vcm ib2 mode 0 t2 t1 t0 x1p x1n dcs dcs vg2p vg2n vg2p vg2n cm2 cm2 x2p x2n int2

* DC SERVO AND INPUT
vinject inject 0 0 ac 1
xservo x1p x1n inp inn servo inject int1_servo mode={mode}
.nodeset v(x1p)=0.4 v(x1n)=0.4 v(x2p)=0.4 v(x2n)=0.4

* KLU for the operating point; the noise analysis below switches to Sparse
.option klu
.control
set num_threads=1
op
let x1p_v = v(x1p)
let x1n_v = v(x1n)
let x2p_v = v(x2p)
let x2n_v = v(x2n)
let low = v(band_low)
let edge = v(band_edge)
set lowfreq = "$&low"
set edgefreq = "$&edge"
echo "x1p_v = $&x1p_v"
echo "x1n_v = $&x1n_v"
if (x1p_v < 0.15) or (x1p_v > 0.65) or (x1n_v < 0.15) or (x1n_v > 0.65)
  echo "error: OTA1 outputs outside the linear range 0.15 to 0.65 V"
  quit 1
end
if (x2p_v < 0.15) or (x2p_v > 0.65) or (x2n_v < 0.15) or (x2n_v > 0.65)
  echo "error: the int2 load is not at its operating point"
  quit 1
end

* NOISE OVER THE BAND
* A summary at every point gives noise2 each device's integrated noise, which the post script
* groups by block. Only the two total spectra are written from noise1.
* KLU breaks .noise, while Sparse needs minutes for each operating point of the extracted int1,
* so the deck's own operating point runs on KLU and the noise analysis, which finds its own, on Sparse.
option sparse
noise v(x1p, x1n) vinject dec 10 $lowfreq $edgefreq 1
set filetype = ascii
setplot noise1
write int1_noise_spectrum.raw inoise_spectrum onoise_spectrum
setplot noise2
write int1_noise_totals.raw all
quit
.endc
.end
