# Reset state and overload recovery

## Design

While rst_n is low the delay line is cleared, so every tap is at 0, and each capacitor bank joins
its two virtual-ground plates (MXa) and its two output plates (MXb). The differential charge of
both integrators is then zero, while each OTA keeps its own common-mode loop. The comparator clock is
held low in reset.

The reset is released by two flip-flops of sg13g2_stdcell (reset_sync in the overload netlist).
A request is sampled on a rising clock edge and passed on at the following falling edge, so the
loop always starts half a period ahead of its first decision. rst_n itself leaves the overload
counter at 16, so the loop stays in reset for 16 more periods after rst_n rises and is released 17
periods after it. The delay line, the integrators and the comparator clock are released together.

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
measured the state at release with a short cut of the adc testbench (its schedule cut to 20 cycles a
level, the release and first-decision measures of the adc testbench added), schematic, on the kit's
cards.

| Corner | Mode | x1p, x1n at release | x2p, x2n at release | First decisions after release |
|---|---|---|---|---|
| typ | fast | 0.418 V, 0.386 V | 0.007 V, 0.013 V | 5 zeros, 17 ones, 22 zeros |

Both outputs of OTA2 sat 7 to 13 mV above ground, so its differential state of -6 mV meant nothing.
It stayed at that rail for five periods after the release while x1 wound up to 0.65 V, and the loop
then swung in runs of about 20, as the review had fitted from the stored bitstreams.

## Cause

- With each virtual ground tied to an output, the input common mode of each OTA follows its output
  common mode. OTA2's gain from input to output common mode is about 46 dB (OTA notes), so this is a
  positive loop that the CMFB cannot hold, and OTA2 latches at its low rail in reset.
- With the outputs joined and the virtual grounds joined instead, the loop is broken, but OTA2 has no
  common-mode reference at its inputs other than R2 from x1 and the kc units, about 31 kOhm, against
  the C2 bank, which couples its outputs back to its inputs. After the supply ramp OTA2's inputs sat
  at 0.1 to 0.24 V, its tail was off and its outputs stayed at ground until about 1.2 us, just before
  the release at typ in fast mode (x2 then read 85 mV at release).
- At the slow corner the supply ramp pulled all four joined outputs to ground, and both OTAs came up
  only 1.1 to 1.3 us after the start, about one period before the release. OTA2's inputs had not
  settled, and it fell back to its rail after the release for six periods.

## Fix

- MXa and MXb join the virtual grounds and the outputs of each bank, 20u each. With 4u switches the
  DAC current through the joined virtual grounds (about 13 uA in int1 with every tap at 0) drove the
  joined outputs 26 to 33 mV apart, and with 20u they stay 2 to 15 mV apart.
- The loop is released 17 periods after rst_n, on a falling edge. OTA2 can still sit at its low rail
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

Short cut of the adc testbench as above, 60 cycles after rst_n, schematic. x2 is read when rst falls
through half the supply, so it holds the first few mV of the step that the kc current makes through
Rz as the joins open.

| Corner | Mode | Cards | x2 at release | First decision | Runs after release |
|---|---|---|---|---|---|
