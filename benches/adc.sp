cupfir whole modulator, supply ramp, three DC levels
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
.param cycles_level = 168
.param cycles_window = 128
.param level1 = 0.25
.param level2 = -0.5
* The overload detector resets the loop after 17 equal bits. Untrimmed at the fast corner (gain 1.21
* to 1.25) the ideal loop makes runs of 19 to 21 at 0.8 of full scale and 12 to 14 at 0.7.
.param level3 = 0.7
.param t1 = {cycles_reset * tclk}
.param t2 = {t1 + cycles_level * tclk}
.param t3 = {t2 + cycles_level * tclk}
.param tstop = {t3 + cycles_level * tclk}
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
vind ind 0 pwl(0 {vref / 2 * level1} {t2} {vref / 2 * level1} {t2 + tedge} {vref / 2 * level2} {t3} {vref / 2 * level2} {t3 + tedge} {vref / 2 * level3})
einp inp_src 0 vol = '0.4 + v(ind)'
einn inn_src 0 vol = '0.4 - v(ind)'
rinp inp_src inp 100
rinn inn_src inn 100

xdut vdd 0 vref ibias clk mode trim2 trim1 trim0 rst_n inp inn bs cupfir
cbs bs 0 10f

.param tmeas = {t1 + (cycles_level - cycles_window) * tclk}
.include $ROOT/benches/clock_marks.inc
.tran {tclk / 100} {tstop} 0 {tclk / 40}
.meas tran ivdd avg i(vvdd) from={tmeas} to={tstop}
.meas tran ivref avg i(vvref) from={tmeas} to={tstop}
.meas tran power_mw param='-(ivdd * vdd + ivref * vref) * 1000'
.meas tran x1p_max_v max v(xdut.x1p) from={tmeas} to={tstop}
.meas tran x1p_min_v min v(xdut.x1p) from={tmeas} to={tstop}
.meas tran x1n_max_v max v(xdut.x1n) from={tmeas} to={tstop}
.meas tran x1n_min_v min v(xdut.x1n) from={tmeas} to={tstop}
.meas tran x2p_max_v max v(xdut.x2p) from={tmeas} to={tstop}
.meas tran x2p_min_v min v(xdut.x2p) from={tmeas} to={tstop}
.meas tran x2n_max_v max v(xdut.x2n) from={tmeas} to={tstop}
.meas tran x2n_min_v min v(xdut.x2n) from={tmeas} to={tstop}
.meas tran output_min_v param='min(min(x1p_min_v, x1n_min_v), min(x2p_min_v, x2n_min_v))'
.meas tran output_max_v param='max(max(x1p_max_v, x1n_max_v), max(x2p_max_v, x2n_max_v))'

* RESET STATE
* The first decision after the release reaches bs 1.5 periods later, so a first 1 makes bs rise
* within 2 periods of the release.
.save v(xdut.rst)
.meas tran t_release when v(xdut.rst)={vdd / 2} fall=1
.meas tran x2p_release_v find v(xdut.x2p) when v(xdut.rst)={vdd / 2} fall=1
.meas tran x2n_release_v find v(xdut.x2n) when v(xdut.rst)={vdd / 2} fall=1
.meas tran x2_release_mv param='abs(x2p_release_v - x2n_release_v) * 1000'
.meas tran t_first_one when v(bs)={vdd / 2} rise=1
.meas tran first_decision_one param='t_first_one > t_release && t_first_one - t_release < 2 * tclk ? 1 : 0'

.control
set num_threads=1
save v(clk) v(bs) v(xdut.dq) v(inp) v(inn) v(vref) v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vvdd) i(vvref)
run
set wr_singlescale
set wr_vecnames
wrdata adc_wave.txt v(clk) v(bs) v(inp)-v(inn) v(vref) v(vdd) v(xdut.dq) v(xdut.x1p)-v(xdut.x1n) v(xdut.x2p)-v(xdut.x2n)
* the analysis ran above, so quit before batch mode runs the .tran line a second time
quit
.endc
.end
