* INTEGRATION AND EDGE MARKS OF THE WHOLE-MODULATOR BENCHES
* At the largest step (T/40) the trapezoidal rule grows the latch's unstable mode by a factor near 1
* a step instead of e^(step/tau), so a decision that starts close to balance hangs for tens of ns in
* the simulation, and in slow mode ngspice at times misses the pulse source's breakpoint at the end
* of the clock's rising ramp, so that the whole edge falls inside one step (transient stop notes).
* This source drives only its own resistor. It marks the start and the end of each rising ramp and
* the end of each falling one, and at its breakpoints 1 to 5 ns after the rising edge ngspice takes a
* first-order step of a tenth of the last step or of the next gap, which damps the ringing. In a
* 60-cycle cut at typ the steps from 1 to 5 ns stayed at 0.53 ns or less, against 2.35 ns without
* it, and a 700-cycle cut in slow mode stepped over none of its rising edges, against 57.
vregen regen 0 pwl(0 0 100p 0 {tclk / 2} 0 {tclk / 2 + 100p} 0 {tclk / 2 + 1n} 0 {tclk / 2 + 2n} 0
+ {tclk / 2 + 3n} 0 {tclk / 2 + 4n} 0 {tclk / 2 + 5n} 0 {tclk} 0) r=0
rregen regen 0 1k

* The kit's model does not run reliably through any setting (transient stop notes). The
* trapezoidal rule at 1e-3 runs over twice as fast as gear at 1e-4, and KLU gives the same points
* as the default sparse solver in about two thirds of the time.
.option reltol=1e-3 method=trap klu
