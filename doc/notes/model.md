# Real-number model of the modulator

model/cupfir_model.sv is a real-number model of the whole modulator for Icarus (`iverilog -g2012`):
both integrators in the form that the loop tuning fitted to loop_ac, the four FIR taps and the
compensation tap with their edges and settling, the comparator, the delay line, the reset release
and the overload detector. Each effect is a parameter read from a plusarg at time 0, and with none
given the model is the ideal loop with the built taps. cupfir.model runs it and reads SNDR. The
decimator bench instantiates the same module.

| Port | Direction | Function |
|---|---|---|
| clk | input | 12.8 or 3.2 MHz; the loop decides on the rising edge |
| rst_n | input | clears the loop; the loop is released on a falling edge 16 periods after rst_n rises, as in the circuit |
| mode | input | 1 fast, 0 slow; sets the nominal period that the block terms refer to |
| trim[2:0] | input | capacitor bank code, 3 nominal |
| vin | input, real | differential input in V, full scale 0.8 V |
| bs | output | the bit from the delay line's q1, changing edge_f1 after the rising edge; 0 in reset |

## Equations

The model uses the normalisation of cupfir.ctloop: the input u = vin / vref and the tap currents in
full-scale units, time in nominal clock periods (78.125 ns fast, 312.5 ns slow). The block terms of
cupfir.blocks therefore go in as fitted, and a bench clock off its nominal period keeps the physical
time constants.

    x1 = g1 / (s + p1) * (1 + c1 s + d1 s^2) / (1 + a1 s + b1 s^2) * e1,    e1 = u - sum f_k c_k + e1_error
    y  = (g2 / (s + p2) + theta theta_gain) * (1 + c2 s + d2 s^2) / (1 + a2 s + b2 s^2) * e2,
         e2 = x1 - kc c_kc + e2_error

Each integrator is an integrator with its leak followed by its pole pair, whose output adds the
zeros. Rz puts theta e2 ahead of int2's pole pair, so the compensation tap reaches y directly, as in
ctloop. Each tap current is c_k = d_k + l_k: its drive d_k is +1 or -1 from its flip-flop and
switches edge_k periods after the launching clock edge (f0 and kc from q0 and f2 from q2 on the
falling edge, f1 from q1 and f3 from q3 on the rising edge), and its lag l_k restarts at each switch
and decays with tau_k.

The trim code scales both integrators, because the same pins set both banks: g1 and g2 are
multiplied by rc_gain C(fit_code) / C(trim). C is 13 units plus 1, 2 and 4 for the code bits in fast
mode and four times that in slow mode (39 more fixed units and 3, 6 and 12 for the bits), as
cells/capbank.sch is built. theta is not trimmed: the direct term is Rz / R2 whatever C2 is.

Each OTA's virtual-ground error v comes from its table against its output current a side and its
differential output voltage:

| OTA | Output current a side | Output voltage | Change of the integrator's input |
|---|---|---|---|
| OTA1 | vref / (2 rin) (e1 + k2 x1), the feedback and R2 | vref k1 x1 | -(1 + sum f_k) v / vref |
| OTA2 | vref / (2 rin) k2 e2 | vref k1 k2 y | -(1 + kc k1) v / (vref k1) |

The last column is the change of the current in every resistor on that virtual ground (Rin and the
FIR units, or R2 and the kc units) in full-scale units. A current beyond ota1_imax or ota2_imax is
held at the limit, which is the current that reaches the integrator while the OTA slews. The error
at the output itself is left out: at x1 it is shaped by int2 and the loop, and at x2 by the whole
loop.

The comparator decides 1 where vref k1 k2 y is at least comp_offset + comp_memory after a 1, or
comp_offset - comp_memory after a 0. Its decision comes comp_delay after the rising edge, plus
comp_regen ln(comp_overdrive / |overdrive|) below comp_overdrive. A decision later than the falling
edge misses the main-tap flip-flop, which then takes the comparator's previous output, and the run
counts it.

The reset and overload logic follow the gates of spice/overload.spice. rst_n clears the delay line
and both integrators and leaves the overload stage set, so the loop is released on the falling edge
16 periods after rst_n and decides first on the rising edge after that. The detector counts falling
edges while bs and q3 agree; 17 equal values of bs clear the loop for 17 periods.

