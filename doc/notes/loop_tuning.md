# Loop tuning to the measured blocks

The tap script solves the FIR and compensation taps for ideal integrators. Long transistor sine runs
at typ put the fast mode near 66 dB and the slow mode near 68.4 dB at -6 dBFS, against about 70 dB
for the ideal loop with the same taps, with the harmonics at -76 dBc or lower. This note finds what
the solve left out, and how the loop was tuned to it. Every figure here is from the schematic at
typ, and none includes device noise.

## What was measured

Three benches measure what the ideal loop assumes.

- loop_ac runs int1 and int2 in their own network on the kit's cards, loaded as in the modulator
  (R2 on x1, the comparator and the wire loads on x2), with the DAC at a static code. It gives x1
  against the input pins and x2 against x1. The tap script's form is fitted to each from the band up
  to the clock frequency: an integrator with a gain g against design, a leak p, and two zeros and
  two poles of its closed loop, plus theta for int2.
- loop_pulse runs the delay line, both DACs and both integrators, with alternating decisions from a
  source through a kit buffer, then again with one decision flipped. The difference of the two runs
  at the rising clock edges is the loop's sampled response to one decision, and the drivers of each
  tap give its edges against the clock.
- A short cut of adc_sine (384 samples after settling, fast mode) gives the loop as it runs, closed,
  by a least-squares fit of x2 at the clock edges to the decisions (cupfir.loopfit, which fits the
  long sine runs the same way).

`make blocks` runs the first two at typ in both modes and writes cupfir/measured_blocks.json, from
which the tap script refits.

## Block figures before the cure

OTA2 was then the same cell as OTA1, with a 240u/3u input pair.

| Figure | Fast mode | Slow mode |
|---|---|---|
| int1 gain against design | 0.972 | 0.979 |
| int2 gain against design | 0.986 | 0.990 |
| theta built against designed | 1.058 | 1.061 |
| x2 against x1, peak over the ideal response | 1.76 at 18.9 MHz | 1.29 at 11.2 MHz |
| tap edges after their clock edge | 0.45 to 0.47 ns | 0.45 to 0.47 ns |
| P against N skew of the tap drivers | 0.01 to 0.05 ns | 0.01 to 0.05 ns |

The sampled response of loop_pulse, taken as a numerator over (1 - z^-1)^2, against the one that the
taps were solved for (ideal blocks with the units' settling, same taps):

| | z^-1 | z^-2 | z^-3 | z^-4 |
|---|---|---|---|---|
| solved for, fast mode | 2.054 | -1.086 | 0.043 | -0.010 |
| loop_pulse, fast mode | 1.993 | -1.460 | 0.695 | -0.273 |
| loop model with the blocks of loop_ac, fast mode | 1.983 | -1.415 | 0.650 | -0.265 |
| solved for, slow mode | 2.122 | -1.196 | 0.086 | -0.012 |
| loop_pulse, slow mode | 1.964 | -1.035 | 0.054 | -0.013 |
| loop model with the blocks of loop_ac, slow mode | 1.961 | -1.020 | 0.045 | -0.012 |

The loop model with the fitted blocks agrees with the pulse run within 0.05, so it was used to take
the effects one at a time. Each row below adds one measured effect to the ideal loop (cupfir.ctloop,
SQNR over eight input bins and two phases, 2^15 samples each). These averages scatter by about
0.5 dB, so only the int2 row and the whole set stand out.

| Loop model | Fast mode | Slow mode |
|---|---|---|
| ideal, with the units' settling | 69.95 dB | 70.38 dB |
| integrator gains | 70.45 dB | 69.78 dB |
| leaks from the OTAs' DC gain | 70.22 dB | 70.79 dB |
| theta as built | 70.32 dB | 70.34 dB |
| int1 response | 70.41 dB | 70.28 dB |
| int2 response | 69.33 dB | 69.08 dB |
| tap edges | 70.50 dB | 70.25 dB |
| all of them | 68.79 dB | 70.31 dB |

The same loop run from the pulse run's numerator (cupfir.loopfit.simulate on the pulse responses kept
in tests/cases/blocks_before_cure.json) gives 68.6 dB in fast mode and 70.5 dB in slow mode,
against 70.2 dB for the target numerator.

