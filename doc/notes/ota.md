# OTA design notes

## PMOS input pair does not fit at the slow corner

The virtual grounds sit at 0.40 V, so a PMOS input pair needs its source at 0.40 V plus its |VGS|, with the tail device above it. At ss, -40 C, an sg13_lv PMOS carrying 40 uA needs 0.73 to 0.79 V of |VGS| for any size we tried between 30u/3u and 480u/0.5u, with its body tied to the source. Its source would then sit at 1.13 to 1.19 V, above the 1.08 V supply. Making the device wider barely helps because its threshold rises with width and with short length. Forward body bias of 0.4 V only brings |VGS| down to 0.64 V.

Fix: the cell uses an NMOS input pair. A 240u/3u NMOS carrying 40 uA at a 0.40 V gate leaves its source at 0.16 V at the slow corner, which is enough for a wide, long tail device in moderate inversion. The second stage becomes a PMOS common-source stage with NMOS current-source loads, and the CMFB error amplifier is an NMOS pair for the same reason. The input pair is 720 um2 a device, so its flicker noise is kept low even though NMOS devices are noisier than PMOS.

## Common-mode loop unstable in the integrators

In both integrators the common-mode loop crosses over near 1 MHz with a negative phase margin at most corners, while the differential loop is fine. The capacitor bank parks every unit that is switched out on vcm. In fast mode that puts the whole slow-mode bank, close to 20 pF a side, between each OTA output and vcm. vcm comes from the rppd divider in the bias cell (about 50 kOhm), so the output common mode drags vcm along, and vcm is the reference of the CMFB error amplifier. The error amplifier then sees almost no difference between the sensed output common mode and its reference above a few tens of kHz.

With vcm held by an ideal source in the int1_loop testbench (typ, fast mode), the common-mode phase margin is 64.2 degrees at 4.0 MHz, against -48.1 degrees with the bias cell's vcm. The fix belongs in the capacitor bank: park the free plate of an unused unit on its own output-side plate or on vss, not on vcm. Parking on vcm also loads each OTA output with the unused bank in differential mode, which lowers the crossover of the differential loop.

The bank now shorts every unused unit to its own output plate, so an idle unit holds no charge and loads nothing, and the bank no longer takes vcm. After the change int1_loop at typ gives a common-mode margin of 70.1 degrees (slow mode) and 72.1 degrees (fast mode) on the schematic.

## DC gain below 60 dB

sg13_lv devices have a low intrinsic gain at the small drain-source voltages that a 1.08 V supply leaves. A 2 um NMOS at 60 uA shows a gm/gds of about 10 at 0.2 V and 32 at 0.4 V. The first stage has about 0.3 V across the input pair, and the second stage is loaded by R2 and the CMFB resistors. With 3 um input devices and 8 um NMOS current sources the open-loop DC gain in a scratch integrator testbench is 56 to 59 dB across the three corners and both modes, short of 60 dB. A cascode does not fit in the headroom.

## Common-mode margin of OTA2 read negative

After the capacitor bank change, int2_loop still gave a common-mode phase margin of -73.1 degrees (fast mode) and -70.7 degrees (slow mode) at typ on the schematic, while int1_loop gave about 70 degrees. The magnitude of OTA2's common-mode loop gain was close to OTA1's, but its phase rose from 0 to about +254 degrees below the crossover instead of falling. A phase that climbs while the gain falls points to right-half-plane poles in the network left behind the break, not to a poor loop.

The cause is an inner common-mode loop that the break at cmi leaves closed. With cmi held, the input common mode reaches the OTA outputs with a large gain, because the tail device sits close to triode. At typ in fast mode the gain from the gates is about 14 dB to the first-stage outputs and 46 dB to the outputs at 125 Hz. The integrating capacitors return the output common mode to the gates, so the loop is positive. In int2 it peaks at a gain of 1.16 near 30 kHz, because OTA2's outputs carry no resistive load. In int1 the R2 resistors into the second integrator load OTA1's outputs and keep the same loop below unity. With cmi frozen and 2 uA for 20 ns injected into each int2 output, the output common mode runs away from 0.403 V to 1.07 V within 40 us.

