cupfir int1_loop: OTA1 differential and common-mode loop gain by double injection in int1, int2 as load
.include $ROOT/build/taps.spice
.include $ROOT/spice/fir_dac.spice
.include $ROOT/spice/comp_dac.spice
.include $ROOT/spice/rin.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/benches/int1_servo.inc

* SUPPLIES AND BIAS
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vvref vref 0 {vref}
iibias vdd ibias {ibias}
vmode mode 0 {mode * vdd}
xbias vdd 0 ibias mode vref vcm ib1 ib2 bias

* TRIM CODE
* The control block steps code over all eight values at every corner.
.param code = 3
vt2 t2 0 {vdd * floor(code / 4)}
vt1 t1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt0 t0 0 {vdd * (code - 2 * floor(code / 2))}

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

* INT1
xint1 vdd 0 vref vcm ib1 mode 0 t2 t1 t0 inp inn d0 d0b d1 d1b d2 d2b d3 d3b vgp vgn gp gn cmo cmi x1p x1n int1

* GATE BREAKS
* Each side carries a voltage injection in series and a current injection into the node between the
* two sources. vret reads the current that returns from the virtual ground, and vinj the current into
* the gate. lopen and copen are a short and an open except in the common-mode run, which opens the
* gates at AC and grounds them, so that the CMFB loop is measured with every other loop open.
vretp vgp jp 0
vretn vgn jn 0
vinjp jp kp dc 0 ac 0
vinjn jn kn dc 0 ac 0
iinjp 0 jp dc 0 ac 0
iinjn 0 jn dc 0 ac 0
lopenp kp gp 1e-12
lopenn kn gn 1e-12
copenp gp 0 1e-18
copenn gn 0 1e-18

* CMFB BREAK
vretcm cmo jcm 0
vinjcm jcm cmi dc 0 ac 0
iinjcm 0 jcm dc 0 ac 0

* NEXT STAGE
* Both bits low and its reference pin at 0.40 V park the compensation DAC at the common mode, so it
* draws no differential current and int2 keeps its operating point without the modulator loop.
vref2 vref2 0 0.4
vdc dcs 0 0
xnext vdd 0 vref2 vcm ib2 mode 0 t2 t1 t0 x1p x1n dcs dcs vg2p vg2n vg2p vg2n cm2 cm2 x2p x2n int2
cwx1p x1p 0 50f
cwx1n x1n 0 50f

* DC SERVO
xservo x1p x1n inp inn servo 0 int1_servo mode={mode}
.nodeset v(x1p)=0.4 v(x1n)=0.4 v(x2p)=0.4 v(x2n)=0.4
* OTA1's inner nodes are set as well, following the supply as the operating points at typ and slow do,
* under their schematic names, which signoff maps to the extracted ones.
.nodeset v(xint1.xota.o1n)={1.63 * vdd - 1.16} v(xint1.xota.o1p)={1.63 * vdd - 1.16}
+ v(xint1.xota.tail)={0.58 * vdd - 0.49} v(xint1.xota.nb)={0.74 - 0.45 * vdd} v(xint1.xota.cms)=0.4
+ v(xint1.xota.ed)={vdd - 0.52} v(xint1.xota.etail)=0.1 v(xservo.integ)=-0.16

* KLU factors the extracted int1 some 40 times faster than Sparse. With KLU alone, Newton, gmin
* stepping and source stepping all failed at some codes, and ngspice's transient fallback then left
* OTA1 far from the servo's operating point. 100 pS from every node to ground (rshunt) cures it in
* these runs; 1 pS still failed at some codes.
.option klu rshunt=1e10
.control
set num_threads=1
set wr_singlescale
set x1_min = 10
set x1_max = -10
set x2_min = 10
set x2_max = -10
set servo_max = 0

