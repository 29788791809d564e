cupfir whole modulator released from rst_n with a DC input already applied
.include $ROOT/build/taps.spice
.include $ROOT/spice/fir_dac.spice
.include $ROOT/spice/comp_dac.spice
.include $ROOT/spice/rin.spice
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/delay_line.spice
.include $ROOT/spice/cupfir.spice

* SCHEDULE IN CLOCK CYCLES
* rst_n rises two periods after the start and the loop runs from the release that follows 16 periods
* later. The reading window is the last 128 samples, over 50 periods after the release.
.param tclk = {mode > 0.5 ? 78.125n : 312.5n}
.param cycles_rst = 2
.param cycles_total = 200
.param tstop = {cycles_total * tclk}

* SUPPLIES ON FROM THE START, WITH BOARD DECOUPLING
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.2
cvdd vdd 0 1n
vvref vref_src 0 {vref}
rvref vref_src vref 0.2
cvref vref 0 100p
iibias vdd_bench ibias {ibias}
vbench vdd_bench 0 {vdd}

* CLOCK, CONTROLS AND TRIM CODE 3
vclk clk_src 0 pulse(0 {vdd} {tclk / 2} 500p 500p {tclk / 2 - 500p} {tclk})
rclk clk_src clk 50
vmode mode 0 {mode * vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}
vrst rst_n 0 pwl(0 0 {cycles_rst * tclk} 0 {cycles_rst * tclk + 1n} {vdd})

* DIFFERENTIAL INPUT FROM THE START, COMMON MODE 0.40 V, 100 OHM SOURCE
vind ind 0 {vref / 2 * level}
einp inp_src 0 vol = '0.4 + v(ind)'
einn inn_src 0 vol = '0.4 - v(ind)'
rinp inp_src inp 100
rinn inn_src inn 100

* NEXT STAGE: THE DECIMATOR'S INPUT FLIP-FLOP
xdut vdd 0 vref ibias clk mode trim2 trim1 trim0 rst_n inp inn bs cupfir
xsample bs_sampled bs_sampled_b clk bs vdd vdd 0 sg13g2_dfrbp_1
cbs bs 0 10f

.include $ROOT/benches/clock_marks.inc
.tran {tclk / 100} {tstop} 0 {tclk / 40}

.control
set num_threads=1
save v(clk) v(bs) v(xdut.dq) v(inp) v(inn) v(vref) v(vdd) v(xdut.rst) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
run
set wr_singlescale
set wr_vecnames
wrdata release_wave.txt v(clk) v(bs) v(inp)-v(inn) v(vref) v(vdd) v(xdut.dq) v(xdut.rst) v(xdut.x1p)-v(xdut.x1n) v(xdut.x2p)-v(xdut.x2n) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
* the analysis ran above, so quit before batch mode runs the .tran line a second time
quit
.endc
.end
