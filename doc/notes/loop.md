# Loop notes

## Start-up ended in a limit cycle

The first whole-modulator run (typ, both modes) came out of reset in a slow limit cycle. While rst_n
is low the delay line holds every tap at 0, so the DAC drives a full-scale differential current into
int1, and both integrators run into the rails within the 16 reset cycles. After reset the loop
swung x1 and x2 from rail to rail with a period of about 50 clock cycles and never settled in the 70
cycles simulated (fast mode, 24-cycle levels, run kept outside the repository). x2 had wound up to
about seven times its design peak of 0.16 V, and with the OTA outputs at the rails neither integrator
kept its virtual ground.

Fix: the capacitor bank has a reset switch across each side, driven from rst_n through an inverter
in cupfir, so both integrators start from zero states. The same short run then settled within about
35 cycles of the reset release and followed all three input levels.

That reset switch tied each OTA output to its own virtual ground, which left OTA2 at its low rail
in reset. The reset that replaced it, and the overload detector that now brings the loop back
without rst_n, are described in the reset and overload notes.