The closed integrator is stable. The int2 cell with its CMFB closed and the same kick (fast mode) settles at typ, slow and fast with one undershoot of about 1 mV after the 2 mV step, and with less than 1 nV of peak-to-peak movement between 4 and 6 us.

The common-mode run of int1_loop and int2_loop now keeps the gate breaks open, so the CMFB loop is measured with every other common-mode loop open. A last run closes the CMFB and drives the gates in common mode, and its peak gain is printed as gate_cm_loop_db. Closing the loops in that order is valid while the CMFB margin is positive and gate_cm_loop_db stays below 0 dB. No device of the cell changed.

| Bench | Corner | Mode | pm_dm_deg | pm_cm_deg | gate_cm_loop_db |
|---|---|---|---|---|---|
| int1_loop | typ | slow | 76.59 | 75.13 | -22.99 |
| int1_loop | typ | fast | 68.17 | 78.39 | -21.91 |
| int1_loop | slow | slow | 80.94 | 77.18 | -22.73 |
| int1_loop | slow | fast | 78.68 | 82.79 | -21.75 |
| int1_loop | fast | slow | 73.14 | 73.81 | -23.14 |
| int1_loop | fast | fast | 61.96 | 74.67 | -22.15 |
| int2_loop | typ | slow | 75.93 | 75.48 | -23.78 |
| int2_loop | typ | fast | 66.97 | 79.28 | -22.18 |
| int2_loop | slow | slow | 80.50 | 77.55 | -23.65 |
| int2_loop | slow | fast | 77.69 | 83.62 | -22.11 |
| int2_loop | fast | slow | 72.10 | 74.11 | -24.25 |
| int2_loop | fast | fast | 60.23 | 75.71 | -22.50 |

All figures are from the schematic. The int1 common-mode margins moved up by about 5 degrees from the earlier break at cmi alone, which still had the inner loop closed.

Note that the inner loop of OTA2 is held only while the CMFB amplifier works in its linear range. If a large common-mode event saturates the CMFB amplifier, the inner loop can carry the outputs toward a rail until the CMFB regains control. That case has not been simulated.

## Loop gain with the gate load in the network

The gate break above drove OTA1's and OTA2's gates from an ideal source, so the input pair's gate capacitance (about 2.3 pF of Cgs for each OTA1 device at typ) sat on the driven side of the break and no longer loaded the virtual ground. The benches read high. int1 and int2 therefore bring out their OTA's gates (gp, gn) and CMFB nodes (cmo, cmi) as pins beside the virtual grounds (vgp, vgn). Inside the cells the pairs are not joined. cupfir and every other testbench join them by passing the same net, so the modulator is unchanged.

int1_loop and int2_loop instantiate the cells and break the loops between the pins by Middlebrook's double injection:

- Differential loop. A voltage source in series between vgp and gp (and between vgn and gn), and a current source into the node between that source and a 0 V source from the virtual ground, each driven differentially in its own AC run. With Tv = -v(vgp - vgn) / v(gp - gn) and Ti the same ratio of the currents that return from the virtual grounds and enter the gates, the loop gain is (Tv Ti - 1) / (Tv + Ti + 2). cupfir.stability computes it from the two wrdata files.
- CMFB loop. The same pair of injections between cmo and cmi. The gates are opened at AC and grounded through 1 F in this run, so the inner common-mode loop through the integrating capacitors stays open, as before.
- Inner common-mode loop, CMFB closed. The gate injections in common mode. Its largest gain is printed as gate_cm_loop_db, and the post fails at 0 dB or above, because the CMFB margin is only valid when this loop is closed last below unity gain.

