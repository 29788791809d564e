* Slow DC servo around int1, outside the IP: a PI controller from the differential x1 back to the
* input source through the real source impedance. It crosses over near 1 kHz (fast) or 250 Hz
* (slow), two decades below the band edge, with its zero a decade lower, and ends in a DC gain of 1e4.
.subckt int1_servo x1p x1n inp inn servo inject mode=1
.param rin_nominal = 30k
* C1 at trim code 3: 16 units in fast mode, 64 in slow mode
.param c1_nominal = {(mode > 0.5 ? 16 : 64) * (cu_w * cu_l * 1.5e-3 + 2 * (cu_w + cu_l) * 40e-12)}
.param crossover = {mode > 0.5 ? 1k : 250}
.param kp = {2 * 3.14159265 * crossover * rin_nominal * c1_nominal}
.param ki = {kp * 2 * 3.14159265 * crossover / 10}
gint 0 integ x1p x1n {ki}
cint integ 0 1
rint integ 0 {1e4 / ki}
* The servo output is clamped to the input range, as a real one saturates, so that an operating
* point search cannot wander off to a solution with a saturated OTA.
bservo servo 0 v = max(min(-({kp} * (v(x1p) - v(x1n)) + v(integ)), 0.8), -0.8)
einp inp_src 0 vol = '0.4 + (v(servo) + v(inject)) / 2'
einn inn_src 0 vol = '0.4 - (v(servo) + v(inject)) / 2'
rsp inp_src inp 100
rsn inn_src inn 100
.ends int1_servo
