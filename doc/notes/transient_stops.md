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

The sine runs took the deck's largest step, T/40, as well. In the fast-mode sine run before the
cure the latest decision took 23.6 ns, on the copy's cards, which is the same slow regeneration of
the latch in the simulation; it settled well before the falling edge, 39 ns after the rising one.
