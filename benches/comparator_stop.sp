comparator alone, small decisions clocked at the fast-mode rate
.param period = 78.125n
.param decisions = 2000
.param tstop = {decisions * period}

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclock clk_source 0 pulse(0 {vdd} {period / 2} 100p 100p {period / 2 - 100p} {period})
rclock clk_source clk 50

* INPUTS FROM 20 KOHM AND 0.5 PF
* stimulus.spice holds vinp and vinn, written beside the deck: a differential step every cycle,
* 0.2 to 10 mV with either sign, at a fixed seed.
.include stimulus.spice
rsource_p inp_source inp 20k
rsource_n inn_source inn 20k
csource_p inp 0 0.5p
csource_n inn 0 0.5p

xcomparator vdd 0 inp inn clk q qb comparator
cload_q q 0 20f
cload_qb qb 0 20f

.option reltol=1e-3 method=gear
.tran {period / 100} {tstop} 0 {period / 40}
.control
set num_threads=1
save v(q)
run
quit
.endc
.end
