cupfir tap_edges: the delay line's edges and the DAC unit's driver delay, loaded as in the modulator
.include $ROOT/build/taps.spice
.include $ROOT/spice/fir_dac.spice
.include $ROOT/spice/comp_dac.spice
.include $ROOT/spice/rin.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/delay_line.spice

* The decisions alternate, so every delay-line output and every tap driver switches each cycle. int1
* is extracted in the model bench, where its drivers carry no schematic names, so the unit's driver
* delay is read on the compensation DAC in int2, the same cell.

* SCHEDULE IN CLOCK CYCLES
.param tclk = {mode > 0.5 ? 78.125n : 312.5n}
.param cycles_reset = 8
.param cycles = 14

* SUPPLIES AND BIAS
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
cvdd vdd 0 1n
vvref vref_src 0 {vref}
rvref vref_src vref 10
cvref vref 0 100p
iibias vdd ibias {ibias}
vmode mode 0 {mode * vdd}
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
* The integrators start reset, as in the modulator, and are released before the readings.
vrst rst 0 pwl(0 {vdd} {cycles_reset * tclk} {vdd} {cycles_reset * tclk + 1n} 0)
vrstn rst_n 0 {vdd}
xbias vdd 0 ibias mode vref vcm ib1 ib2 bias

* CLOCK, AS IN THE ADC BENCH
vclk clk_src 0 pulse(0 {vdd} {tclk / 2} 100p 100p {tclk / 2 - 100p} {tclk})
rclk clk_src clk 50

* DECISIONS, 1 NS AFTER EACH RISING EDGE AS FROM THE COMPARATOR'S LATCH, THROUGH A KIT BUFFER
valt dsrc 0 pulse(0 {vdd} {1.5 * tclk + 1n} 100p 100p {tclk - 100p} {2 * tclk})
xdrive dq dsrc vdd 0 sg13g2_buf_2
xdelay vdd 0 clk rst_n dq q0 q0b bs q1b q2 q2b q3 q3b delay_line

* LOOP FILTER, LOADED AS IN THE MODULATOR
xint1 vdd 0 vref vcm ib1 mode rst t2 t1 t0 inp inn q0 q0b bs q1b q2 q2b q3 q3b vg1p vg1n vg1p vg1n cm1 cm1 x1p x1n int1
xint2 vdd 0 vref vcm ib2 mode rst t2 t1 t0 x1p x1n q0 q0b vg2p vg2n vg2p vg2n cm2 cm2 x2p x2n int2
cwx1p x1p 0 50f
cwx1n x1n 0 50f
cwvcm vcm 0 100f
vclkc clkc 0 0
xcomp vdd 0 x2p x2n clkc qc qcb comparator

* INPUT AT THE COMMON MODE THROUGH THE BENCH'S 100 OHM
* The alternating decisions carry no mean current, so both integrators hold their state without a
* servo over the short run.
vinp inp_src 0 0.4
vinn inn_src 0 0.4
rinp inp_src inp 100
rinn inn_src inn 100
.nodeset v(x1p)=0.4 v(x1n)=0.4 v(x2p)=0.4 v(x2n)=0.4

.option reltol=1e-3 method=trap klu
.tran {tclk / 100} {cycles * tclk} 0 {tclk / 100}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(q0) v(bs) v(q2) v(q3) v(xint2.xdac.xkc_1p.drv) v(xint2.xdac.xkc_1n.drv)
run
wrdata tap_edges.txt v(clk) v(q0) v(bs) v(q2) v(q3) v(xint2.xdac.xkc_1p.drv) v(xint2.xdac.xkc_1n.drv)
quit
.endc
.end
