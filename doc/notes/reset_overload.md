# Reset state and overload recovery

## Design

While rst_n is low the delay line is cleared, so every tap is at 0, and each capacitor bank joins
its two virtual-ground plates (MXa) and its two output plates (MXb). int2 also joins OTA2's gates
(xmjn and xmjp, 20u each), because its bank's plates sit behind Rz, which carries the kc and R2
currents of the reset state. The differential charge of both integrators is then zero, while each
OTA keeps its own common-mode loop and its first stage off the rails. The comparator clock is held
low in reset.

The reset is released by two flip-flops of sg13g2_stdcell (reset_sync in the overload netlist).
A request is sampled on a rising clock edge and passed on at the following falling edge, so the
loop always starts half a period ahead of its first decision. rst_n leaves the overload counter at
16, so the loop stays in reset for 16 more periods and is released on a falling edge 16 periods
after rst_n (17 if rst_n rises within about 1 ns before a falling edge). The delay line, the
integrators and the comparator clock are released together.

The overload detector counts falling clock edges while two consecutive decisions (bs and q3) are
equal, and clears the count when they differ. At a count of 16, which is a run of 17 equal bits, it
requests a reset. The count is then no longer cleared, so it runs on to 32 and wraps, which gives an
overload reset of 16 periods followed by the normal release. Everything is built from sg13g2_stdcell
cells at transistor level (five dfrbp_1, and4, xor2, xnor2, o21ai and inverters).

| Signal | Meaning |
|---|---|
| rst_n | port, low clears the delay line and the integrators |
| overload_n | low while the detector requests a reset |
| request_n | rst_n and overload_n together, clears the release flip-flops at once |
| run | high while the loop runs, clears the delay line when low |
| rst | inverse of run, drives the bank reset switches |

## Threshold

The threshold must lie above the longest run of equal bits that a normal input gives. In the ideal
loop (loopsim, the built taps, DC and sine inputs of that peak, 8192 samples) the longest runs are:

| Input (of full scale) | Gain 0.81 | Gain 0.97 | Gain 1.0 | Gain 1.03 | Gain 1.25 |
|---|---|---|---|---|---|
| 0.7 | 8 | 9 | 9 | 10 | 13 |
| 0.8 | 11 | 13 | 13 | 14 | 20 |
| step from -0.5 to 0.7 (adc bench) | 8 | 9 | 10 | 9 | 13 |

A run of 17 bits is above every case inside the trimmed gain range (0.97 to 1.03) and above every
level of the adc bench at the untrimmed extremes. Note that the untrimmed loop at the fast corner
(gain 1.25) reaches runs of 20 at 0.8 of full scale, so it would see overload resets there. The
trim procedure must therefore have set the code before inputs above 0.7 of full scale are applied.

## Reset state before the change

Each bank had one reset switch per side, from its virtual-ground plate to its output plate. We
measured the state at release with a short cut of the adc testbench (its schedule cut to 14 cycles a
level, the release and first-decision measures of the adc testbench added), schematic, on the kit's
cards. The input steps from 0.25 to -0.5 of full scale 14 periods after the release.

| Corner | Mode | x1p, x1n at release | x2p, x2n at release | First decisions after release |
|---|---|---|---|---|
| typ | fast | 0.418 V, 0.386 V | 0.007 V, 0.013 V | 4 zeros, 17 ones, 19 zeros |
| typ | slow | 0.421 V, 0.389 V | 0.007 V, 0.013 V | 3 zeros, 14 ones, 18 zeros |
| slow | fast | 0.008 V, 0.044 V | 0.000 V, 0.004 V | 9 zeros, 20 ones, 13 zeros |
| slow | slow | 0.008 V, 0.056 V | 0.001 V, 0.004 V | 1 zero, 2 ones, 6 zeros, 15 ones, 15 zeros |

Both outputs of OTA2 sat within 13 mV of ground, so its differential state of a few mV meant
nothing, and at the slow corner OTA1 sat at its low rail as well. The first decision was a 0 in
every case. At typ in fast mode OTA2 stayed at its rail for five periods after the release while x1
wound up to 0.65 V, and the loop then swung in runs of 15 to 20, as the review had fitted from the
stored bitstreams.

## Cause

- With each virtual ground tied to an output, the input common mode of each OTA follows its output
  common mode. OTA2's gain from input to output common mode is about 46 dB (OTA notes), so this is a
  positive loop that the CMFB cannot hold, and OTA2 latches at its low rail in reset.
