Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan.
They worked concrete cases by hand and with small numeric loop models. Each finding below is a case
that breaks the first plan, with the fix that the design carries and the test or run that covers it.
Rows marked "to come" name a part that is not built yet and stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The quantisation budget took the textbook bound with half the real one-bit step (79.2 dB
       instead of 73.2 dB at -6 dBFS). The ideal loop reaches only about 70 dB, so quantisation
       alone uses more than the whole error budget.
     - high
     - Budget from the simulated ideal loop, which leaves 4.7e-9 V^2 for all other error.
     - Tap script test: ideal SQNR at -6 dBFS below 73.2 dB, and a model test: the ideal model
       reads 69.21 dB (fast) and 71.60 dB (slow) at -6 dBFS, below the same bound.
   * - DR2
     - Taps switched straight from the SR latch carry the comparator's overdrive-dependent delay
       (tau ln(V0 / abs(x2))), 0.3 ns rms, which costs about 10 dB of SNDR.
     - high
     - Every tap, including kc, is launched by a delay-line flip-flop half a period or more after
       the decision.
     - comp_delay bench (delay at 1 mV and 100 mV), tap script tests of the retimed solve.
   * - DR3
     - C1 is OTA1's only feedback, so a DC or AC bench of int1 alone has no operating point and
       reads a saturated stage.
     - high
     - The int1 block benches close a slow PI servo outside the IP, from x1 to the input source
       through its source resistance, crossing over two decades below the band edge.
     - fir_taps, int1_psrr, offset and int1_loop print the OTA1 output levels and fail outside
       0.15 to 0.65 V.
   * - DR4
     - Megaohm tap resistors are RC lines with about 1 us of delay, which the kit model hides by
       lumping the body capacitance at the terminals.
     - high
     - Every DAC resistor is a 300 kOhm (or smaller) unit of eight separate rppd segments. The
       taps are whole numbers of identical units (3, 4, 2, 1), which also sets their ratios by
       matching.
     - Tap script test on resistor size, fir_taps settling times.
   * - DR5
     - rppd and cap_cmim spread 10% each, so the integrator gains run from 0.84 to 1.21 and the
       loop loses 2 to 3 dB or clips x2.
     - high
     - A 3-bit trim of both capacitor banks (12 fixed units plus 1, 2 and 4), states scaled at
       integrator gains of 0.97 and 1.03.
     - Tap script scaling test. The trim search in the adc and model benches is to come; the
       transistor runs use code 4 for now.
   * - DR6
     - With an absolute loop delay one tap set cannot be exact in both modes.
     - medium
     - All delays are fixed shares of the period through retiming. The built set must stay within
       0.5 dB of the exact set in both modes and at 48 and 52% duty.
     - Tap script tests.
   * - DR7
     - The noise budget left out the DAC resistors and the noise gain of 1 + sum|f| on the first
       virtual ground.
     - medium
     - OTA1 at most 35 nV/rtHz white, input devices of 60 um^2 or more, resistor noise in the
       budget.
     - An int1 .noise testbench feeding the model is to come; listed as pending with the model.
   * - DR8
     - Slow mode multiplies C1 by four while the bias falls by four, which moves OTA1's phase
       margin by 15 degrees or more.
     - medium
     - OTA compensation switches with the mode.
     - ota1_pm and ota2_pm in both modes at every corner (int1_loop, int2_loop).
   * - DR9
     - One transient per adc row would cost 186 to 301 CPU-minutes.
     - medium
     - One adc run for each corner and mode feeds every adc row, with three DC levels.
     - CI wall time and the longest run are recorded in the README.
   * - R2.1
     - In slow mode the OTA bias falls by four while Rin and the taps stay the same, so a class-A
       output stage would carry its whole quiescent current as signal and distort at 0.1%, which
       no transistor row can see.
     - high
     - The OTA's second stage keeps 40 uA a side in slow mode (60 uA in fast mode), above the
       27 uA peak that Rin and the taps draw through C1. Whether that holds distortion below
       0.1% is not shown yet.
     - The model, with each OTA's virtual-ground error against output current and voltage
       extracted at each corner and mode, is to come; listed as pending.
   * - R2.2
     - The trim code is chosen from a block simulation of RC, which a user of the chip cannot
       repeat, so a part left at code 4 can miss 68 dB.
     - high
     - The trim procedure must use only the IP's ports: sweep the eight codes with a test tone and
       keep the code with the lowest in-band noise. The model bench must pick its code the same way.
     - To come with the model bench; listed as pending.
   * - R3.1
     - At the slow and fast corners the whole-modulator transient stops with a time step too small,
       0.5 to 1.5 ns after a rising clock edge while the StrongARM regenerates, in four runs of six.
       A sine input at typ stopped at 0.74 us. The passing typical runs are luck.
     - high
     - The stops come from the kit's PSP gate-current model, which no simulator setting gets
       through. The sign-off runs keep the kit's cards, dc_track stands pending under a 'tool:'
       reason, and the unchanged adc deck on a copy of the sg13_lv cards with swigate = 0 stands in
       at the runs that stop. A comparator decision that is not at a logic level at the falling
       edge fails either run, so the copy cannot hide a metastable decision.
     - ``make gateoff`` in CI at all six corners and modes, ``make stop-repro`` (comparator alone).
       ``make sine`` runs the sine at typ on the copy; three of its runs went through.
   * - R3.8
     - Long transistor sine runs at typ, -6 dBFS, noiseless, gave about 66 dB in fast mode and
       68.4 dB in slow mode against about 70 dB for the ideal loop, with the noise near the band
       edge 3 to 5 dB above the ideal loop's.
     - high
     - Cause: OTA2's 240u/3u input pair and Rz made a pole next to OTA2's crossover, so int2 rang
       and the compensation tap's step through Rz had not settled at the next sample in fast mode
       (loop numerator 1.99, -1.46, 0.69, -0.27 against 2.05, -1.09, 0.04, -0.01 solved for). The
       same ringing made an error that depends on three decisions together. OTA2 is now its own
       cell with a 120u/1.5u pair, and the tap script refits theta and kc to the blocks measured in
       both modes. The int2_loop bench breaks the loop at the gates and cannot see this pole; a
       break that keeps the gate load belongs to R3.6.
     - ``make blocks`` (loop_ac, loop_pulse), the loop model test that reproduces the detuning from
       the blocks measured before the cure and not after it, and ``make sine`` at typ in both modes,
       recorded in the loop tuning notes. After the cure the loop fitted to the fast-mode run is on
       target (69.6 against 69.8 dB averaged, from 65.7 against 70.2 dB), but its record read 60.0
       dB because the simulated latch hung on one decision near balance at the deck's largest step;
       the comparator alone reproduces the hang, and the sine deck now keeps the steps short after
       each rising edge (transient stop notes). The slow-mode run after the cure read 64.0 dB
       (third harmonic -68.0 dBc) because the integration stepped over 170 of its rising clock
       edges, and the comparator decided against its input at 70 of them; without those cycles its
       fitted loop is on target (70.4 against 69.75 dB). The sine deck now marks each rising ramp
       with breakpoints, and cupfir.sine fails a record with a stepped-over edge. A record in each mode on a deck clear of
       both faults of the integration is still to run. Since then int2_loop measures the phase margin
       with the gate load in the network (R3.6, R4.2). On the mended deck, on the final build of the
       corners work, the records read 67.66 dB (fast) and 70.02 dB (slow), 0.13 and 2.53 dB below
       the ideal loop on the same stimulus, with no stepped-over edge; the loops fitted to them have
       numerators within 0.01 of 2 and -1, so the loss is no longer the loop's tuning. The slow-mode
       third harmonic, -73.9 dBc, stands 9 dB above the ideal loop's, which points to a distortion
       in slow mode (R2.1), and one record scatters by about 5 dB with its start phase (loop tuning
       notes). The model's distortion table and its sndr over many records are to judge the rest.
   * - R3.5
     - The bank gave 12 to 19 units (gains of 0.75 to 1.19 of nominal) while the corners' RC
       products need 0.81 to 1.25; at res and cap bcs and -40 C code 7 left a gain of 1.05.
     - medium
     - 13 fixed units plus 1, 2 and 4, with nominal at code 3 (16 units in fast mode, 64 in slow
       mode). Every corner extreme then has a code within half a unit of unity.
     - Tap script tests: the kit's rppd and cap_cmim corners at -40, 27 and 125 C each find a code
       within 3.8% of unity (fast passives at -40 C give 1.247 and take code 7, slow passives at
       125 C give 0.810 and take code 0), and the bank cell holds the units that the script assumes.
   * - R4.6
     - The adc deck kept the pulse source alone while the sine deck marked each rising edge, so
       ngspice stepped over some rising edges in slow mode and the DC figures carried decisions that
       the simulator made wrong.
     - medium
     - The whole-modulator decks (adc, adc_sine and overload) include one file with the edge marks
       and the integration settings (trapezoidal rule at 1e-3 with KLU). The adc reading fails a run
       with a rising edge crossed in one time step, as the sine reading does.
     - Every adc run in CI, on the kit's cards and on the stand-in; unit test of the reading with a
       stepped edge.
   * - R4.8
     - One joint set of theta and kc for both modes left the fast-mode loop 0.5 to 1.8 dB below its
       target before noise.
     - high
     - Rz and R2 each carry one segment that a switch shorts in slow mode, and the tap script
       refits theta and kc to each mode's measured loop, aiming off what the pulse run showed beyond
       the loop model in the closed loop of a short sine run. Fast mode: theta 0.423, kc 2.497;
       slow mode: theta 0.374, kc 2.397.
     - ``make blocks`` at typ fits the closed loop of a 384-sample sine cut in each mode: 1.997,
       -1.001 (fast) and 1.994, -1.004 (slow), within 0.05 of 2 and -1. By the pooled estimator
       with eight phases they give 69.53 and 69.43 dB against 69.96 and 70.00 dB for the target.
       The loops fitted to the final build's sine records read 2.009, -1.000 and 2.000, -1.005 and
       give 69.10 and 69.74 dB against 69.91 and 69.92 dB, so the review's 0.2 dB is met in slow
       mode and missed by 0.8 dB in fast mode after four recorded attempts; the rest lies at lags 4
       and 5, which theta and kc hardly reach (loop tuning notes). ``make sine`` at typ in both
       modes. Tap script tests of the per-mode refit and its aim.
   * - R3.2
     - At the fast corner the RC product gives an integrator gain of 1.21, so at the nominal code x1
       would reach about 0.65 V differential. In slow mode at typ the first circuit's x1 reached
       0.537 V, 20 to 45% more than the ideal loop.
     - high
     - The tap script scales the states at the untrimmed extremes of the RC product (gains of 0.81
       and 1.25), which makes C1 and C2 1.34 times larger (18.5 pF in fast mode). The extra swing in
       slow mode went with the edge marks (R4.6): on the mended deck the x1 peaks at typ are 0.341 V
       (fast) and 0.334 V (slow) against 0.353 and 0.346 V for the ideal loop with the same levels
       (schematic, gate current off, before the reset rework). The old deck on the new circuit
       stopped at 30.3 us even on the gate-current-off cards, so the two decks were not compared on
       one circuit.
     - Rows of the project's own on every adc run: x1_swing and x2_swing (at most 0.6 V) and
       ota_output_low (at least 0.15 V), judged by signoff where the kit's cards run through and by
       ``make gateoff`` at every corner and mode.
   * - R3.3
     - The reset tied each OTA output to its own virtual ground, which closed OTA2's positive
       common-mode loop. Both OTA2 outputs sat within 13 mV of ground (OTA1's too at the slow
       corner), the first decision was a 0 and the loop started with runs of 14 to 20 equal bits.
     - high
     - The banks join their outputs together and their virtual grounds together with 20 um switches,
       the taps are held at 0, the comparator's clock is held low in reset, and the loop is released
       on a falling clock edge 16 periods after rst_n, once OTA2 has its common mode (reset and
       overload notes).
     - Rows of the project's own, reset_state (x2 at release at most 50 mV) and
       reset_first_decision, at typ and slow in both modes, inside the adc run. Short cuts of the adc
       deck on the kit's cards read 17.4 and 13.0 mV at typ and 5.1 and 19.6 mV at slow (fast and
       slow mode), each with a first 1.
   * - R3.4
     - Nothing brought the loop back from overload. At 1.2 of full scale x1 reached 0.76 V and x2
       0.50 V.
     - high
     - An overload detector of sg13g2_stdcell cells counts equal bits and resets the integrators
       and the delay line for 16 periods after 17 of them. The ideal loop's longest run is 13 at 0.8
       of full scale at the nominal gain. Untrimmed at the fast corner 0.8 of full scale already
       makes runs of 19 to 21, so the adc bench's largest level is 0.7 there.
     - The overload bench (0.5, then 1.2 for 64 cycles, then 0.5) with a row of the project's own,
       overload_recovery, at typ in both modes in CI, and ``make overload`` at the slow and fast
       corners (0.093 to 0.121 %FS, back within 1 %FS 128 to 129 samples after the return;
       reset and overload notes).
   * - R3.6
     - int1_loop rebuilt int1 from its leaf cells and opened the loop at the OTA gates, so on the
       drawn int1 it would still print a schematic figure.
     - medium
     - int1 and int2 bring the OTA gates (gp, gn) and the CMFB nodes (cmo, cmi) out as pins, joined
       in cupfir. int1_loop and int2_loop instantiate the cells and open the loops between the pins.
     - int1_loop and int2_loop at every corner, mode and trim code in CI. The halved-Miller fault
       fails ota1_pm (35.1 deg at the fast corner in fast mode with the 144u/5u pair).
   * - R4.2
     - The ideal gate break hid the input pair's gate capacitance. By double injection ota1_pm read
       48.5 deg and ota2_pm 54.6 deg at the fast corner in fast mode and code 7, against 62.0 and
       70.6 deg on the gate break.
     - high
     - Middlebrook double injection at the gate pins and at cmo/cmi over all eight trim codes
       (cupfir.stability, with a known-loop test that also runs the benches' break elements in
       ngspice). The Miller resistors are lengthened so that the zero sits near the output pole
       (OTA1 2.17 kOhm, OTA2 1.66 kOhm), with no change of power.
     - ota1_pm and ota2_pm at every corner, mode and code (OTA notes; the README gives the CI
       figures), ota1_pm on the extracted int1, whose gate load is as drawn, at all six runs since
       int1_loop's operating point converges with rshunt (layout notes). Unit tests of the injection
       and of the worst code.
   * - R3.7
     - The README quoted an int1 .noise estimate from a testbench outside the repository.
     - medium
     - int1_noise: the DC servo, the int2 load and a static code, input-referred from 10 Hz to the
       band edge, with each device group's share. It fails if the Rin or DAC resistors make no noise.
     - int1_noise at every corner and mode in CI through a stretch row of the project's own
       (50 uV rms, the budget's 2.5e-9 V^2). Estimates from .noise, schematic (noise notes).
   * - R4.1
     - CI used 299 CPU-minutes, about 150 minutes on two cores.
     - high
     - KLU and the edge marks in every whole-modulator deck (about 5 CPU-minutes for a typ adc run
       against 13 to 40 before), a job count from the machine's cores, signoff and the stand-ins one
       after the other so that no adc run shares its core with another job on a small machine, and
       the overload case at typ only.
     - .ci/run prints its wall and CPU time; the README records them with the longest single run.
   * - Crossings
     - At ff, 1.08 V, 125 C OTA1's input pair left saturation (27 mV of gate-source voltage in weak
       inversion, tail at 0.37 V) and int1_psrr read 50.9 dB (slow mode) and 57.4 dB (fast mode)
       over 20 samples.
     - high
     - OTA1's pair is 144u/5u instead of 240u/3u, with the same gate area; the tail sits 45 to 59 mV
       lower. int1 noise rose by 35 to 60% and the offset sigma by about 18%, inside their budgets.
     - ``make crossings`` (crossings notes): 61.4 and 66.1 dB at that crossing.
   * - R4.5
     - The halved-Miller patch edited the OTA schematic only, so once int1 was drawn it would no
       longer reach the netlist that int1_loop simulates. The swapped-taps fault of the plan swapped
       taps of equal weight.
     - medium
     - The halved-Miller patch halves the Miller capacitors in the schematic and in the layout
       script alike, and its build reruns Magic, so LVS still matches and the extracted int1 holds
       the fault. A layout fault shorts one segment of one tap unit in the layout script. The
       swapped-taps fault swaps the data lines of f1 (three units) and f3 (one unit) in the
       schematic and the layout script alike, so LVS still matches and the fir_taps block run of
       the model bench reads the swapped weights.
     - signoff's fault runs in CI: the halved-Miller build fails ota1_pm on the extracted int1 (all
       six runs under 55 deg, 34.16 deg at worst, in a worktree before landing), LVS catches the
       missing segment (int1's own configuration). The swapped-taps build reaches the model through
       the fir_taps block run but does not fail sndr: the model bench read 69.21 to 71.15 dB under
       it at the six runs (signoff sim), and no swap of two taps on the model reached 68 dB (three
       attempts, model notes); it stays in CI as a listed miss in signoff/pending.
   * - R4.7
     - Rin was one rppd ten times the unit's width with its length corrected for the width bias, so
       its ratio to the taps, which sets the full scale, depended on a bias that the process moves.
     - medium
     - Rin is ten strings of the tap unit's own segments in parallel a side, in the schematic and in
       the layout, interdigitated with the tap units in one row (layout notes).
     - dc_track at every corner on the extracted int1 (adc, and the stand-in), fir_tap_ratio on the
       extracted int1 alone (int1's configuration), and a tap script test of the Rin netlist.
   * - R4.3
     - The model's parameters were a static virtual-ground table, tap currents, comparator delays
       and noise. The loss that the loop tuning found is dynamic (int2 rang through Rz and OTA2's
       gate capacitance), so such a model would report about 70 dB for a circuit that gave 65.7.
     - high
     - The model (model/cupfir_model.sv) holds each integrator in the fitted form of loop_ac (gain,
       leak, closed-loop zeros and poles, theta), the tap edges, the comparator's delay, offset and
       memory, the OTA tables beyond the fitted plane, and input noise. The model bench fits them at
       each corner and mode from its own block runs (model notes). Each adc run also fits its loop
       to x2 at the clock edges (cupfir.loopfit) and prints it beside the model's numerator.
     - Model test: with the blocks before the cure the model loses 0.73 dB (fast) and 0.24 dB
       (slow) against the ideal loop, where the loop tuning notes give 1.16 and 0.07 dB, within
       1 dB; its pulse response agrees with ctloop's within 1e-9. The agreement row on every adc run,
       and the loop fit beside it.
   * - R4.4
     - Picking the code with the lowest of eight noisy readings is close to random within two codes,
       and a figure read on the record that picked the code is biased upward.
     - medium
     - The model bench picks its code from the bitstream only: in-band noise with a test tone at all
       eight codes, a parabola of noise (dB) against code, and the code at its vertex. sndr is judged
       on a second tone of another bin and phase, at the chosen and at the nominal code.
     - The model bench at every corner and mode prints the chosen code, the code that the corner's
       measured int1 gain calls for, the vertex with its standard error, sndr at both codes, and
       the states' peaks at 0.7 of full scale.

   * - Release at 0.7 FS
     - At a release with 0.7 FS applied, OTA2 left reset saturated and lost its common mode (slow
       corner, fast mode), so the loop never settled.
     - high
     - int2 joins OTA2's gates in reset.
     - release_settling and release_output_low at the slow corner in fast mode; make release at
       every corner and mode.

   * - int1_psrr figure
     - The results tables gave 61.9 dB as if a bound over mismatch; it is the worst of 20 seeds,
       on a bench that leaves int2 out.
     - low
     - The tables say so in the row.
     - None; a change to the documents.