Each bench steps the trim code over all eight values at every corner, checks the OTA outputs at every code (0.15 to 0.65 V), and keeps the worst margin with its code (pm_dm_deg_code). The static DAC code, the DC servo and the next-stage loads are those of the gate break. int1_loop also carries the 50 fF wire loads that cupfir puts on x1.

The break's elements and the sign of each ratio were checked on a loop whose gain is known. tests/cases/known_loop.sp puts the same break on an amplifier with a 10 kHz pole and a gain of 1e4, a 1 kOhm source and a 1 pF load, whose loop gain has 61.2 degrees of margin at 87.6 MHz. The deck reads 61.2 degrees at 87.6 MHz, and the unit tests run it. On the same network a voltage injection alone reads 90 degrees and a current injection alone gives no valid loop.

Newton's method from the nodesets never converged in these benches before gmin stepping took over, and its failed iterations cost more than the stepping. With `.option noopiter` one code took 11 s of CPU instead of 27 s (typ, fast mode) with results equal within 1e-8. A run of one corner and mode (eight codes, six AC runs each at 20 points a decade) took 20 to 114 s on a loaded machine, about 11 CPU-minutes for both benches at the three corners and both modes.

## Miller zero moved for the gate load

With the gate load in the network, OTA1 missed its row. The figures below are the worst over the eight codes, from `signoff sim signoff/cupfir.toml int1_loop int2_loop --corner typ,slow,fast` on the schematic, with the Miller resistors RZ1 and RZ2 at 0.5u x 2u (1.16 kOhm at typ) in both cells.

| Bench | Corner | Mode | pm_dm_deg | Crossover | pm_cm_deg | Crossover |
|---|---|---|---|---|---|---|
| int1_loop | typ | slow | 67.75 (code 7) | 9.76 MHz | 70.79 (code 0) | 1.97 MHz |
| int1_loop | typ | fast | 52.37 (code 7) | 21.84 MHz | 72.76 (code 0) | 4.70 MHz |
| int1_loop | slow | slow | 71.86 (code 7) | 10.00 MHz | 72.90 (code 0) | 2.01 MHz |
| int1_loop | slow | fast | 60.58 (code 7) | 22.94 MHz | 76.92 (code 0) | 5.12 MHz |
| int1_loop | fast | slow | 63.77 (code 7) | 9.73 MHz | 69.59 (code 0) | 1.96 MHz |
| int1_loop | fast | fast | 48.47 (code 7) | 19.62 MHz | 69.26 (code 0) | 4.21 MHz |
| int2_loop | typ | slow | 73.89 (code 7) | 10.22 MHz | 70.97 (code 0) | 2.11 MHz |
| int2_loop | typ | fast | 58.29 (code 7) | 25.14 MHz | 73.72 (code 0) | 4.99 MHz |
| int2_loop | slow | slow | 77.86 (code 7) | 10.34 MHz | 73.13 (code 0) | 2.12 MHz |
| int2_loop | slow | fast | 66.26 (code 7) | 25.98 MHz | 77.79 (code 0) | 5.37 MHz |
| int2_loop | fast | slow | 70.57 (code 7) | 10.42 MHz | 69.70 (code 0) | 2.12 MHz |
| int2_loop | fast | fast | 54.62 (code 7) | 23.12 MHz | 70.34 (code 0) | 4.49 MHz |

At code 3 the fast corner in fast mode read 50.28 degrees on int1, against 61.96 on the gate break. The differential margin falls with the code at every corner, by 3.9 degrees from code 0 to code 7 at the fast corner in fast mode, because a larger C1 raises the feedback factor against the gate capacitance and moves the crossover up. The CMFB margins move by less than 0.3 degrees over the codes.

The cause is the output pole. In fast mode M5 has a gm of 1.09 mS at the slow corner, 0.99 mS at typ and 0.93 mS at the fast corner (operating points of int1_loop), so at typ 1/gm was within 15% of RZ and the zero of the Miller branch sat near 250 MHz, where it gave no phase. The output carries C1 in series with the virtual-ground capacitance, plus the next stage, about 3 to 4 pF by a hand estimate, so its pole falls near 40 to 50 MHz, about twice the crossover.