- With the outputs joined and the virtual grounds joined instead, the loop is broken, but OTA2 has no
  common-mode reference at its inputs other than R2 from x1 and the kc units, about 31 kOhm, against
  the C2 bank, which couples its outputs back to its inputs. After the supply ramp OTA2's inputs sat
  at 0.1 to 0.24 V, its tail was off and its outputs stayed at ground until about 1.2 us, just before
  the release at typ in fast mode (x2 then read 85 mV at release).
- At the slow corner in fast mode OTA2 came off its rail only 2.2 to 2.4 us after the start, 28 to 31
  periods, while rst_n releases the loop after 17 periods in the adc testbench.

## Fix

- MXa and MXb join the virtual grounds and the outputs of each bank, 20u each. With 4u switches the
  DAC current through the joined virtual grounds (about 13 uA in int1 with every tap at 0) drove the
  joined outputs 26 to 33 mV apart, and with 20u they stay 2 to 15 mV apart. Each has a 20u PMOS
  beside it (MXap, MXbp, gate rstb from an inverter in the bank), because the common mode of the
  joined nodes rises to 0.75 V while OTA1 wakes, where the NMOS alone fails at the slow corner (see
  the failures below).
- The loop is released 16 periods after rst_n, on a falling edge. OTA2 can still sit at its low rail
  after the supply ramp, and it comes up once R2 has charged its inputs. At the slow corner in fast
  mode that took until 2.2 to 2.4 us, 1 to 4 periods before the release at 2.50 us, which is the
  smallest margin that we saw.
- The taps are held at 0 in reset. A code of less current (two units at best with 3, 3, 3 and 1)
  was not needed once the switches were wide, and code 0 makes the first decision a 1.
- The comparator clock is held low in reset. With x2 within a few mV of zero, the kit's cards stopped
  the typ fast-mode cut at 0.587 us, during reset, while the comparator regenerated on such a small
  input. The gated clock ran through.

Two switches that joined the outputs of OTA1 to those of OTA2 in reset held OTA2's common mode at
typ, but at the slow corner the supply ramp pulled all four joined outputs to ground as well. With
them, the copy of the cards with the gate current off found no operating point at the slow corner in
fast mode (gmin and source stepping failed, then the transient operating point), so the stand-in of
CI could not have run there. They were removed, and the longer reset alone was kept.

## Reset state after the change

Short cut of the adc testbench as above with 20 cycles a level, schematic, kit's cards. The input
steps from 0.25 to -0.5 of full scale three periods after the release, so only the first run after
the release belongs to the start. x2 is read when rst falls through half the supply, so it holds the
first mV of the step that the kc current makes through Rz as MXa and MXb open.

| Corner | Mode | x1, x2 in reset | OTA2 common mode in reset | x2 at release | First decision | First run |
|---|---|---|---|---|---|---|
| typ | fast | 2.0 mV, 5.7 mV | 0.406 V | 17.4 mV | 1 | 4 ones |
| typ | slow | 1.8 mV, 4.4 mV | 0.407 V | 13.0 mV | 1 | 3 ones |
| slow | fast | 15.5 mV, 2.4 mV | 0.467 V, still settling | 5.1 mV | 1 | 6 ones |
| slow | slow | 11.7 mV, 9.2 mV | 0.405 V | 19.6 mV | 1 | 4 ones |

The limit of 50 mV and a first decision of 1 are checked by the adc testbench (x2_release_mv and
first_decision_one) as rows reset_state and reset_first_decision, at typ and slow. In these runs the
kit's gate-current model stopped both typical adc runs after the release (fast mode at 13.009 us,
slow mode at 125.469 us). In the CI job of the landing, on the final build with the 144u/5u OTA1 pair
and the refitted taps, the typ fast-mode run went through on the kit's cards with 16.1 mV and a first
1, and the typ slow-mode and both slow-corner runs stopped (18.907, 1.2497 and 32.033 us), so the
rows stand pending under 'tool:'. The stand-in read 11.5 and 16.1 mV at typ and 27.3 and 37.3 mV at
the slow corner (slow and fast mode), each with a first 1.

## Overload

The overload testbench holds the input at 0.5 of full scale, steps it to 1.2 for 64 cycles and back
to 0.5, and runs 264 cycles after the return, with the integration settings and the rising-edge
marks of the sine testbench. cupfir.overload reads the bitstream at the falling edges and takes the
triangular reading of every 128-sample window that ends after the return. recovery_error_pct is the
worst error of the windows that end 256 or more samples after the return, and must be at most
1 %FS (row overload_recovery, at typ in both modes). recovery_cycles is the end of the first window
after which every reading stays within 1 %FS, counted in samples after the return, so 128 means
that the first window free of over-range samples already reads correctly.

