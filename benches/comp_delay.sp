comparator decision delay to the main-tap flip-flop input
.include $ROOT/spice/delay_line.spice

.param period=78.125n
.param edge1={5n + period}
.param edge2={5n + 2*period}
.param edge3={5n + 3*period}
.param edge4={5n + 4*period}
.param lead=20n

* SUPPLIES
* The comparator has its own source so that its current can be read alone.
vsupply vdd 0 {vdd}
vcomparator vdd_comparator 0 {vdd}
vrst rst_n 0 pwl(0 0 1n 0 1.1n {vdd})

* CLOCK
* A pulse width computed as period/2 - 100p stalls the timestep at the falling edge, so it is given
* as a number.
vclock clk_source 0 pulse(0 {vdd} 5n 100p 100p 38.9n {period})
xclock_buffer clk clk_source vdd 0 sg13g2_buf_4
cwire_clk clk 0 20f

* INPUTS
* Each decision follows an opposite one, so the latch must flip every cycle. The inputs step
* 20 ns before the edge and settle through the second OTA's output impedance.
vinp inp_source 0 pwl(0 0.3995
+ {edge1 - lead} 0.3995 {edge1 - lead + 1n} 0.4005
+ {edge2 - lead} 0.4005 {edge2 - lead + 1n} 0.3995
+ {edge3 - lead} 0.3995 {edge3 - lead + 1n} 0.45
+ {edge4 - lead} 0.45 {edge4 - lead + 1n} 0.35)
vinn inn_source 0 pwl(0 0.4005
+ {edge1 - lead} 0.4005 {edge1 - lead + 1n} 0.3995
+ {edge2 - lead} 0.3995 {edge2 - lead + 1n} 0.4005
+ {edge3 - lead} 0.4005 {edge3 - lead + 1n} 0.35
+ {edge4 - lead} 0.35 {edge4 - lead + 1n} 0.45)
rsource_p inp_source inp 2k
rsource_n inn_source inn 2k
csource_p inp 0 0.2p
csource_n inn 0 0.2p

* DEVICE UNDER TEST
xcomparator vdd_comparator 0 inp inn clk d qb comparator
xdelay_line vdd 0 clk rst_n d q0 q0b q1 q1b q2 q2b q3 q3b delay_line

* DAC DRIVER GATES
* Gate loads of the unit drivers on each tap line: 5 units on q0, 4 on q1, 2 on q2, 1 on q3.
xload_q0_p vdd q0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=5 ad=0.8p as=1.4p pd=6.4u ps=10u
xload_q0_n 0 q0 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=5 ad=0.6p as=1.2p pd=4.6u ps=9.2u
xload_q0b_p vdd q0b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=5 ad=0.8p as=1.4p pd=6.4u ps=10u
xload_q0b_n 0 q0b 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=5 ad=0.6p as=1.2p pd=4.6u ps=9.2u
xload_q1_p vdd q1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=4 ad=0.8p as=1.4p pd=6.4u ps=10u
xload_q1_n 0 q1 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=4 ad=0.6p as=1.2p pd=4.6u ps=9.2u
xload_q1b_p vdd q1b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=4 ad=0.8p as=1.4p pd=6.4u ps=10u
xload_q1b_n 0 q1b 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=4 ad=0.6p as=1.2p pd=4.6u ps=9.2u
xload_q2_p vdd q2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=2 ad=0.8p as=1.4p pd=6.4u ps=10u
xload_q2_n 0 q2 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u
xload_q2b_p vdd q2b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=2 ad=0.8p as=1.4p pd=6.4u ps=10u
xload_q2b_n 0 q2b 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=2 ad=0.6p as=1.2p pd=4.6u ps=9.2u
xload_q3_p vdd q3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1 ad=0.8p as=1.4p pd=6.4u ps=10u
xload_q3_n 0 q3 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ad=0.6p as=1.2p pd=4.6u ps=9.2u
xload_q3b_p vdd q3b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1 ad=0.8p as=1.4p pd=6.4u ps=10u
xload_q3b_n 0 q3b 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ad=0.6p as=1.2p pd=4.6u ps=9.2u

.control
set num_threads=1
save v(clk) v(d) v(qb) v(inp) v(inn) v(q0) v(q0b) v(q1) v(q3) v(vdd) i(vcomparator)
tran 5p 350n

* THRESHOLDS
let period = 78.125n
let supply = v(vdd)[0]
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply
let start1 = 5n + period - 1n
let start2 = 5n + 2*period - 1n
let start3 = 5n + 3*period - 1n
let start4 = 5n + 4*period - 1n

* DECISIONS
* The sentinels catch a failed measurement, which would otherwise keep an old value.
let rise_1mv = -1
let fall_1mv = -1
let rise_100mv = -1
let fall_100mv = -1
meas tran rise_1mv trig v(clk) val=$&half td=$&start1 rise=1 targ v(d) val=$&high td=$&start1 rise=1
meas tran fall_1mv trig v(clk) val=$&half td=$&start2 rise=1 targ v(d) val=$&low td=$&start2 fall=1
meas tran rise_100mv trig v(clk) val=$&half td=$&start3 rise=1 targ v(d) val=$&high td=$&start3 rise=1
meas tran fall_100mv trig v(clk) val=$&half td=$&start4 rise=1 targ v(d) val=$&low td=$&start4 fall=1

* COMPARATOR POWER
let comparator_current = 1
meas tran comparator_current avg i(vcomparator) from=$&start1 to=$&start3
let power_uw = -1e6*supply*comparator_current

* KICKBACK
let settled = start1 + 15n
let input_difference = v(inp) - v(inn)
meas tran kick_max max input_difference from=$&start1 to=$&settled
meas tran kick_min min input_difference from=$&start1 to=$&settled
let kickback_mv = 1e3*(kick_max - kick_min)

* FIGURES
* A delay over half a period means the decision was wrong or missed the sampling edge.
let limit = period/2
let delay_1mv = rise_1mv
if fall_1mv > rise_1mv
  let delay_1mv = fall_1mv
end
let delay_fast = rise_100mv
if fall_100mv > rise_100mv
  let delay_fast = fall_100mv
end
let worst_1mv = 1e9*delay_1mv
let worst_100mv = 1e9*delay_fast
if rise_1mv < 0 or fall_1mv < 0 or delay_1mv > limit
  echo "error: 1 mV decision not measured"
else
  echo "delay_ns = $&worst_1mv"
end
if rise_100mv < 0 or fall_100mv < 0 or delay_fast > limit
  echo "error: 100 mV decision not measured"
else
  echo "delay_100mv_ns = $&worst_100mv"
end
if comparator_current > 0
  echo "error: comparator current not measured"
else
  echo "comparator_power_uw = $&power_uw"
end
echo "kickback_mv = $&kickback_mv"
.endc

.end
