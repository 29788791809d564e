cupfir whole modulator, 0.5 of full scale, 64 cycles at 1.2, back to 0.5
.include $ROOT/build/taps.spice
.include $ROOT/spice/fir_dac.spice
.include $ROOT/spice/comp_dac.spice
.include $ROOT/spice/rin.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/delay_line.spice
.include $ROOT/spice/cupfir.spice

* SCHEDULE IN CLOCK CYCLES
.param tclk = {mode > 0.5 ? 78.125n : 312.5n}
.param cycles_ramp = 8
.param cycles_reset = 16
.param cycles_before = 48
.param cycles_overload = 64
.param cycles_after = 264
.param level = 0.5
.param level_overload = 1.2
.param t1 = {cycles_reset * tclk}
.param t2 = {t1 + cycles_before * tclk}
.param t3 = {t2 + cycles_overload * tclk}
.param tstop = {t3 + cycles_after * tclk}
.param tedge = 20n

* SUPPLIES FROM A RAMP, WITH BOARD DECOUPLING
vvdd vdd_src 0 pwl(0 0 {cycles_ramp * tclk} {vdd})
rvdd vdd_src vdd 0.5
cvdd vdd 0 1n
vvref vref_src 0 pwl(0 0 {cycles_ramp * tclk} {vref})
rvref vref_src vref 10
cvref vref 0 100p
iibias vdd_bench ibias {ibias}
vbench vdd_bench 0 {vdd}

* CLOCK, CONTROLS AND TRIM CODE 3
vclk clk_src 0 pulse(0 {vdd} {tclk / 2} 100p 100p {tclk / 2 - 100p} {tclk})
rclk clk_src clk 50
vmode mode 0 {mode * vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}
vrst rst_n 0 pwl(0 0 {cycles_reset * tclk - 1n} 0 {cycles_reset * tclk} {vdd})

* DIFFERENTIAL INPUT, COMMON MODE 0.40 V, 100 OHM SOURCE
* The steps fall between clock edges, so that no decision sees a half-changed input.
vind ind 0 pwl(0 {vref / 2 * level} {t2 + tclk / 4} {vref / 2 * level} {t2 + tclk / 4 + tedge} {vref / 2 * level_overload}
+ {t3 + tclk / 4} {vref / 2 * level_overload} {t3 + tclk / 4 + tedge} {vref / 2 * level})
einp inp_src 0 vol = '0.4 + v(ind)'
einn inn_src 0 vol = '0.4 - v(ind)'
rinp inp_src inp 100
rinn inn_src inn 100

xdut vdd 0 vref ibias clk mode trim2 trim1 trim0 rst_n inp inn bs cupfir
cbs bs 0 10f

.include $ROOT/benches/clock_marks.inc
.tran {tclk / 100} {tstop} 0 {tclk / 40}

.control
set num_threads=1
save v(clk) v(bs) v(xdut.dq) v(inp) v(inn) v(vref) v(vdd) v(xdut.rst) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
run
set wr_singlescale
set wr_vecnames
wrdata overload_wave.txt v(clk) v(bs) v(inp)-v(inn) v(vref) v(vdd) v(xdut.dq) v(xdut.rst)
wrdata overload_states.txt v(xdut.x1p)-v(xdut.x1n) v(xdut.x2p)-v(xdut.x2n)
* the analysis ran above, so quit before batch mode runs the .tran line a second time
quit
.endc
.end
