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