Noise is a white Gaussian source at the input with the one-sided density noise_density, held over
each step (standard deviation noise_density / sqrt(2 h)). Jitter moves each clock edge by a Gaussian
time, and the charge of the taps that the edge launches, drive change times shift, goes into the
integrators at once, which holds to first order in the jitter. Both come from xorshift64* started by
splitmix64 from the plusarg seed, so a run repeats exactly.

## Time step

Between two tap switches the loop equations are linear, with the drives held and the input a ramp.
The model builds the matrix M of the equations from its rates block, one unit state at a time, and
advances each step by exp(M h). A switch inside a step adds its drive change times exp(M (h - o))
applied to a unit drive step with its lag at -1, where o is the switch's place in the step. Both are
exact, so the linear loop is exact at any step count. exp(M h) is a Taylor series of the scaled
matrix, squared back, computed at the first edge of each half-period length and kept in four slots.
Spans are rounded to 0.1 ps, so that a bench clock with rounded edges reuses them.

Only the OTA errors need a finer step. They are evaluated at the middle of each step, or, on a step
with a tap switch, at the middle of the parts before and after the first switch, weighted by their
lengths, with the states taken linear across the step. A linear run takes one step a half period,
and a run with an OTA table or current limit eight steps a period; +steps sets another count.

We chose this over a classic fourth-order Runge-Kutta step after a first version of that kind. Icarus
spends about 75 ns on each real operation and 0.4 us on each loop iteration here, and that version
took 9 s for 4396 periods at 32 steps a period, over a minute for a record.

The count for the OTA errors comes from runs with the decisions of a 128-step run forced, fast mode,
ideal blocks, 2048 samples at -6 dBFS. The table was a test case, 5e-4 v_out^3 + 5.1e9 i_out^3 (V, A)
on a grid of 25 by 25, and it moved y by up to 0.55 against no table over the run. A current limit of
20 uA moved y by up to 18.9.

| Steps a period | Table: largest error in y | Limit of 20 uA: largest error in y |
|---|---|---|
| 4 | 1.7e-3 | 1.16 |
| 8 | 1.4e-4 | 0.22 |
| 16 | 7.2e-5 | 0.029 |
| 32 | 1.4e-5 | 0.014 |

With the decisions forced, the loop is open and any error is integrated twice over the whole run,
so these figures bound what a closed loop sees. At eight steps the table's error is 3e-4 of its
effect and the limit's 1.2%. The closed loop with the limit read 69.87, 67.98, 69.38 and 70.14 dB at
4, 8, 16 and 32 steps, which is the scatter of one record.

Run times, on the 8-core machine shared with other work, for 2^15 samples and 300 periods before them:

| Run | Time |
|---|---|
| ideal loop, either mode (cupfir.model run) | 4.4 to 4.7 s |
| blocks before the cure, two steps a period | 4.3 to 4.4 s |
| with an OTA table, eight steps a period | 17.5 s |

## Parameters

The parameter file of cupfir.model (its module docstring gives the schema and defaults) holds the
same names as the plusargs. Block terms are in the units of cupfir.ctloop, all others in SI units.

| Parameter | Unit | Source |
|---|---|---|
| g1 p1 c1 d1 a1 b1, g2 p2 c2 d2 a2 b2, theta_gain | periods | cupfir.blocks's fit of loop_ac at the corner and mode |
| fit_code | code | the trim code of those runs, 3 |
| edge_f0 .. edge_f3, edge_kc | periods | the tap edges of loop_pulse (cupfir.blocks) |
| tau_f0 .. tau_f3, tau_kc | periods | the unit's settling, cupfir.taps.unit_settling over T; cupfir.taps.read_blocks puts it on kc alone, because int1's fit already holds the FIR units' settling through Rin |
| fir0 .. fir3, kc, theta | | the build (build/taps.json, built, per mode) |
| k1, k2 | | the build (components) |
| vref, rin | V, ohm | 0.8 V and 30 kOhm |
| rc_gain | | cupfir.taps.rc_gain at a corner, where typ blocks stand for it |
| ota1_table, ota2_table | A, V, V | not measured yet |
| ota1_imax, ota2_imax | A a side | not measured yet |
| comp_offset, comp_memory | V | comp_memory (`make comp-memory`) at the corner and mode |
| comp_delay | s | comp_delay; comp_regen and comp_overdrive are not measured |
| noise_density | V/rtHz | int1_noise: the square root of the in-band noise over the band |
| jitter | s rms | not measured |

int1_noise is dominated by OTA1's flicker noise, so a white density with the same in-band power
keeps the total and not its shape (for example 1.02e-9 V^2 over 100 kHz at typ in fast mode is
101 nV/rtHz). int2's noise, referred to the input, is divided by int1's gain in the band, and the
comparator's by both integrators', so neither is added.