RZ now sets the zero close to that pole. We swept the resistor's length in a scratch copy of the netlists, at codes 0 and 7, schematic. The last column adds 1 pF on each OTA1 output as a rough stand-in for the bank units' bottom plates that extraction will add; it is an assumption, not an extracted figure.

| RZ (OTA1) | typ, fast | slow, fast | fast, fast | fast, fast, 1 pF more on x1 |
|---|---|---|---|---|
| 0.5u x 3u | 65.49 | 74.54 | 59.22 | 55.30 |
| 0.5u x 3.5u | | 78.10 | 63.93 | 59.81 |
| 0.5u x 4u | 74.19 | 77.39 | 68.10 | 63.83 |
| 0.5u x 5u | 73.84 | 63.18 | 74.10 | |

At 5 um the zero flattens the loop gain between 10 and 50 MHz at the slow corner, where both RZ and gm are highest, and the crossover runs out to 53 MHz into the higher poles. At 4 um the slow corner in fast mode crosses over at 36.7 MHz with 9.0 dB of gain margin, and the fast corner keeps 12.4 dB. On OTA2, 0.5u x 3u gave 67.86 degrees at the fast corner in fast mode, and 4 um gave 78.86 but moved the slow-corner crossover from 31.6 to 48.5 MHz.

- OTA1: RZ1 and RZ2 at 0.5u x 4u, 2.17 kOhm at typ, zero near 30 MHz.
- OTA2: RZ1 and RZ2 at 0.5u x 3u, 1.66 kOhm at typ, zero near 55 MHz. The smaller step keeps int2's response closer to the one that theta and kc were fitted to, and the quarter-area input pair stays.
- CC stays at 4.4 pF and no current changes, so the power is unchanged.

cells/ota.sch was a grid of devices joined by labels. It is now drawn with wires on the drawing of ota2.sch, with OTA1's 240u/3u pair, and its netlist equals the old one device for device apart from RZ1 and RZ2.

After the change, from the same command:

| Bench | Corner | Mode | pm_dm_deg | Crossover | pm_cm_deg | Crossover | gate_cm_loop_db |
|---|---|---|---|---|---|---|---|
| int1_loop | typ | slow | 81.75 (code 7) | 10.12 MHz | 73.86 (code 0) | 1.98 MHz | -19.46 |
| int1_loop | typ | fast | 74.20 (code 7) | 27.40 MHz | 80.10 (code 0) | 4.76 MHz | -17.75 |
| int1_loop | slow | slow | 88.65 (code 7) | 10.83 MHz | 76.67 (code 0) | 2.02 MHz | -17.90 |
| int1_loop | slow | fast | 77.41 (code 7) | 36.70 MHz | 86.56 (code 0) | 5.26 MHz | -15.73 |
| int1_loop | fast | slow | 75.45 (code 7) | 9.89 MHz | 72.10 (code 0) | 1.97 MHz | -20.64 |
| int1_loop | fast | fast | 68.10 (code 7) | 21.58 MHz | 74.65 (code 0) | 4.23 MHz | -19.07 |
| int2_loop | typ | slow | 81.64 (code 7) | 10.31 MHz | 72.63 (code 0) | 2.11 MHz | -23.55 |
| int2_loop | typ | fast | 74.01 (code 7) | 27.47 MHz | 77.65 (code 0) | 5.01 MHz | -21.79 |
| int2_loop | slow | slow | 87.14 (code 7) | 10.61 MHz | 75.14 (code 0) | 2.12 MHz | -23.44 |
| int2_loop | slow | fast | 82.36 (code 7) | 31.63 MHz | 82.87 (code 7) | 5.43 MHz | -19.36 |
| int2_loop | fast | slow | 77.17 (code 7) | 10.43 MHz | 71.08 (code 0) | 2.12 MHz | -24.05 |
| int2_loop | fast | fast | 67.86 (code 7) | 23.87 MHz | 73.26 (code 0) | 4.50 MHz | -22.35 |

