cupfir comp_offset: comparator input offset and memory of its last decision, by a binary search

* SCHEDULE
* Every group of four decisions is a prime 10 mV above probe A, probe A, a prime 10 mV below probe B,
* and probe B. After each probe decision the bench moves that probe by the group's step against the
* decision and halves the step, so probe A converges on the threshold after a 1 and probe B on the
* threshold after a 0. 10 groups reach a step of 31 uV from a range of +-32 mV.
.param mode = 1
.param tclk = {mode > 0.5 ? 78.125n : 312.5n}
.param groups = 10
.param first_step = 16m
.param prime = 10m
.param tstop = {(4 * groups + 1) * tclk}
.func cycle(t) {floor((t - tclk / 4) / tclk)}
.func phase(c) {c - 4 * floor(c / 4)}

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vrst rst_n 0 pwl(0 0 1n 0 1.1n {vdd})
vclk clk_src 0 pulse(0 {vdd} {tclk / 2} 100p 100p {tclk / 2 - 100p} {tclk})
rclk clk_src clk 50
vperiod period 0 {tclk}
vgroups group_count 0 {groups}

* PROBE HOLDS
* Each hold integrates a current pulse of one eighth of a period, timed after its probe's decision,
* so it steps by the group's step. The post script reads the probe at the comparator input, so an
* error of the step moves the search but not the threshold that it reports.
vwindow_a window_a 0 pulse(0 1 {tclk / 2 + tclk + tclk / 8} 1n 1n {tclk / 4 - 1n} {4 * tclk})
vwindow_b window_b 0 pulse(0 1 {tclk / 2 + 3 * tclk + tclk / 8} 1n 1n {tclk / 4 - 1n} {4 * tclk})
bhold_a 0 hold_a i = 'v(window_a) * (v(d) > vdd / 2 ? -1 : 1) * first_step * pow(2, -floor(cycle(time) / 4)) / (tclk / 4)'
bhold_b 0 hold_b i = 'v(window_b) * (v(d) > vdd / 2 ? -1 : 1) * first_step * pow(2, -floor(cycle(time) / 4)) / (tclk / 4)'
chold_a hold_a 0 1
chold_b hold_b 0 1
rhold_a hold_a 0 1e12
rhold_b hold_b 0 1e12

* INPUTS
* The difference changes a quarter period before each rising edge, where a breakpoint is placed, and
* settles through the second OTA's output impedance, as in comp_delay.
vbreak break 0 pulse(0 1 {tclk / 4} 1p 1p {tclk / 2} {tclk})
bdiff diff 0 v = 'cycle(time) < 0 ? 0 : phase(cycle(time)) == 0 ? v(hold_a) + prime : phase(cycle(time)) == 1 ? v(hold_a) : phase(cycle(time)) == 2 ? v(hold_b) - prime : v(hold_b)'
einp inp_source 0 vol = '0.4 + v(diff) / 2'
einn inn_source 0 vol = '0.4 - v(diff) / 2'
rsource_p inp_source inp 2k
rsource_n inn_source inn 2k
csource_p inp 0 0.2p
csource_n inn 0 0.2p

xcomparator vdd 0 inp inn clk d qb comparator

* NEXT STAGE
* Only the main-tap flip-flop of the delay line, with its clock inverter and the wire estimate on d,
* loads the latch. The later stages do not reach the comparator and would treble the CPU time.
xclock_fall clk_fall clk vdd 0 sg13g2_inv_2
xff0 tap0 tap0b clk_fall d rst_n vdd 0 sg13g2_dfrbp_1
cwire_d d 0 20f
cwire_clk_fall clk_fall 0 15f

.tran {tclk / 100} {tstop} 0 {tclk / 40}

.control
set num_threads=1
save v(d) v(inp) v(inn) v(vdd) v(period) v(group_count)
run
wrdata comp_offset_wave.txt v(inp) v(inn) v(d) v(vdd) v(period) v(group_count)
quit
.endc
.end