## Driver

`python3 -m cupfir.model run --params P.json --mode 1` compiles the model and its testbench
(model/cupfir_model_tb.sv) into the run folder, runs a sine of 0.5 of full scale (-6 dBFS) on bin 37
of 2^15 samples after 300 periods, and prints sndr_db with the harmonics of a Hann window in the band
of OSR 64 (cupfir.sine). cupfir.model.run returns the bits, and the trace of every decision (time,
bit, y, x1) where asked; cupfir.model.pooled sums signal and in-band noise over several records, as
the tap script's pooled estimator does, two runs at a time. The testbench sets vin an eighth of a
period ahead of each clock edge, because the model reads vin at both clock edges and takes it as
linear in between.

## Tests

tests/test_model.py, each figure from the runs above:

- The ideal model reads 69.21 dB (fast) and 71.60 dB (slow) at -6 dBFS on bin 37, below the 73.2 dB
  of equation 1.9 of Higher-order Delta-Sigma Modulators and ABCD Matrix Modeling (Section 1.1).
- Bit for bit with ctloop: with the blocks before the cure, the test runs cupfir.ctloop's equations
  from the model's start (the release half a period before the first decision, every tap at -1, the
  input linear between clock edges, as the model takes it) and compares every decision and every y.
  ctloop.simulate itself starts from no drive at all, which no run of the circuit does, so its
  bits part from the model's at once. Over 2^15 samples every decision agreed in both modes, and y
  agreed within 6.7e-8 (fast) and 2.4e-7 (slow), while the smallest |y| was 4.7e-5 and 1.7e-4. The
  test takes 2^14 samples.
- The sampled pulse response with the blocks before the cure agrees with cupfir.ctloop.pulse_rows
  within 1e-9, and its numerator with the circuit's loop_pulse within 0.06 (fast: 1.973, -1.424,
  0.665, -0.265 against 1.992, -1.459, 0.695, -0.273).
- R4.3: the model with the blocks before the cure, the unit's settling on all five taps as the notes'
  rows had it, by the notes' estimator (eight bins, two phases, 2^15 samples, Blackman-Harris, pooled):

| Mode | Ideal with the units' settling, model | Blocks before the cure, model | Loss, model | Loss, loop tuning notes |
|---|---|---|---|---|
| fast | 69.99 dB | 69.26 dB | 0.73 dB | 1.16 dB |
| slow | 70.45 dB | 70.21 dB | 0.24 dB | 0.07 dB |

  The test runs only the circuit's side and takes the notes' ideal figure, because the model is that
  loop bit for bit. The estimator itself scatters by about 0.5 dB: ctloop on four phases of the same
  eight bins gives 69.95 to 70.45 dB (ideal) and 68.60 to 69.32 dB (before the cure) in fast mode.
- Clock jitter: the shift of each edge times the drive changes that it launches is a white input
  error, so the SNDR follows from the bitstream's own changes. At 200 and 400 ps rms (fast mode,
  2^15 samples) the model read 64.13 and 59.24 dB against 64.11 and 59.25 dB from that sum; the test
  takes 400 ps within 1 dB, since the band's 252 bins read a white noise within about 0.3 dB.
- Input noise: 2 uV/rtHz gave 52.63 dB against 52.97 dB from the density, the band and the ideal
  loop's 69 dB; the test allows 1 dB.
- The trim code, the comparator's threshold, a flat OTA1 error (an input offset of -2 v), the current
  limit and the reset and overload sequence each have a short test.

The whole file took 95 s (2.8 CPU-minutes), 64 s of it the two R4.3 runs.

## The model bench

The `model` bench (cupfir.modelbench) runs once for each corner and mode. It simulates the blocks
from signoff's header and netlist at that corner, int1 extracted, each deck in a folder of its own,
and reads nothing from any other bench.

| Block run | Deck | Parameters |
|---|---|---|
| integrators in their own network | loop_ac | g, p, c, d, a, b of both, theta_gain |
| delay line and tap drivers, loaded as in the modulator | tap_edges | edge_f0 to edge_f3, edge_kc |
| tap currents into the virtual ground | fir_taps | fir1 to fir3 against fir0 |
| comparator at 1 mV and 100 mV | comp_delay at 20 ps steps | comp_delay, comp_regen |
| comparator threshold after a 1 and after a 0 | comp_memory | comp_memory, comp_offset |
| int1 noise over the band (estimate from .noise) | int1_noise | noise_density |
| OTA1 and OTA2 against output current and voltage | ota_table | ota1_table, ota2_table |