## Cause

OTA2's input pair presents about 5 pF at int2's virtual ground, and Rz (2.3 kOhm) sits between that
node and C2. Above a few MHz C2 is a short, so Rz and the gate capacitance make a pole near 15 to
18 MHz in OTA2's feedback factor, right at its crossover. int2 then rings: x2 against x1 peaks at
1.76 over the ideal response at 19 MHz in fast mode. The compensation tap steps int2's output through
Rz half a period before each sample, and in fast mode that step has not settled at the next sample,
which puts terms at z^-3 and z^-4 into the loop that the taps cannot cancel. In slow mode the
period is four times longer and the same ringing has died out.

The int2_loop bench did not see this. It opened the loop at the OTA's gates, so the gate capacitance
sat on the driven side of the break and Rz drove only the wire load; it read 67 degrees at typ in
fast mode. int2_loop now opens the loop by double injection at int2's gate pins, which keeps the
gate load in the network (OTA notes); with OTA2's Miller resistor as it was then it read 58.29
degrees at typ in fast mode, at code 7.

The closed-loop fit of the long fast-mode run found the same detuning, larger (1.936, -1.488, 0.860,
-0.312), and a smaller part that depends on three decisions together (coefficients +0.004 on
b(n-2) b(n-3) b(n-4) and -0.003 on b(n-1) b(n-2) b(n-3)). With both, the fitted loop gives 65.7 dB
against 70.2 dB for the target. The same fit
of runs at reltol = 1e-4, and at a five times smaller largest step, gave the same terms within
0.0004, so they come from the circuit and not from the integration.

## Cure

- OTA2 is its own cell, ota2, with a 120u/1.5u input pair, a quarter of OTA1's area at the same
  W/L. The pole moves to about four times the frequency. x2 against x1 now peaks at 1.17 (fast) and
  1.04 (slow), and loop_pulse reads 1.788, -0.789, -0.046, 0.010 in fast mode and 1.964, -1.034,
  0.052, -0.012 in slow mode. OTA2's flicker noise rises by the area, but int2 is divided by int1's
  gain in the band.
- The tap script refits theta and kc to the measured blocks of both modes together, because both
  modes share the resistors (cupfir.taps.refit_measured). The FIR counts stay those chosen on the
  ideal loop. Rz moves from 2281 to 2386 Ohm and R2 from 42.8 to 44.9 kOhm.

Both modes cannot be met exactly by one set of resistors, because OTA2 is a larger share of the
period in fast mode. The joint residual of the refit is 0.245.

## Sine runs on transistors

`make sine` runs the whole modulator at typ with a -6 dBFS sine on bin 9 of a 4096-sample record,
after 16 reset and 128 settling cycles, and reads SNDR in the band with a Hann window
(cupfir.sine). The runs are noiseless transients, so device noise is not in them. They use the
sg13_lv cards with the gate current off, because the kit's cards stop the transient (transient stop
notes); the other kit cards are the kit's own.

One 4096-sample record is a poor estimator: the ideal loop with the same taps gives 66.2 to 72.1 dB
for the same stimulus over 16 start phases. Each run is therefore also judged by the loop fitted to
its own decisions and x2 at the clock edges (the closed-loop fit above, with the terms in three
decisions, `python3 -m cupfir.loopfit`), averaged over eight input bins and two phases of 2^15
samples. The fit leaves out samples that miss it by more than five standard deviations, and says
how many.

