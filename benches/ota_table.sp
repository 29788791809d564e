cupfir ota_table: OTA1 and OTA2 virtual grounds against output current and voltage, relay-driven ramps
.include $ROOT/build/taps.spice
.include $ROOT/spice/fir_dac.spice
.include $ROOT/spice/comp_dac.spice
.include $ROOT/spice/rin.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice

* A relay on each integrator's output flips its DAC whenever the output reaches 0.3 V either way, so
* each output ramps across its range at a current set by the input level less the full DAC current.
* The input steps through five levels, which spreads the ramps over the current range of the loop.

* SCHEDULE
.param tlevel = {mode > 0.5 ? 6u : 24u}
.param trelease = 100n
.param tstop = {trelease + 5 * tlevel}
.param swing = 0.3

* SUPPLIES AND BIAS
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
cvdd vdd 0 1n
vvref vref 0 {vref}
iibias vdd ibias {ibias}
vmode mode 0 {mode * vdd}
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
vrst rst 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 1n} 0)
xbias vdd 0 ibias mode vref vcm ib1 ib2 bias

* INPUT LEVELS, DIFFERENTIAL, IN FULL SCALE
vlevel level 0 pwl(0 -0.6 {trelease + tlevel} -0.6 {trelease + tlevel + 10n} -0.3
+ {trelease + 2 * tlevel} -0.3 {trelease + 2 * tlevel + 10n} 0
+ {trelease + 3 * tlevel} 0 {trelease + 3 * tlevel + 10n} 0.3
+ {trelease + 4 * tlevel} 0.3 {trelease + 4 * tlevel + 10n} 0.6)
einp inp_src 0 vol = '0.4 + v(level) * {vref} / 2'
einn inn_src 0 vol = '0.4 - v(level) * {vref} / 2'
rinp inp_src inp 100
rinn inn_src inn 100

* RELAYS
* Bench logic only: each holds its state through an RC and turns at the output's thresholds.
brelay1 relay1 0 v = 'v(x1p) - v(x1n) > {swing} ? {vdd} : (v(x1p) - v(x1n) < -{swing} ? 0 : v(held1))'
rheld1 relay1 held1 1k
cheld1 held1 0 10f
brelay2 relay2 0 v = 'v(x2p) - v(x2n) > {swing} ? {vdd} : (v(x2p) - v(x2n) < -{swing} ? 0 : v(held2))'
rheld2 relay2 held2 1k
cheld2 held2 0 10f
.ic v(held1)=0 v(held2)=0

* DAC DATA THROUGH KIT BUFFERS
xb1 d relay1 vdd 0 sg13g2_buf_4
xi1 db d vdd 0 sg13g2_inv_4
xb2 dc relay2 vdd 0 sg13g2_buf_4
xi2 dcb dc vdd 0 sg13g2_inv_4

* INTEGRATORS, LOADED AS IN THE MODULATOR
xint1 vdd 0 vref vcm ib1 mode rst t2 t1 t0 inp inn d db d db d db d db vg1p vg1n vg1p vg1n cm1 cm1 x1p x1n int1
xint2 vdd 0 vref vcm ib2 mode rst t2 t1 t0 x1p x1n dc dcb vg2p vg2n vg2p vg2n cm2 cm2 x2p x2n int2
cwx1p x1p 0 50f
cwx1n x1n 0 50f
* The comparator is left off x2: its gates draw nothing at these slopes, and with it in place the
* kit's gate-current model stopped the run at the slow corner in fast mode (transient stop notes).
.nodeset v(x1p)=0.4 v(x1n)=0.4 v(x2p)=0.4 v(x2n)=0.4

.option reltol=1e-3 method=gear klu
* The largest step is 15 ns in both modes, with gear. At 60 ns in slow mode (a 400th of a level), and
* with the trapezoidal rule at 15 ns, the kit's cards stopped the run whenever the netlist changed
* (transient stop notes).
.tran 1n {tstop} 0 15n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(level) v(x1p) v(x1n) v(vg1p) v(vg1n) v(x2p) v(x2n) v(vg2p) v(vg2n) v(d) v(dc)
run
wrdata ota_table_wave.txt v(level) v(x1p)-v(x1n) v(vg1p)-v(vg1n) v(x2p)-v(x2n) v(vg2p)-v(vg2n) v(d) v(dc)
quit
.endc
.end