| Run | Cards | Mode | recovery_error_pct | recovery_cycles | Resets before, after the overload | Worst decision |
|---|---|---|---|---|---|---|
| typ, signoff run | kit | slow | stopped at 62.032 us, after the return | | | |
| typ, signoff run | kit | fast | stopped at 1.2493 us, in reset | | | |
| typ, make overload-stopped | gate current off | slow | 0.0876 %FS | 129 | 0, 2 | 0.996 ns |
| typ, make overload-stopped | gate current off | fast | 0.0566 %FS | 129 | 0, 2 | 1.131 ns |

These are from the clean-clone CI job of commit 0998f1f, the build with int2's gate join. The kit's cards stop both
typ runs, so the row stands pending under 'tool:' and the copy with the gate current off stands in.
In both modes the detector fired twice during the overload and the loop read 0.5 of full scale again
in the first window that held no over-range sample, so no wound-up state is left behind.

`make overload` runs the same testbench at the slow and fast corners, first on the kit's cards and,
where they stop, again with the gate current off.

| Corner | Mode | Cards | recovery_error_pct | recovery_cycles | Resets before, after the overload |
|---|---|---|---|---|---|
| slow | fast | kit | 0.0923 %FS | 178 | 0, 3 |
| fast | fast | kit | 0.0742 %FS | 128 | 0, 2 |
| slow | slow | kit | 0.0441 %FS | 132 | 0, 2 |
| fast | slow | kit | 0.0261 %FS | 128 | 0, 2 |

These runs are of the build with int2's gate join, and the kit's cards ran all four through. Every
run is within 1 %FS 256 samples after the return. At the slow corner in fast mode the detector fired a
third time after the return, and the reading stayed within 1 %FS from 178 samples after it on.

## Release with a DC input

A sensed rail is present when the loop is released, after rst_n or after an overload reset. The
release testbench (benches/release.sp) applies a DC input of +0.7 or -0.7 of full scale from the
start, raises rst_n two periods later, runs 200 periods in all at trim code 3, and samples bs with a
sg13g2_dfrbp_1 as the decimator does. cupfir.release takes the triangular reading of the last 128
samples, more than 50 periods after the release, and the lowest single-ended output of both OTAs
from the release to the end. Rows release_settling (at most 1 %FS) and release_output_low (at least
0.15 V) hold them in CI at the slow corner in fast mode, at both signs, where OTA2's pair has least
headroom and the release collapsed before the gate join (Failures met on the way, below). `make
release` runs the same bench at typ, slow and fast in both modes and at both signs, on the kit's
cards and on the copy with the gate current off where they stop, and holds each run to the same
limits; all twelve in CI would take it past its time. The overload resets after the release and the
longest run of equal bits are printed beside them.

| Corner | Mode | Level | Cards | Error | Lowest output | Resets | Longest run |
|---|---|---|---|---|---|---|---|
| typ | fast | +0.7 | kit | 0.1359 %FS | 0.229 V | 0 | 9 |
| typ | fast | -0.7 | kit | 0.0398 %FS | 0.226 V | 0 | 10 |
| typ | slow | +0.7 | kit | 0.0398 %FS | 0.242 V | 0 | 9 |
| typ | slow | -0.7 | kit | 0.0564 %FS | 0.216 V | 0 | 10 |
| slow | fast | +0.7 | gate current off | 0.1169 %FS | 0.235 V | 0 | 8 |
| slow | fast | -0.7 | gate current off | 0.0689 %FS | 0.256 V | 0 | 7 |
| slow | slow | +0.7 | gate current off | 0.1170 %FS | 0.251 V | 0 | 8 |
| slow | slow | -0.7 | kit | 0.0208 %FS | 0.245 V | 0 | 9 |
| fast | fast | +0.7 | kit | 0.0601 %FS | 0.202 V | 0 | 12 |
| fast | fast | -0.7 | kit | 0.0840 %FS | 0.222 V | 0 | 8 |
| fast | slow | +0.7 | kit | 0.1321 %FS | 0.194 V | 0 | 13 |
| fast | slow | -0.7 | kit | 0.1083 %FS | 0.211 V | 0 | 12 |

These are the figures of `make release` at commit 5da412d, on the extracted int1. The kit's cards
stopped three slow-corner runs after the release (-0.7 in fast mode at 3.5166 us, +0.7 in slow mode
and in fast mode), whose figures come from the copy with the gate current off. The clean-clone CI
job of commit 0998f1f, with the same circuit and bench, ran all twelve in signoff and gave the same
figures. No run saw an overload reset. The longest run of equal bits, 13
at the fast corner in slow mode, equals the ideal loop's at 0.7 of full scale and a gain of 1.25
(Threshold, above), well under the detector's 17.