| Run | Mode | SNDR of the record | ideal loop, same record | ideal loop, 16 phases | loop fitted to the run, averaged | target loop, averaged | samples left out of the fit |
|---|---|---|---|---|---|---|---|
| before the cure | fast | 69.26 dB | 70.28 dB | 66.2 to 72.1 dB, mean 69.8 | 65.7 dB | 70.2 dB | none |
| before the cure | slow | 64.07 dB | 70.28 dB | 66.2 to 72.1 dB, mean 69.8 | 69.3 dB | 70.2 dB | 44 |
| attempt 1: ota2 and the refit | fast | 60.00 dB | 66.99 dB | 67.0 to 71.8 dB, mean 69.5 | 69.6 dB | 69.8 dB | 2 |
| attempt 1: ota2 and the refit | slow | 64.00 dB | 66.99 dB | 67.0 to 71.8 dB, mean 69.5 | 69.1 dB; 70.4 dB without the cycles after the 170 stepped-over clock edges | 69.75 dB | 161; 2 besides those cycles |
| attempt 2: short steps after each rising edge | fast | running when this note was written | | | | | |
| attempt 2: short steps after each rising edge | slow | stopped unfinished for lack of time; a slow-mode cut of its deck stepped over 60 of 700 clock edges, so its record would fail the new check (below) | | | | | |
| attempt 3: edge marks, KLU, one set of theta and kc a mode | fast | 68.37 dB (hd3 -73.9 dBc) | 71.12 dB | 66.9 to 72.8 dB, mean 69.8 | 69.69 dB | 70.01 dB | none |
| attempt 3: edge marks, KLU, one set of theta and kc a mode | slow | 69.27 dB (hd3 -72.4 dBc) | 70.57 dB | 66.6 to 71.9 dB, mean 69.5 | 69.65 dB | 69.46 dB | none |
| attempt 4: the final build of the corners work | fast | 67.66 dB (hd3 -73.9 dBc) | 67.80 dB | 66.4 to 71.7 dB, mean 68.6 | 69.87 dB | 69.73 dB | none |
| attempt 4: the final build of the corners work | slow | 70.02 dB (hd3 -73.9 dBc) | 72.55 dB | 68.1 to 73.0 dB, mean 71.4 | 69.86 dB | 69.46 dB | none |

The fitted and target loops of a row share one estimator, whose own scatter is up to 0.8 dB (the
target loop reads 69.8 to 70.5 dB with different values of theta in the input path).

Before the cure the fast-mode record was a lucky one; the loop fitted to it gives 65.7 dB, as the
review's runs did. Its harmonics were at -81.1 dBc (second) and -76.6 dBc (third). The slow-mode
run found a loss that the block benches do not show: its loop is on target (1.961, -1.023, 0.034,
0.002, 69.3 dB averaged), but the third harmonic was at -68.7 dBc and the noise in the top quarter of
the band 6.5 dB above the ideal loop's. 44 samples of x2 miss the fitted loop by more than five
standard deviations, in groups of two or three, and 42 decisions went against the sign of x2 at the
edge, some at 30 mV. The slow-mode run of attempt 1 shows the same, larger, and its cause (below):
clock edges that the integration stepped over. The wave of this run is not kept, so that it had
the same cause is likely but not shown.

After the cure the fast-mode loop is on target. Its fit (1.872, -0.869, -0.043, 0.011) matches the
loop model's prediction for the refitted taps (1.887, -0.874, -0.048, 0.003), the terms in three
decisions are gone (0.0002 or less), and the residual fell from 0.0024 to 0.0003. Averaged, the fitted
loop gives 69.6 dB against 69.8 dB for the target loop with the same estimator.

The record itself reads 60.0 dB, a failure. The whole loss comes from one event: at 263.79 us x2
was 0.77 mV at the edge after a 1, the latch hung near balance (dq wobbled between 1.01 and 1.24 V
for 3 ns), and over the next 45 ns x1 and x2 left the loop's trajectory by about 40 and 60 mV, so two
samples of y are off by about 2 normalised units. Every other sample of the run fits within 0.0003.
The same deck, run again, gave the same record (60.003 dB, the same two samples
out of the fit), as a deterministic run must.