The inner common-mode loop of int1 rose to -15.7 dB near 100 MHz at the slow corner in fast mode, still well below unity.

The halved-Miller fault (then both CC at 38.2 um square; it now halves the four 27 um units to two, in the schematic and the layout script) read 40.27 degrees at the fast corner in fast mode (code 7, 33.0 MHz) and misses the row at four of the six corners and modes (int1_loop, schematic, on a patched scratch copy).

The faster crossover changes int1's and int2's response, while cupfir/measured_blocks.json, to which the tap script fits theta and kc, was measured with the old RZ. `make blocks` has not been rerun.

## Input pair out of saturation at ff, 1.08 V, 125 C

int1_psrr missed its 55 dB row at the hot_fast_low_supply crossing (crossings notes in doc). The cause is OTA1's input pair, which left saturation there. The first-stage outputs sit one M5 source-gate voltage below the supply, while the tail follows the gates down by one pair gate-source voltage from the 0.40 V common mode. At ff and 125 C the 240u/3u pair ran in deep weak inversion with the lowest threshold of any corner, so its VGS was only 27 mV in slow mode and the tail rose to 0.37 V. The low supply took another 0.12 V off the first-stage outputs, and the pair's saturation voltage, a few thermal voltages in weak inversion, is largest at 125 C. At ss and -40 C the pair needs about 0.24 V of VGS, so the slow corner never saw it.

Operating points of int1_psrr at the crossing, sample 3, schematic (scratch copies of the before and after runs with the OP printed):

| Pair | Mode | o1n | Tail | M1 VDS | M1 VDSsat | M1 gm | M1 gds |
|---|---|---|---|---|---|---|---|
| 240u/3u | slow | 0.502 V | 0.373 V | 0.129 V | 0.147 V | 295 uS | 19.8 uS |
| 240u/3u | fast | 0.482 V | 0.320 V | 0.161 V | 0.159 V | 731 uS | 35.7 uS |
| 144u/5u | slow | 0.502 V | 0.328 V | 0.174 V | 0.157 V | 241 uS | 8.6 uS |
| 144u/5u | fast | 0.482 V | 0.261 V | 0.221 V | 0.182 V | 542 uS | 17.7 uS |

With the pair in triode its drain conductance rises, and the first stage's common mode, which follows the supply, reaches the differential output through the pair's mismatch.

The budget below o1n is shared by the pair and the tail device MNT, and the two ends of the ranges pull it opposite ways. A pair with a lower W/L has a larger VGS and leaves more for itself at ff and 125 C, but takes the same from MNT at ss and -40 C, where MNT's own VDSsat is 0.123 V in fast mode. We tried four changes in a scratch copy of the int1_psrr runs (sample 3, schematic):

| Change | PSRR at the crossing, slow mode | M1 VDS / VDSsat at the crossing, fast mode | Tail / MNT VDSsat at the slow corner, fast mode |
|---|---|---|---|
| none (240u/3u) | 53.3 dB | 0.161 / 0.159 V | 0.161 / 0.123 V |
| pair 160u/4.5u | 61.7 dB | 0.207 / 0.176 V | 0.139 / 0.123 V |
| pair 144u/5u | 64.8 dB | 0.221 / 0.182 V | 0.132 / 0.123 V |
| pair 120u/6u | 69.8 dB | 0.248 / 0.195 V | 0.118 / 0.123 V |
| M5, M6 at 240u/0.5u | 62.6 dB | | |

The 120u/6u pair pushes MNT out of saturation at the slow corner. Doubling M5 raises o1n by only 21 mV at the crossing and doubles the gate load on the Miller node. 160u/4.5u reached 58.8 dB at worst over the 20 samples in slow mode.