The OTA tables come from one transient: a relay on each integrator's output turns its DAC at
+-0.3 V, so each output ramps across its range at a current set by five input levels less the full
DAC current. The current is read from the output's slope (and R2's load for OTA1), in the model's
own measure. A period after each DAC turn is left out, because the OTA's settling there belongs to
the fitted integrator, and the plane through the origin is taken out. tau of the FIR taps stays zero,
because fir_taps' slope settling is the integrator's own closed loop, which loop_ac already holds.

The trim procedure uses only the bitstream. A -6 dBFS tone (bin 19 of 2^14 samples) is run at all
eight codes, a parabola is fitted to in-band noise (dB) against code, and the code nearest its vertex
is taken, with the vertex's standard error from the fit. sndr_db is then read on a second tone (bin
53 of 2^15 samples, phase 1.1 rad) at the chosen code, and at code 3 for comparison. rc_code is the
code that brings the measured int1 gain nearest to design, and the states' peaks come from a 0.7
full-scale sine at the chosen code.

At typ, before the CI job, slow mode read vertex 4.42 +- 0.63, code 4, 69.47 dB against 70.08 dB at
code 3, and rc_code 3 (signoff sim's block runs, with the tables read as below). Fast mode, with the
tables read before the fix of the second failure below, read vertex 4.38 +- 0.36, code 4, 69.51 dB against
68.56 dB, and rc_code 2. A model bench run took about 4 CPU-minutes of block runs and 3 of model
runs in Icarus. The model runs now use the Verilator binary that `make build` compiles (about a
minute, once); a whole model bench run then took 171 to 340 CPU-seconds (signoff sim, all six runs
with and without the swapped-taps fault), nearly all of it block runs.

Each adc run also runs the same block set at its own corner (cupfir.agreement) and the model on the
input that the transistors saw at each clock edge, released in the same cycle. agreement_pct is the
largest difference of the two running triangular averages (128 samples) over every window after the
release. On the clean-clone run of the reduced netlist at the fast corner in fast mode it read
0.433 %FS. The same run's loop, fitted to x2 at the clock edges (cupfir.loopfit), gave 2.195,
-0.701, -0.163, 0.028 against the model's 2.186, -0.683, -0.174, 0.031.

### sndr attempts

| Attempt | How sndr_db is read | Worst of the six runs | Runs under 68 dB |
|---|---|---|---|
| 1, clean-clone CI job | one record of 2^15 (bin 53), Hann window | 67.97 dB, typ slow mode, code 4 (69.98 dB at code 3 on the same record) | 1 |
| 2, same block parameters (that job's model_params.json), model runs only | signal and noise powers of three records of 2^15 pooled (bins 53, 61, 45), Blackman-Harris window | 68.40 dB, fast corner, fast mode, code 5 | 0 |
| 3, clean-clone CI job of commit 2340424 (relay deck at a 15 ns largest step, model in Verilator) | as attempt 2 | 68.86 dB, slow corner, fast mode, code 1 (68.57 dB at code 3) | 0 |

The first attempt lost the row on one record's scatter: adjacent codes read 2 dB apart there, where
the loop tuning notes give about 0.2 dB for a code. The model bench now pools three records.

### The swapped-taps fault is not caught

tests/faults/swapped_taps.patch swaps the data lines of f1 (three units) and f3 (one unit) in the
schematic and in the layout script, so the fir_taps block run reads the swapped weights (fir1 0.100,
fir3 0.300 at typ in fast mode, against 0.300 and 0.100) and the model runs with them. It does not
fail sndr. The tap order changes the loop's pulse response, but the trim procedure then picks its
code on that loop, and the SNDR at -6 dBFS hardly moves:

| Run (signoff sim model, int1 extracted) | Without the fault: sndr_db, code | With the fault: sndr_db, code |
|---|---|---|
| typ, slow mode | 69.18 dB, 5 | 69.54 dB, 0 |
| typ, fast mode | 69.12 dB, 3 | 69.93 dB, 3 |
| slow, slow mode | 69.46 dB, 1 | 71.15 dB, 0 |
| slow, fast mode | 68.86 dB, 1 | 70.41 dB, 0 |
| fast, slow mode | 69.54 dB, 5 | 69.67 dB, 5 |
| fast, fast mode | 68.99 dB, 5 | 69.21 dB, 5 |

Attempts at a tap fault that the sndr row sees, each run on the model with the block parameters of
the three fast-mode runs above (the relay deck then still had rshunt) and only the FIR taps changed,
through the whole trim procedure:

| Attempt | FIR taps | sndr_db at typ, slow, fast corner |
|---|---|---|
| none (the design) | 0.3 0.3 0.3 0.1 | 70.05, 69.44, 69.01 dB |
| 1: f1 and f3 swapped (the patch; swapping the flip-flop outputs that time f1 and f3 gives the same taps) | 0.3 0.1 0.3 0.3 | 69.60, 69.24, 69.02 dB |
| 2: f0 and f3 swapped | 0.1 0.3 0.3 0.3 | 69.73, 69.57, 69.54 dB |
| 3: f2 and f3 swapped | 0.3 0.3 0.1 0.3 | 69.48, 69.85, 69.37 dB |

With the taps summing to one, the loop's gain at DC is kept and only its excess delay moves, which
kc and the trim code absorb within about 1 dB. No swap of two taps reaches the 68 dB limit, so the
fault stays in as a listed miss (signoff/pending) and is run in CI like the others.

### Failures met on the way

- Verilator 5.046 wrote C++ that did not compile for `name != "" ? $fopen(name, "r") : 0`. Fix: the
  two files are opened in if statements. Its lint then stopped on widths that Icarus took silently
  ({mode, trim} against an int, and an int into the 3-bit trim); both are cast now. The three
  warnings that remain are by design and waived by name (cupfir.model).
- The first agreement run read 3.99 %FS, all of it in the first 17 decisions. Cause: the model was
  released at the transistors' internal release, and then held the loop for its own 16 edges. Fix:
  the model's rst_n rises in the cycle in which the deck raises the IP's rst_n.
- At typ in slow mode the model read 50.1 dB with the OTA tables and 69.5 to 70.8 dB with any other
  single effect. Cause: one table cell near zero current held 4.7 mV, from three waveform points
  crowded around a level step, where a slope between neighbours is noise. Fix: the waves are read on
  an even grid first, and a cell needs eight samples; the cell then read 0.01 mV and the model
  70.08 dB at code 3.

## Distortion against the transistors

`make distortion` (cupfir.distortion), after `make sine`, compares the model with each mode's sine
record on the same stimulus. For each run it simulates the model bench's block runs again from that
run's own header and cells (typ, gate current off, int1 extracted), and runs the model with those
parameters on the input that the transistors saw at each clock edge, released in the same cycle,
at the nominal code. The transient is noiseless, so the model runs once without its input noise
and once with it. It prints SNDR and the second and third harmonics of the last 4096 samples for
each, and the largest difference of the running triangular averages.

The first run, with the records of `make sine` on the extracted int1 (this build; theta and kc as
fitted to the schematic), one record of 4096 samples a mode:

| typ | SNDR | HD2 | HD3 |
|---|---|---|---|
| slow mode, transistors | 68.90 dB | -82.07 dBc | -73.05 dBc |
| slow mode, model, noiseless | 70.48 dB | -83.05 dBc | -73.72 dBc |
| slow mode, model with input noise | 67.26 dB | -81.15 dBc | -74.14 dBc |
| fast mode, transistors | 70.65 dB | -80.94 dBc | -76.64 dBc |
| fast mode, model, noiseless | 70.34 dB | -84.68 dBc | -81.38 dBc |
| fast mode, model with input noise | 69.00 dB | -80.72 dBc | -81.98 dBc |

The running averages differ by 0.385 %FS at most in both modes (lag 0). In slow mode the model
carries the third harmonic that the loop tuning notes found in the record and that the ideal loop
lacks (-73.7 against -73.1 dBc; the ideal loop read -82.9 dBc on the schematic's stimulus). In fast
mode its harmonics stand 3.7 and 4.7 dB below the record's. Each figure is one record; the ideal
loop alone scatters by several dB over the start phase (loop tuning notes), so the fast-mode gap is
not yet told apart from that scatter. The sine runs took about 2 hours 20 minutes each, with a CI
job sharing the machine for the first 80 minutes.

## Not done

- The current limits (ota1_imax, ota2_imax) and the jitter have no measured values. The relay run
  reaches about 1.7 times the full-scale current, and any slewing inside that range shows in the
  tables; no bench measures jitter.
- The input is read at the clock edges, so input content near the clock frequency is not modelled.