Two causes were open: the StrongARM's kickback into OTA2, whose virtual ground now has a quarter of
the gate capacitance, and the latch's slow regeneration at the deck's largest step. Scratch runs of
loop_pulse with the comparator clocked, against the same runs with its clock held, put the
kickback at 2.4 mV (fast mode) and 1.9 mV (slow mode) of differential x2 inside the cycle and below
0.1 mV at the next edge, with the comparator deciding on x2 of 3 to 30 mV. The comparator alone, on
inputs within 40 uV of its memory threshold (below), hangs for 13 to 39 ns or past the falling edge
at the deck's steps, and decides within 1.2 ns when the steps after each rising edge are kept short
(transient stop notes). The event has the signature of the second, a hang of the integration, and
the kickback is too small for the first. The 29 decisions of this run that went against the sign of x2 at the edge all came at 1.1 mV or less,
which the comparator's memory explains.

The slow-mode run of attempt 1 read 64.00 dB, with the third harmonic at -68.0 dBc and the second at
-74.6 dBc, against 66.99 dB for the ideal loop on the same stimulus. Its latest decision took 1.39
ns, so no latch hung. 98 decisions went against the sign of x2 at the edge, 70 of them on more than
2 mV and up to 43 mV, and every one of those 70 came at a rising clock edge that the integration
stepped over: at 170 of the run's 4241 rising edges one time step took the clock from below 20% to
above 80% of the supply (cupfir.bitstream.stepped_edges). At each of the 128 that went from below
0.2 V to above 1.0 V, a step landed on the start of the clock's 100 ps ramp and the next one, 0.08
to 0.12 ns long, went past its end, so the pulse source's breakpoint at the end of the ramp was
missing there and the whole edge fell inside one step. The StrongARM then switched on in one step
and decided against its input. The fast-mode run of the same attempt stepped over none of its
edges. With the rows of the fit that hold such a cycle dropped (the cycle and the seven after it, 1034 of 4158 rows), the
fitted loop reads 2.058, -1.139, 0.073, -0.017 with a residual of 0.0006, two samples besides
those miss it by five standard deviations, and it gives 70.4 dB averaged, against 69.75 dB for the
target loop (a scratch copy of cupfir.loopfit's fit with those rows left out). The loss of the
slow-mode record, its third harmonic included, is therefore most likely these wrong decisions of
the integration rather than OTA1 at its quarter bias (R2.1, which the model's distortion table must
still measure); a record on the mended deck will show it.

The sine deck kept the steps short for 5 ns after each rising edge in attempt 2, which does not
stop the clock's edges being stepped over (transient stop notes: 60 of 700 in a slow-mode cut,
against 57 without it). The breakpoint source now also marks the start and the end of each rising
ramp, which left none of 700 stepped over, and cupfir.sine fails a record in which any rising edge
was stepped over. A record of both modes on that deck is the next run, about three and a half
hours a mode; it has not been made yet.

## The comparator's memory

