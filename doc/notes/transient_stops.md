# Transient stops at the slow and fast corners

## Symptom

At the slow and fast corners every whole-modulator run of the adc testbench stops with "timestep too
small" at node vdd, each within 1.5 ns after a rising clock edge while the StrongARM regenerates. The
node in the message is not the cause. A run is deterministic, so the same deck stops at the same
instant every time, and any change to the circuit or the deck can move a stop into a run that
passed. With the kit's model cards at the trapezoidal rule and reltol = 1e-3 the stops are:

| Corner | Mode | Stop | Cycles run of 520 |
|---|---|---|---|
| slow | slow (0) | 33.906 us | 108 |
| slow | fast (1) | 18.556 us | 237 |
| fast | slow (0) | 132.656 us | 424 |
| fast | fast (1) | 37.461 us | 479 |

Both typical runs go through. These runs were made with `signoff sim signoff/cupfir.toml adc
--corner CORNER`, schematic netlists with the kit's devices.

## Cause

The stops come from the gate-current model of the kit's PSP cards (swigate = 1). The gate current
is picoamperes at our biases, so it does not matter to the circuit, but with it ngspice finds no
time step that converges while a regenerating latch switches. The comparator alone shows it in a few
minutes (`make stop-repro`, testbench comparator_stop.sp): at the slow corner, clocked at
12.8 MHz, with a differential step of 0.2 to 10 mV every cycle, it stopped after 473 decisions
(36.99 us) on the kit's cards, and ran all 2000 decisions on a copy of the sg13_lv cards with
swigate = 0. Both runs used gear at reltol = 1e-3.

## Settings tried

- Gear and the trapezoidal rule at reltol = 1e-3, the trapezoidal rule with itl4 = 100, and a sine
  clock squared by a kit buffer all stopped at these corners.
- Gear at reltol = 1e-4, the setting of the other testbenches, is too slow for a whole run. On the
  copy of the cards described below, a fast-mode run at typ covered 6.1 us of 40.6 us in 9.4 CPU
  minutes, and a slow-mode run at the slow corner 26 us of 162 us in the same time, so each would
  take about an hour. The same runs at the trapezoidal rule and 1e-3 took 29 and 25 minutes. Both
  sets of runs had eight runs sharing the machine.

No setting makes the runs reliable on the kit's cards, so the adc testbench keeps the trapezoidal
rule at 1e-3, which runs both typical corners through.

## Fix

The sign-off runs keep the kit's cards. dc_track stands on the pending list under a reason that
starts with 'tool:', and our own check stands in at the four runs that stop:

- `make gateoff` writes a copy of the sg13_lv cards with swigate = 0 from the kit under $PDK_ROOT,
  with absolute include paths, because a relative include silently loads the kit's own file.
  The copy is never committed.
- It runs the unchanged adc deck on the copy at slow and fast in both modes, with the corner's
  settings from the locked limits, and fails if ngspice stops or dc_error_pct is over the
  specification's 1 %FS. CI runs it beside `signoff run`.
- `make gateoff-all` adds the two typical runs, and `python3 -m cupfir.gateoff compare` compares a
  wave of the kit's cards with one of the copy over the windows that both completed.

The copy must not hide a design fault. The adc post-processing fails any run, on either set of
cards, in which the comparator output is not at a logic level at a falling clock edge, where the
first flip-flop samples it, and prints the latest decision of the run (decision_worst_ns).

## Results

| Corner | Mode | Kit cards | Gate current off | Power, gate current off | Latest decision, gate current off |
|---|---|---|---|---|---|
| typ | slow | 0.0215 %FS | 0.0265 %FS | 0.376 mW | 1.87 ns |
| typ | fast | 0.155 %FS | 0.155 %FS | 0.757 mW | 1.46 ns |
| slow | slow | stopped | 0.0498 %FS | 0.309 mW | 1.69 ns |
| slow | fast | stopped | 0.0245 %FS | 0.614 mW | 1.79 ns |
| fast | slow | stopped | 0.1846 %FS | 0.488 mW | 0.82 ns |
| fast | fast | stopped | 0.0597 %FS | 0.942 mW | 0.51 ns |

The figures are dc_error_pct, the worst of the three levels, on the schematic. The kit's cards ran
under `signoff sim` and the copy under `make gateoff-all`, both with the deck of this note. The
power on the kit's cards at typ is 0.3755 mW (slow mode) and 0.7567 mW (fast mode), within 0.1 uW
of the copy.

