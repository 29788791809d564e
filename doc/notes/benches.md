# Testbench notes

## Tap data flipped at the wrong time

The first fir_taps testbench drove each tap's data from a behavioural source with the flip time
written inline as `u(time - {tstart + 2 * window})`. ngspice pastes the value of each brace into the
expression without parentheses, so the source read `time - 200n + 234n` and the tap was already
flipped at the operating point. The static code was then unbalanced by two units and the first ratios
were wrong. Flip times are now named parameters (`tflip0` to `tflip3`), and each flip is a 100 ps ramp
rather than a step, which also cured a time-step failure in one mismatch sample.

## Operating points that ran away

The tap ratios were first read from the DC servo's output at five static codes. In one mismatch
sample out of twenty the operating-point search settled on a solution with the servo at -2.8 kV, and
in another the servo moved the wrong way for one code. The servo output is now clamped to the input
range, as a real one is, and the ratios come from the slope of x1 after each tap flips in the
transient, which is C1 times the current into the virtual ground, so C1 cancels in each ratio. One
operating point is left, for the OTA1 output levels.

## No balanced static code

With taps of 3, 3, 3 and 1 units no static code carries zero differential DAC current, because no
subset of the taps makes half of ten units. The offset testbench first read 160 mV, which was the
DAC's share of code 1 0 1 0. It now takes the mean servo output over a code and its complement, in
which the nominal DAC currents cancel. The other int1 testbenches let the servo carry the net DAC
current (160 mV at the input) and hold the outputs at mid-rail.

## The adc transient ran twice

The adc testbench held its transient as a `.tran` line with `.meas` lines, and ran it from the
control block. In batch mode ngspice runs the control block first and then the netlist's analyses, so
every run simulated the whole transient twice, and the first runs hit the 60-minute time-out. The
control block now ends with `quit` after writing its data. The tolerance of the adc testbench was
also relaxed to reltol = 1e-3. In a 46-cycle comparison at typ in fast mode, the run at 1e-3
finished both passes (7.2 us) in 193 s, while the run at 1e-4 had covered 0.74 us in the same time.

## Time step too small in slow mode

With reltol = 1e-3 the slow-mode run at typ stopped at 140 us with "timestep too small" at node vdd,
which had only its 0.5 ohm source resistance. The testbench now decouples vdd with 1 nF and vref
with 100 pF, as a board would.

The decoupling did not cure it: the slow-mode run at typ stopped again at 146 us. Of three runs
from the same deck, reltol = 5e-4 with gear and reltol = 1e-3 with a five times smaller largest step
were both slower and were stopped before they reached 146 us, and reltol = 1e-3 with the trapezoidal rule ran through in about 15 minutes
(dc_error_pct 0.022, power 0.376 mW, typ, slow mode, schematic). The adc testbench now uses the
trapezoidal rule at reltol = 1e-3; the other testbenches keep gear at 1e-4.

At the slow and fast corners the adc transient still stops with "timestep too small" at node vdd,
at times that depend on the corner, the mode and the settings (1.3 us to 146 us into the run). We tried gear and the
trapezoidal rule at reltol = 1e-3, itl4 = 100 with the trapezoidal rule, and a sine clock squared by
a kit buffer in place of the pulse source; none ran through at those corners, and the last two
stopped earlier. The cause, the kit's gate-current model, and the check that stands in at those
corners are in the notes on transient stops.

## Loop benches

loop_ac, loop_pulse and adc_sine measure the loop for the tap script and are run by `make blocks`
and `make sine`, outside CI and outside signoff, at typ.

The first loop_pulse run kept int1's DC servo. Its integrator wound up to the clamp at the operating
point, where rst holds x1 at zero and the servo integrates the OTA's offset, so after the release the
input carried a full-scale DC and int1 ran into the rail. The alternating decisions carry no mean
current, so the bench now ties the inputs to the common mode through the bench's 100 ohm and starts
with the integrators reset for eight cycles.

Gear with the KLU solver aborted loop_pulse after about 100 time points without a message, on
either set of sg13_lv cards. Gear with the default solver and the trapezoidal rule with KLU both ran
through. loop_pulse and adc_sine therefore use the trapezoidal rule at reltol = 1e-3, as the adc
bench does, with KLU. On a 52-cycle cut of the adc deck at typ in fast mode, KLU took the same 4117
time points and printed the same figures as the default solver, in 93 s against 147 s.

## Comparator memory

comp_memory gives the comparator a 10 mV decision and then a small input of the same sign, in 0.05
mV steps from -1 to 1.5 mV, and reads the smallest input that repeats the decision, after a 1 and
after a 0. `make comp-memory` runs it at every corner and mode on the kit's cards, outside CI and
outside signoff. Its 205 decisions are fewer than the 473 after which the comparator alone first
stopped on those cards (transient stop notes), and all six runs went through. The figures are in the
loop tuning notes, for the model's comparator. The deck reads the period from a source that carries
it as a voltage, because the control block cannot read a parameter.