foreach trim 0 1 2 3 4 5 6 7
  alterparam code = $trim
  reset

  * OPERATING POINT
  op
  let x1p_v = v(x1p)
  let x1n_v = v(x1n)
  let x2p_v = v(x2p)
  let x2n_v = v(x2n)
  let servo_mv = 1000 * v(servo)
  echo "code $trim: x1p $&x1p_v x1n $&x1n_v x2p $&x2p_v x2n $&x2n_v servo $&servo_mv mV"
  if (x1p_v < 0.15) or (x1p_v > 0.65) or (x1n_v < 0.15) or (x1n_v > 0.65)
    echo "error: OTA1 outputs outside the linear range 0.15 to 0.65 V at code $trim"
    quit 1
  end
  if (x2p_v < 0.15) or (x2p_v > 0.65) or (x2n_v < 0.15) or (x2n_v > 0.65)
    echo "error: the int2 load is not at its operating point at code $trim"
    quit 1
  end

  * EXTREMES OVER CODES
  if x1p_v < $x1_min
    set x1_min = $&x1p_v
  end
  if x1p_v > $x1_max
    set x1_max = $&x1p_v
  end
  if x1n_v < $x1_min
    set x1_min = $&x1n_v
  end
  if x1n_v > $x1_max
    set x1_max = $&x1n_v
  end
  if x2p_v < $x2_min
    set x2_min = $&x2p_v
  end
  if x2p_v > $x2_max
    set x2_max = $&x2p_v
  end
  if x2n_v < $x2_min
    set x2_min = $&x2n_v
  end
  if x2n_v > $x2_max
    set x2_max = $&x2n_v
  end
  let servo_abs = abs(servo_mv)
  if servo_abs > $servo_max
    set servo_max = $&servo_abs
  end

  * DIFFERENTIAL LOOP
  alter vinjp ac = 0.5
  alter vinjn ac = -0.5
  ac dec 20 100 2g
  wrdata dm_v{$trim}.txt v(vgp)-v(vgn) v(gp)-v(gn)
  alter vinjp ac = 0
  alter vinjn ac = 0
  alter iinjp ac = 0.5
  alter iinjn ac = -0.5
  ac dec 20 100 2g
  wrdata dm_i{$trim}.txt i(vretp)-i(vretn) i(vinjp)-i(vinjn)
  alter iinjp ac = 0
  alter iinjn ac = 0

  * COMMON-MODE LOOP, GATES OPEN
  * The integrating capacitors carry the output common mode back to the input pair, which passes it
  * on with a large gain because its tail sits close to triode. With the CMFB open that inner loop
  * exceeds unity gain in int2, so the gates stay open here and the inner loop is closed last.
  alter lopenp = 1e6
  alter lopenn = 1e6
  alter copenp = 1
  alter copenn = 1
  alter vinjcm ac = 1
  ac dec 20 100 2g
  wrdata cm_v{$trim}.txt v(cmo) v(cmi)
  alter vinjcm ac = 0
  alter iinjcm ac = 1
  ac dec 20 100 2g
  wrdata cm_i{$trim}.txt i(vretcm) i(vinjcm)
  alter iinjcm ac = 0
  alter lopenp = 1e-12
  alter lopenn = 1e-12
  alter copenp = 1e-18
  alter copenn = 1e-18

  * INNER COMMON-MODE LOOP AT THE GATES, CMFB CLOSED
  * Closing it last is valid while its gain stays below unity.
  alter vinjp ac = 0.5
  alter vinjn ac = 0.5
  ac dec 20 100 2g
  wrdata gate_v{$trim}.txt v(vgp)+v(vgn) v(gp)+v(gn)
  alter vinjp ac = 0
  alter vinjn ac = 0
  alter iinjp ac = 0.5
  alter iinjn ac = 0.5
  ac dec 20 100 2g
  wrdata gate_i{$trim}.txt i(vretp)+i(vretn) i(vinjp)+i(vinjn)
  destroy all
end

echo "x1_min_v = $x1_min"
echo "x1_max_v = $x1_max"
echo "x2_min_v = $x2_min"
echo "x2_max_v = $x2_max"
echo "servo_max_mv = $servo_max"
.endc
.end