Where both ran, `python3 -m cupfir.gateoff compare` gives:

| Corner | Mode | Samples equal | Level windows compared | Largest difference |
|---|---|---|---|---|
| typ | slow | 361 of 519 | 3 | 0.048 %FS |
| typ | fast | 326 of 519 | 3 | 0 |
| slow | slow | 108 of 108 | none complete | |
| slow | fast | 237 of 237 | 1 | 0 |
| fast | slow | 251 of 424 | 2 | 0.048 %FS |
| fast | fast | 479 of 479 | 2 | 0 |

A difference of 0.048 %FS is one bit that differs near the end of a window. The two sets of cards
give the same bitstream for hundreds of cycles and then part, as two runs of a chaotic loop with a
tiny difference in the devices must.

The slow-corner fast-mode run on the copy took 42 minutes with eight runs sharing the machine, the
longest of the set. It has 44,561 time points, about as many as the fast-corner fast-mode run
(43,965), which took 20 minutes, so each point costs about twice as much at the slow corner.

## A slow decision at typ

In the typical fast-mode run on the kit's cards one decision, at 34.26 us, settled 25.8 ns after the
rising edge, against 0.8 ns or less for every other decision of that run. The comparator output
hung near 1.1 V while ngspice took steps of 1.95 ns (the testbench's largest step, T/40). That is
ten or more time constants of the latch's regeneration (about 0.15 ns at the slow corner, from the
comp_delay testbench's delays at 1 mV and 100 mV). With a step of ten time constants the
trapezoidal rule grows an unstable mode by a factor of 1.5 a step instead of e^10, so the latch
regenerates far too slowly in the simulation. The decision still settled 13 ns before the falling
edge, and the same run on the copy had no such hang (its latest decision took 1.46 ns).

The check above fails a run in which such a hang reaches the falling edge. A smaller largest step
would cure it, at an estimated 1.6 times the CPU, since 42% of the time steps of that run are at
the largest step. We leave it for the sine runs, which need it most.

## The stops move with the circuit

After OTA2 became its own cell and theta and kc were refitted (loop tuning notes), the same
deck on the kit's cards stopped in three other runs: typ in slow mode at 27.969 us, the slow corner
in slow mode at 131.406 us and the fast corner in fast mode at 16.914 us, each 0.5 to 1 ns after a
rising clock edge. The slow corner in fast mode, the fast corner in slow mode and typ in fast mode
now ran through (0.1002, 0.1200 and 0.1739 %FS). Which run stops is a matter of where a decision
falls, so a pass at typ on the kit's cards proves as little as a stop does. The stand-in therefore
runs all six corners and modes on the copy in CI, and function_typ stands pending beside dc_track
with the same 'tool:' reason.

## Latch hangs in the sine runs

The sine runs took the deck's largest step, T/40, as well. In the fast-mode sine run before the
cure the latest decision took 23.6 ns, on the copy's cards, and after the cure one such hang cost
the whole record (loop tuning notes): at 263.79 us x2 was 0.77 mV after a 1, at the comparator's
memory threshold (loop tuning notes), dq wobbled between 1.01 and 1.24 V from one time point to the
next for 3 ns at steps of 0.5 to 0.7 ns, x2 alternated in sign from point to point by 1 to 2 mV,
which is the trapezoidal rule's ringing, and over the next 45 ns x1 and x2 left the loop's
trajectory by about 40 and 60 mV. The same deck, run again, gave the same record,
60.003 dB, and the same two samples out of the fit.

The comparator alone shows the hang. At typ, fast-mode clock, copy's cards, inputs through 2 kOhm
and 0.2 pF, trapezoidal rule at 1e-3 with KLU and a largest step of T/40, a decision of 10 mV
followed by inputs of 0.650 to 0.700 mV in steps of 5 uV gave:

| Input after a 1 | T/40 | T/40 with the breakpoint source | largest step 20 ps |
|---|---|---|---|
| 0.650, 0.655 mV | a 0 at 0.84, 0.93 ns | a 0 at 0.84, 0.90 ns | a 0 at 0.89, 0.91 ns |
| 0.660 mV | a 1 at 1.12 ns | a 1 at 1.00 ns | a 0 at 0.91 ns |
| 0.665 to 0.675 mV | outputs not parted at the falling edge, dq at 1.06 to 1.10 V | 0.665: a 0 at 1.19 ns; 0.670, 0.675: a 1 at 1.03, 1.19 ns | a 0 at 0.93 to 0.99 ns |
| 0.680 to 0.695 mV | outputs parted after 39.1, 31.4, 22.6 and 12.9 ns, dq at 1.10 to 1.26 V at the falling edge | a 1 at 1.19 ns | a 1 at 1.07 to 0.93 ns |
| 0.700 mV | a 0 at 6.6 ns | a 1 at 1.19 ns | a 1 at 0.91 ns |

(times are from the rising edge to the outputs' parting by 0.6 V). At 20 ps the comparator decides
within 1.07 ns even within 5 uV of its threshold (0.675 to 0.680 mV), so the hangs belong to the
integration, and at T/40 the 0.700 mV input even came out a 0. With the breakpoint source the
decisions come within 0.3 ns of the 20 ps run and the threshold lies within about 20 uV of it, far
below the loop's noise.

Inputs within about 40 uV of the threshold hang, which is rare in a run, but a hang that reaches the
falling edge leaves dq between the logic levels for the flip-flop, and one that ends inside the
period takes tens of ns at steps that ring.

The sine deck (adc_sine) therefore carries a source with breakpoints at 1, 2, 3, 4 and 5 ns after
every rising edge, driving only its own resistor. At each breakpoint ngspice takes a first-order
(backward Euler) step of a tenth of the last step or of the next gap, whichever is shorter, which
damps the ringing, and no decision in the table hangs.
It costs 14% (fast mode) and 21% (slow mode) more time points. The adc bench of CI keeps T/40 with
no such source: its check fails a run in which a hang reaches the falling edge, and the added time
would take CI's slow-corner run closer to its time-out; whether a hang that ends inside the period
moves its figures is not measured.

## Clock edges stepped over in slow mode

In slow mode ngspice sometimes misses the pulse source's breakpoint at the end of the clock's 100 ps
rising ramp: a step lands on the ramp's start and the next one, 0.08 to 0.12 ns long, goes past its
end, so the edge falls inside one step and the StrongARM switches on in one step.
cupfir.bitstream.stepped_edges finds such an edge as one step that takes the clock from below 20%
to above 80% of the supply. The slow-mode sine run of attempt 1 (loop tuning notes) stepped over
170 of its 4241 rising edges, and at 70 of them the comparator decided against an input of 2 to 43
mV; its fast-mode run stepped over none. The adc bench at typ in slow mode (`make gateoff`, copy's
cards) steps over 29 of its 520 rising edges, and its first five (30.78, 33.91, 39.22, 62.34 and
67.34 us) are edges that the sine run, with another input and trajectory, stepped over too, which
points to the source's breakpoints and not to the circuit.

Slow-mode cuts of the sine deck, 700 cycles at typ on the copy's cards:

| Deck | time points | rising edges stepped over |
|---|---|---|
| attempt 1: the pulse source alone | 65,427 | 57 |
| attempt 2: breakpoints 1 to 5 ns after each rising edge | 79,353 | 60 |
| breakpoints also at the start and the end of each rising ramp | 80,348 | 0 |

The sine deck now carries the third. cupfir.sine fails a record in which any rising edge was
stepped over.

The adc bench of CI then kept the pulse source alone, so its slow-mode dc_track figures (0.2189 %FS
at typ on the copy) carried decisions taken at stepped-over edges.

## One set of marks for every whole-modulator deck

The adc, sine and overload decks now include one file, benches/clock_marks.inc, with the breakpoint
source above and the integration settings (trapezoidal rule at 1e-3 with KLU), and the adc reading
fails a run with a rising edge crossed in one time step, as the sine reading does. On the copy's
cards the adc run at typ took 291 s (fast mode) and 316 s (slow mode) of CPU, against 13 to 40
minutes a run with the pulse source alone and the default solver, and none of its edges was stepped
over. The old deck on the same circuit (pulse source alone, no KLU) stopped with a time step too
small at 30.3 us at typ in slow mode even on the copy's cards, so the two decks could not be compared
on one circuit. Which runs the kit's own cards stop moved again with this change: after the reset
rework both typ runs stop there (reset and overload notes), and the power rows of those runs stand
pending under 'tool:' with the stand-in's figures.

## Stops with the drawn int1

With the reduced netlist of the drawn int1 (layout notes) the kit's cards stop both adc runs at the
slow corner (130.78 us in slow mode, 12.228 us in fast mode) and the typ fast-mode overload run
(28.009 us, during the overload), in the clean-clone run of that netlist; both typ adc runs and both
fast-corner runs went through. CI's stand-in now runs only where signoff's run on the kit's cards did
not finish (`make gateoff-stopped` and `make overload-stopped`), and `make gateoff` still runs all
six adc runs on the copy.

The model bench met the same stop once. Its relay run of OTA1 and OTA2 (ota_table) carried the
comparator as x2's load, unclocked, and at the slow corner in fast mode the kit's cards stopped it at
18.93 us with "timestep too small" at node vdd. Without the comparator the same deck ran through on
the same cards. The comparator's gates draw nothing at those slopes, so the deck leaves it off.

It met it a second time under the swapped-taps fault (tests/faults), in the clean-clone CI job of the
pooled sndr: at typ in slow mode the relay run stopped at 16.14 us with "timestep too small" at node
vdd, reported from the compensation tap's resistor in int2. The fault only swaps which data line two
of int1's taps take, and in this deck every tap takes the same line, so the circuit is the same and
only the order of its devices changed. The stopped run gave the fault no sndr to judge.

Attempts, each on the relay decks of signoff sim's model runs in slow mode (typ, slow and fast
corner without the fault, typ and slow with it):

| Deck | Runs through |
|---|---|
| `rshunt = 1e10`, as int1_loop since its own stops | none of the five in the model bench; the faulted typ deck alone had run through in a first try |
| method gear | 3 of 5 |
| `rshunt = 1e10` and gear | 1 of 5 |
| largest step 15 ns instead of 60 ns (a 400th of a level) | 5 of 5, in 51 to 59 s instead of about 30 s |
| the sg13_lv cards with the gate current off | 5 of 5 |

Fix: the relay deck takes a largest step of 15 ns in both modes (fast mode had that already), on
the kit's own cards.

The gate join of int2 moved the stops again. In the clean-clone CI job of that change the relay deck
stopped at typ in slow mode (102.43 us), in the model bench and in the agreement of the typ
slow-mode adc run alike, so that adc run, whose transient had gone through, gave no figures. The
same stop moved from the slow corner in slow mode to the slow corner in fast mode for the adc deck
(10.041 us), and to both typ overload runs (62.032 us in slow mode, 1.2493 us in fast mode). On
the six relay decks of that job's model runs:

| Deck | Runs through | CPU a slow-mode run |
|---|---|---|
| trapezoidal rule, largest step 15 ns (as built) | 5 of 6 | 51 to 59 s |
| trapezoidal rule, 12 ns | 4 of 4 (slow and fast corner; the typ runs were ended unfinished) | 142 s |
| trapezoidal rule, 10 ns | 6 of 6 | 153 to 157 s |
| gear, 15 ns | 6 of 6 | 101 to 110 s |

Fix: the relay deck runs gear at a largest step of 15 ns. Its OTA tables differ from those of the
trapezoidal decks by no more than the 10 ns trapezoidal deck's do, a few tenths of a mV.

## A stop on the copy with the gate current off

In the same job the stand-in itself stopped once: the adc deck at the slow corner in fast mode, on
the copy with swigate = 0, at 24.650 us, 1.5 ns after a rising clock edge, while the comparator
decided on 7.4 mV of x2, far from balance. So the gate current is the usual cause, not the only one.

| Deck, same run folder | Result | CPU |
|---|---|---|
| trapezoidal rule, reltol 1e-3, KLU (the deck) | stopped at 24.650 us | |
| the same without KLU | stopped at the same instant | 1011 s |
| gear, reltol 1e-3, KLU | ran through: 0.1002 %FS, x2 at the release 11.9 mV, first decision a 1 | 1762 s |

Two more decks (largest step T/50, and xmu = 0.4) were ended unfinished to free the machine. Fix:
cupfir.gateoff runs the adc deck on the copy with gear at the deck's tolerance from the start (an
.option line before the .tran, named in figures.txt). A first version ran the trapezoidal rule and
repeated the run with gear where it stopped; on the critical path of CI that cost the stopped run's
time too. A stop with gear fails the stand-in. The overload and release stand-ins keep the deck's
trapezoidal rule, with which every run of theirs went through.