## Failures met on the way

- OTA2 latched at its low rail in reset. Cause: the reset switch from each virtual ground to its
  output closed OTA2's positive common-mode loop. Fix: the bank joins its outputs and its virtual
  grounds instead.
- OTA2 still sat at its rail after the supply ramp, and x2 read 85 mV at the release (typ, fast
  mode). Cause: no common-mode reference at OTA2's inputs but R2, against the C2 bank. Fix: the
  release 16 periods later.
- The joined outputs drifted 26 to 33 mV apart in reset. Cause: the tap current through 4u switches.
  Fix: 20u switches.
- The kit's cards stopped a cut at typ in reset. Cause: the comparator regenerating on a few mV. Fix:
  the comparator clock is held low in reset.
- With OTA1's outputs joined to OTA2's, the copy of the cards with the gate current off found no
  operating point at the slow corner in fast mode. Fix: the joins were removed.
- The detector fired on a run of 9 equal bits. Cause: clearing the ripple stages from a count of 8
  or more made count3_b rise, which clocked the last stage. Fix: the last stage is synchronous. A
  scratch testbench of the logic alone (runs of 9, 16 and 17 equal bits, typ, not kept in the
  repository) then fired only on the run of 17, and released 16 periods later.
- The kit's cards stopped the overload testbench at the slow corner in fast mode at 1.2497 us, where
  the testbench's rst_n rises 1 ns before a falling edge, inside the recovery time of the counter
  flip-flops at that corner. A flip-flop that took rst_n on the rising edge first and released the
  counter half a period later moved that stop to the typical corner and made the copy with the gate
  current off fail its operating point at the slow corner in fast mode, so it was not kept. As built,
  rst_n that rises within about 1 ns of a falling edge may start the count one period later, which
  only lengthens the reset by one period. The overload run was repeated with the gate current off.
- A .meas of par('v(a) - v(b)') failed in the adc testbench, because the node that par() makes is not
  in the deck's save list. Fix: x2p and x2n are measured apart and subtracted.
- On the extracted int1, the adc run at the slow corner in fast mode read 27 %FS of error at its
  first level, with x1 at 0.79 V and two overload resets before the loop settled. Cause: OTA1's
  outputs sit at ground until its bias comes up, about 16 periods into the reset, and then rise to
  0.5 to 0.75 V, where an NMOS switch with its gate at 1.08 V barely conducts at ss and -40 C. The
  drawn int1 is not quite symmetric (vgp 763 fF against vgn 735 fF), so OTA1 drove the joined
  outputs 0.57 V apart against the switch. On the schematic, which is exactly symmetric, x1 stayed
  under 0.04 V, so mismatch would show the same on silicon. Fix: a PMOS switch beside each NMOS reset
  switch, with an inverter for rst in the bank. A scratch copy of that run with the PMOS added to the
  extracted netlist held x1 under 0.12 V in reset and 0.017 V at the release.
- With 0.7 of full scale applied before rst_n rose, the loop never settled at the slow corner in
  fast mode (release testbench, kit's cards, before the gate join: 69.7 %FS of error at +0.7 and
  4.1 %FS at -0.7, four overload resets in each run, runs of up to 38 equal bits). Cause: the bank
  joins its plates behind Rz, so the kc and R2 currents of the reset state crossed Rz and left about
  14 mV on OTA2's gates, with its outputs joined and no differential feedback. Its first stage sat at
  a rail (o1n 0.26 V, o1p 0.76 V). At the release the saturated stage pulled x2n from 0.40 to 0.05 V
  within an eighth of a period, and C2 pulled vg2p with it to 0.10 V. The pair's tail, 0.14 V before
  the release at ss, -40 C and 1.08 V, fell to 0 V, the pair stopped, both outputs sat near ground
  for about 10 periods, and the wound-up loop tripped the overload detector, whose release repeated
  the event. At typ the same release took the OTA outputs down to 0.108 V and settled. Fix: int2
  joins OTA2's gates in reset (xmjn and xmjp). In a scratch copy of the failing run the gates then
  sat 1 mV apart in reset, the first stage at 0.288 and 0.318 V, and the tail stayed above 0.124 V
  through the release. A switch across OTA2's first-stage outputs in reset did the same in another
  scratch copy, but needs a reset pin on the ota2 cell, so the join in int2 was kept.
