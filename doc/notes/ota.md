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
