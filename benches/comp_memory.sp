comparator memory: the input that repeats a decision, after a 1 and after a 0
.include $ROOT/spice/delay_line.spice

* Each group of four cycles gives +10 mV, +delta, -10 mV, -delta, with delta rising by 0.05 mV a
* group from -1 mV to 1.5 mV. The smallest delta that repeats the 1, and the smallest that repeats
* the 0, are the thresholds after each decision: their mean is the memory (positive where the
* comparator leans to the other decision) and half their difference the offset.
.param tclk = {mode > 0.5 ? 78.125n : 312.5n}
.param groups = 51
.param first = -1m
.param increment = 0.05m
.param tstop = {(4 * groups + 1) * tclk}

* SUPPLY AND CLOCK, AS IN THE COMP_DELAY TESTBENCH
vsupply vdd 0 {vdd}
vrst rst_n 0 pwl(0 0 1n 0 1.1n {vdd})
vclk clk_src 0 pulse(0 {vdd} {tclk / 2} 100p 100p {tclk / 2 - 100p} {tclk})
rclk clk_src clk 50
* the period as a node, for the measurements below
vperiod period 0 {tclk}

* INPUTS
* The difference changes a quarter period before each rising edge and settles through the second
* OTA's output impedance, as in comp_delay.
bdiff diff 0 v = 'cycle(time) < 0 ? 0 : level(cycle(time))'
.func cycle(t) {floor((t - tclk / 4) / tclk)}
.func level(c) {(c - 4 * floor(c / 4) < 2 ? 1 : -1) * ((c - 4 * floor(c / 4)) == 0 || (c - 4 * floor(c / 4)) == 2 ? 10m : first + increment * floor(c / 4))}
einp inp_source 0 vol = '0.4 + v(diff) / 2'
einn inn_source 0 vol = '0.4 - v(diff) / 2'
rsource_p inp_source inp 2k
rsource_n inn_source inn 2k
csource_p inp 0 0.2p
csource_n inn 0 0.2p

xcomparator vdd 0 inp inn clk d qb comparator
xdelay_line vdd 0 clk rst_n d q0 q0b q1 q1b q2 q2b q3 q3b delay_line

* The integration settings of the adc bench; a run at a largest step of 20 ps gave the same
* decisions at 0.3 mV and below.
.option reltol=1e-3 method=trap
.tran {tclk / 100} {tstop} 0 {tclk / 40}

.control
set num_threads=1
save v(d) v(inp) v(inn) v(vdd) v(period)
run
* the schedule of the .param lines
let supply = v(vdd)[0]
let period = v(period)[0]
let groups = 51
let first = -1m
let step = 0.05m
let after_one = 0
let after_zero = 0
let found_one = 0
let found_zero = 0
let group = 0
while group < groups
  let delta = first + step * group
  * the decision on +delta after a 1, and on -delta after a 0, just before the flip-flop takes it
  let t_one = (4 * group + 1) * period + period - 2n
  let t_zero = (4 * group + 3) * period + period - 2n
  meas tran d_one find v(d) at=$&t_one
  meas tran d_zero find v(d) at=$&t_zero
  if found_one = 0 and d_one > supply / 2
    let after_one = delta
    let found_one = group + 1
  end
  if found_zero = 0 and d_zero < supply / 2
    let after_zero = delta
    let found_zero = group + 1
  end
  let group = group + 1
end
* a threshold at the first delta lies below the sweep, and a missing one above it
if found_one < 2 or found_zero < 2
  echo "error: a threshold was not found between -1 and 1.5 mV"
else
  let memory = 1e3 * (after_one + after_zero) / 2
  let offset = 1e3 * (after_one - after_zero) / 2
  let one_mv = 1e3 * after_one
  let zero_mv = 1e3 * after_zero
  echo "repeat_one_mv = $&one_mv"
  echo "repeat_zero_mv = $&zero_mv"
  echo "memory_mv = $&memory"
  echo "offset_mv = $&offset"
end
.endc
.end