While the event above was sought, the comparator alone showed a memory of its last decision: after
a 1 it gives a 0 on small positive inputs, and after a 0 a 1 on small negative ones. comp_memory
(`make comp-memory`, schematic, kit's cards) measures it as the smallest input that repeats each
decision, in steps of 0.05 mV:

| Corner | Mode | a 1 repeats at or above | a 0 repeats at or below | memory | offset |
|---|---|---|---|---|---|
| typ | slow | 0.65 mV | -0.50 mV | 0.575 mV | 0.075 mV |
| typ | fast | 0.70 mV | -0.55 mV | 0.625 mV | 0.075 mV |
| slow | slow | -0.05 mV | -0.10 mV | 0.025 mV | -0.075 mV |
| slow | fast | 0.00 mV | -0.10 mV | 0.050 mV | -0.050 mV |
| fast | slow | 1.15 mV | -0.75 mV | 0.950 mV | 0.200 mV |
| fast | fast | 1.20 mV | -0.70 mV | 0.950 mV | 0.250 mV |

Memory is half the distance between the two thresholds, offset their mean. A scratch run of the
same kind (typ, fast mode, gate-current-off copy) at a largest step of 20 ps, against T/40, gave the
same decisions at 0.3 mV and below, so the memory is not made by the integration. Its cause in
the cell is not traced here. In loop units (x2 over 0.8 V times k1 k2, 19.4 mV) it is 0.03 at typ and
0.05 at the fast corner. The ideal loop with a quantiser that leans by that much to the other
decision gives 70.0 and 70.1 dB against 69.75 dB without it (averaged as above; a scratch copy of the
loop of cupfir.loopfit), so the memory does not explain a loss, but it belongs in the model.

## One set of theta and kc for each mode

The joint refit above left the fast-mode loop below its target, because OTA2 is a larger share of
the shorter period. Refitted one mode at a time on the blocks of the loop-tuning landing, the fast
mode wanted theta 0.439 and kc 2.41 and the slow mode theta 0.387 and kc 2.36, with residuals of
0.020 and 0.014 against 0.245 for the joint fit. theta differs by 12% and kc by 2%.

- Rz carries a ninth segment at its bank end, and R2 one more at its x1 end. An NMOS switch from an
  inverter on mode shorts each of them in slow mode, so the fast mode gets the larger value of both.
  kc scales with R2 against the compensation tap, while int2's own gain does not matter to a
  one-bit quantiser.
- The tap script refits each mode to its own measured loop (`cupfir.taps.refit_modes`) and builds
  the slow value from eight segments and the difference from the mode segment.
- The loop model from loop_ac predicts the pulse run within about 0.06, and the closed loop differs
  from the pulse run by about 0.04 more, so the refit aims off the loop as it runs. `make blocks`
  also runs a 384-sample cut of the sine deck in each mode and fits its loop as cupfir.loopfit fits
  the records. That numerator less the model's, at lags 1 to 4 and for the taps that the blocks were
  measured with, is taken off the target before the solve. For two builds the refit aimed off the
  pulse run's error in the same way.

The states are now scaled at the untrimmed extremes of the RC product (gains of 0.81 and 1.25,
review R3.2), which made C1 and C2 1.34 times larger. With R2 kept above 40 kOhm the
compensation tap then fell to two units, and in the fast-mode pulse run int2 stayed latched with both
outputs near 0 V for 12 cycles after reset (its common-mode loop, review R3.3), so the pulse read
0.74 where 2.0 was due. R2 may now go down to 30 kOhm, which keeps three units (R2 34.3 kOhm in fast
mode, 33.4 kOhm in slow mode).

`make blocks` and `make build` were run in turn at typ, schematic. Each row is the pulse run's
numerator for the taps of the build before it.

| Build | fast theta, kc | slow theta, kc | fast numerator | slow numerator |
|---|---|---|---|---|
| first per-mode refit | 0.438, 2.406 | 0.379, 2.363 | 2.006, -1.059, 0.030 | 2.008, -1.038, 0.012 |
| second | 0.438, 2.421 | 0.379, 2.371 | 2.016, -1.065, 0.026 | 2.016, -1.045, 0.011 |
| aimed off the pulse error | 0.424, 2.434 | 0.371, 2.370 | 1.996, -1.020, -0.003 | 1.996, -1.012, -0.005 |
| R2 switch widened to 48 um | 0.422, 2.436 | 0.370, 2.371 | 1.992, -1.011, -0.008 | 1.994, -1.007, -0.006 |
| Miller resistors of both OTAs lengthened (OTA notes) | 0.422, 2.436 | 0.370, 2.371 | 1.992, -1.010, -0.006 | 1.995, -1.007, -0.008 |
| aimed off the closed loop's error | 0.423, 2.491 | 0.374, 2.392 | 2.043, -1.057, -0.010 | 2.021, -1.037, -0.003 |
| reset that joins the outputs and virtual grounds (reset and overload notes) | 0.423, 2.497 | 0.374, 2.397 | 2.015, -1.000, -0.039 | 2.003, -1.001, -0.021 |

The build after the last row holds theta 0.4209 and 0.3704, kc 2.439 and 2.370. Both numerators are within 0.02 of
2 and -1. The pooled estimator of the tap script (eight bins, two phases, 2^15 samples) cannot
resolve the remaining difference: run as loops, the pulse numerators of the row before the last give 69.50 dB
(fast) and 69.78 dB (slow) against 70.11 and 69.59 dB for the target numerator with the same theta
in the input path, and the row before gave 69.65 against 69.78 dB and 69.65 against 69.90 dB.
With eight phases (64 records a figure) the last row gives 69.66 against 70.06 dB (fast) and 69.67
against 69.96 dB (slow). With the numerator cut after lag 4 it gives 70.22 and 70.03 dB, within
0.2 dB of the target in both modes. The rest of the loss is in the terms from lag 5 on (-0.012 and -0.006
at lag 5), which theta and kc cannot reach because the last tap ends within lag 4. Their cause in
the blocks is not traced here.

With the Miller resistors lengthened, int2's fit in fast mode first took theta_gain = -0.016 with a
zero c2 = 0.43 in its place, which gives the same response to within the fit error, and the refit
then asked for theta 0.474. The fit now holds theta within half of its designed value.

## Sine records with one set of theta and kc a mode

Attempt 3 ran `make sine` on the build with one set of theta and kc a mode (theta 0.4217 and 0.3702,
kc 2.436 and 2.371), the bank of 13 units at code 3 and the states scaled at the untrimmed corners,
before the Miller resistors were lengthened. Both runs used the sg13_lv cards with the gate current
off and the kit's other cards, the edge-marked deck with KLU, and took about 45 minutes each. No rising
edge was stepped over, and the latest decision took 1.25 ns (fast) and 1.11 ns (slow).

- Fast mode: 68.37 dB against 71.12 dB for the ideal loop on the same stimulus, third harmonic
  -73.9 dBc. The loop fitted to the run reads 1.957, -0.945, -0.043, 0.007, -0.014 with a residual
  of 0.0002 and no outliers, and gives 69.69 dB averaged against 70.01 dB for the target.
- Slow mode: 69.27 dB against 70.57 dB, third harmonic -72.4 dBc. The fitted loop reads 1.971,
  -0.969, -0.017, -0.013, -0.005 (residual 0.00016, no outliers) and gives 69.65 dB against 69.46 dB.

Neither record is within 1 dB of the ideal loop on the same stimulus (2.75 and 1.30 dB below). What
remains is not the loop's tuning: the fitted loops are within 0.3 dB of the target by the pooled
estimator. A single record cannot separate the rest from its own scatter. Run on the record's own
stimulus, the fitted fast-mode loop gives 70.08 dB, and the fitted slow-mode loop 65.25 dB with its
small terms in two and three decisions and 68.62 dB without them, while the ideal loop spreads over
about 6 dB with the start phase. The fast-mode record's third harmonic stands 5.6 dB above the ideal
loop's on the same stimulus (-79.5 dBc), and the slow-mode record's is at the ideal loop's level
(-73.3 dBc), which is a tone of the quantisation pattern. 53 (fast) and 46 (slow) decisions went
against the sign of x2 at the clock edge. The fast-mode loop fit misses the numerator target by
0.055 at z^-2, just over the 0.05 that the review asks, while the pulse run after the refit was
within 0.011, so the closed loop and the pulse run differ by about 0.04 at z^-1 and z^-2 in both
modes. The refit aims off the pulse run only. The distortion of int1 on the
model's distortion table, and the model's sndr over many records, are what can judge the remainder.

## Aimed at the closed loop

The closed-loop cut of `make blocks` on the build with the lengthened Miller resistors read 1.951,
-0.958, 0.001 (fast) and 1.968, -0.973, -0.009 (slow), close to the long records' fits above. With the
refit aimed off that error (theta 0.4235 and 0.3740, kc 2.491 and 2.392), the cut reads 1.997,
-1.001, 0.001, -0.018, -0.017 (fast) and 1.994, -1.004, -0.003, -0.005, -0.013 (slow), with residuals
of 0.0002 and 0.0001. The pulse run then missed the target by 0.057 and 0.037. After the reset was
reworked, the pulse run agrees with the loop model within 0.013 (fast) and 0.003 (slow), and the
cut reads 1.998, -1.005 (fast) and 1.999, -1.003 (slow): the pulse run releases the reset 12 cycles
before its flip, and the old reset left int2 latched at its common-mode rail for 12 cycles in the
run with two compensation units (above). That the same happened, less, with three units is likely
but was not checked.

The aim of the review, each mode's fitted loop within 0.2 dB of the target loop by the pooled
estimator, is met in slow mode on the last record and not in fast mode. The table gives the attempts by the pooled estimator with eight phases
(64 records of 2^15 samples a figure, whose own scatter is about 0.2 dB on a difference).

| Attempt | Fitted loop of | Fast mode | Slow mode |
|---|---|---|---|
| per-mode refit aimed off the pulse error | pulse run | 69.66 against 70.06 dB | 69.67 against 69.96 dB |
| the same build | 4096-sample records (attempt 3 above) | 69.31 against 70.03 dB | 69.24 against 69.91 dB |
| aimed off the closed loop's error | 384-sample cut | 69.53 against 69.96 dB | 69.43 against 70.00 dB |
| final build of the corners work, refitted to the closed loop | 4096-sample records (attempt 4 below) | 69.10 against 69.91 dB | 69.74 against 69.92 dB |

The numerators at lags 1 and 2 are now within 0.006 of 2 and -1. What is left lies at lags 4 and 5
(-0.018 and -0.017 in fast mode, -0.005 and -0.013 in slow mode), which theta and kc hardly reach,
because they act through the compensation tap half a period after each decision. The taps' own
settling and the int1 poles put terms there, but which one dominates is not traced. The pulse runs'
numerators cut after lag 4 gave 70.22 and 70.03 dB (above), within the estimator's scatter of the
target.

Attempt 4 ran `make sine` on the final build of the corners work: the lengthened Miller resistors,
OTA1's 144u/5u pair, the reworked reset and the overload detector, and theta 0.4097 and 0.3693, kc
2.571 and 2.419, refitted to the closed loop. The cards were the same as in attempt 3. Both runs
shared the machine with two CI jobs and the crossings, which stretched them to about 80 minutes. No
rising edge was stepped over, and the latest decision took 1.30 ns (fast) and 1.27 ns (slow).

- Fast mode: 67.66 dB against 67.80 dB for the ideal loop on the same stimulus, within 1 dB, with
  the third harmonic at -73.9 dBc. The fitted loop reads 2.009, -1.000, -0.007, -0.028, -0.017
  (residual 0.00026, no outliers) and gives 69.87 dB averaged against 69.73 dB for the target (two
  phases, as in the table), or 69.10 against 69.91 dB with eight phases.
- Slow mode: 70.02 dB against 72.55 dB for the ideal loop on the same stimulus, 2.5 dB below, with the
  third harmonic at -73.9 dBc. The fitted loop reads 2.000, -1.005, -0.008, -0.007, -0.013
  (residual 0.00020, no outliers) and gives 69.86 dB against 69.46 dB, or 69.74 against 69.92 dB
  with eight phases.

The numerators are within 0.01 of 2 and -1 in both modes. With eight phases the slow-mode fit is
within 0.2 dB of the target, and the fast-mode fit 0.8 dB below it, through its terms at lags 4 and
5 (-0.028 and -0.017), which theta and kc hardly reach (above). What remains of the slow-mode
record's 2.5 dB is therefore not the loop's tuning. In slow mode the record's third harmonic stands 9 dB above the ideal loop's on the same
stimulus (-82.9 dBc), while in fast mode it is at the ideal loop's level (-74.3 dBc), a tone of the
quantisation pattern. That points to a distortion in slow mode, where the OTAs run at a quarter of
their first-stage bias (review R2.1), which the loop fit, linear in the input, cannot show. The
model's distortion table and its sndr over many records are what can judge it; a single record's
own scatter (68.1 to 73.0 dB for the ideal loop over 16 phases in slow mode) is of the same size.