- M1 and M2 are now 144u/5u. The gate area stays 720 um2, so the pair's own flicker noise and threshold mismatch are unchanged to first order.
- The pair's gm falls with its W/L, by about a quarter at typ, so OTA1's crossover falls (27.4 to 19.1 MHz at typ in fast mode) and its margins change. No current changes, so the power is unchanged.
- At the slow corner in fast mode MNT keeps only about 10 mV above its VDSsat. This is the limit of a pair-only change.

cells/ota.sch keeps its drawing, and its netlist equals the old one apart from M1 and M2.

After the change (schematic, worst of 20 fixed-seed mismatch samples for int1_psrr, worst of the eight codes for int1_loop):

| Testbench | Corner | Mode | Figure | Before | After |
|---|---|---|---|---|---|
| int1_psrr | hot_fast_low_supply | slow | worst of 20 | 50.9 dB, one sample without a value | 61.4 dB |
| int1_psrr | hot_fast_low_supply | fast | worst of 20 | 57.4 dB | 66.1 dB |
| int1_psrr | typ, slow, fast | both | worst of 20 | 65.4 dB | 67.0 dB (slow, slow mode) |
| offset | typ | fast | sigma of 20 | 0.80 mV | 0.94 mV |
| fir_taps | typ | | fir_tap_ratio, worst of 20 | not recorded at typ | 0.46 % |
| int1_noise | typ | slow | in band, from .noise | 5.9e-10 V^2 | 8.1e-10 V^2 |
| int1_noise | typ | fast | in band, from .noise | 6.8e-10 V^2 | 1.02e-9 V^2 |
| int1_noise | slow | slow, fast | in band, from .noise | | 5.9e-10, 7.3e-10 V^2 |
| int1_noise | fast | slow, fast | in band, from .noise | fast mode 1.05e-9 V^2 | 1.24e-9, 1.66e-9 V^2 |

| Bench | Corner | Mode | pm_dm_deg | Crossover | pm_cm_deg | Crossover | gate_cm_loop_db |
|---|---|---|---|---|---|---|---|
| int1_loop | typ | slow | 77.42 (code 7) | 8.29 MHz | 73.82 (code 0) | 1.96 MHz | -22.48 |
| int1_loop | typ | fast | 72.06 (code 7) | 19.07 MHz | 80.00 (code 0) | 4.72 MHz | -20.04 |
| int1_loop | slow | slow | 83.55 (code 7) | 8.78 MHz | 76.60 (code 0) | 2.00 MHz | -20.59 |
| int1_loop | slow | fast | 79.56 (code 7) | 23.33 MHz | 86.36 (code 0) | 5.19 MHz | -17.12 |
| int1_loop | fast | slow | 71.30 (code 7) | 7.96 MHz | 72.07 (code 0) | 1.96 MHz | -23.62 |
| int1_loop | fast | fast | 65.44 (code 7) | 15.58 MHz | 74.59 (code 0) | 4.20 MHz | -21.39 |

The before figures of int1_psrr at the crossing are from our rerun of the old build, and the others are those of the last runs recorded in these notes and the README. The crossover fell with the pair's gm, from 21.6 to 15.6 MHz at the fast corner in fast mode, and yet the differential margin there fell from 68.10 to 65.44 degrees. We have not traced which pole or zero moved. The halved-Miller fault still applies and reads 35.1 degrees there (code 7, int1_loop on a patched build), so ota1_pm catches it.

The in-band noise at typ rose by 37% in slow mode and 50% in fast mode, and OTA1 now carries 94% and 79% of it. The likely cause is the pair's lower gm, which raises the input-referred noise of the load devices. We did not split the noise by device. The worst, 1.66e-9 V^2 (40.7 uV) at the fast corner in fast mode, stays inside the 2.5e-9 V^2 that the budget allows and the 50 uV of the int1_noise row, with less margin than before. int1_noise was not rerun at the crossings. The offset sigma rose for the same reason.

int2_loop contains no OTA1 device. cupfir/measured_blocks.json was measured with the old pair, and `make blocks` has not been rerun, so theta and kc are not fitted to the slower int1 yet.
