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
