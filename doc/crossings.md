# Crossings

The corners of the limits move process, supply, temperature and passives together (ss at 1.08 V
and -40 C with slow passives, ff at 1.32 V and 125 C with fast passives). The specification's
ranges also allow the combinations below, so each block's shortest testbench was run once at each
of them with `make crossings`, outside CI. The corners are defined in crossings/crossings.toml,
which includes the project's configuration and stays out of signoff/ so that CI does not run it.

| Crossing | MOS | Supply | Temperature | rppd, cap_cmim, HBT |
|---|---|---|---|---|
| cold_slow | ss | 1.08 V | -40 C | wcs, wcs, wcs |
| hot_fast_low_supply | ff | 1.08 V | 125 C | bcs, bcs, bcs |
| slow_mos_fast_passives | ss | 1.08 V | -40 C | bcs, bcs, wcs |
| fast_mos_slow_passives | ff | 1.32 V | 125 C | wcs, wcs, bcs |

cold_slow is the slow corner of the limits. It is run again here so that all four crossings come
from one build.

## Results

Every figure is from the schematic netlists with estimated wire loads, made by `make crossings` on
the build of the landing that closed the corners (one `signoff sim` of crossings/crossings.toml for
each testbench and crossing, with OTA1's 144u/5u pair, the lengthened Miller resistors, the reworked
reset and the refitted taps). fir_tap_ratio and int1_psrr are the worst of 20 fixed-seed mismatch
samples, as in their rows, and the loop benches the worst of the eight trim codes. The other
testbenches ran without mismatch. Modes are slow (mode = 0) and fast (mode = 1).

| Row | Testbench | Limit | Mode | cold_slow | hot_fast_low_supply | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|---|---|
| ota1_pm | int1_loop | at least 55 deg | slow | 83.5 | 70.1 | 74.3 | 79.4 |
| ota1_pm | int1_loop | at least 55 deg | fast | 79.5 | 64.3 | 68.5 | 76.7 |
| ota1_cm_pm | int1_loop | at least 45 deg | slow | 76.6 | 71.9 | 71.7 | 76.3 |
| ota1_cm_pm | int1_loop | at least 45 deg | fast | 86.3 | 73.7 | 78.3 | 81.7 |
| ota2_pm | int2_loop | at least 55 deg | slow | 86.8 | 76.5 | 79.7 | 83.4 |
| ota2_pm | int2_loop | at least 55 deg | fast | 82.2 | 66.9 | 70.2 | 79.6 |
| ota2_cm_pm | int2_loop | at least 45 deg | slow | 74.9 | 70.8 | 70.2 | 74.9 |
| ota2_cm_pm | int2_loop | at least 45 deg | fast | 82.5 | 72.3 | 75.7 | 79.0 |
| comp_delay | comp_delay | at most 4 ns | fast clock | 1.81 | 0.92 | 1.81 | 0.62 |
| fir_tap_ratio | fir_taps | at most 2% | | 0.46 | 0.62 | 0.53 | 0.51 |
| int1_psrr | int1_psrr | at least 55 dB | slow | 67.1 | 61.4 (19 of 20 samples, see below) | 66.2 | 77.1 |
| int1_psrr | int1_psrr | at least 55 dB | fast | 67.6 | 66.1 | 66.7 | 74.1 |
| int1_noise, estimate from .noise | int1_noise | stretch, at most 50 uV rms | slow | 24.4 uV (5.9e-10 V^2) | 35.5 uV (1.26e-9 V^2) | 24.2 uV (5.8e-10 V^2) | 35.4 uV (1.26e-9 V^2) |
| int1_noise, estimate from .noise | int1_noise | stretch, at most 50 uV rms | fast | 26.9 uV (7.3e-10 V^2) | 40.8 uV (1.67e-9 V^2) | 26.3 uV (6.9e-10 V^2) | 41.5 uV (1.72e-9 V^2) |

Every block kept working at every crossing, and every row was met by every run that gave a value.
One int1_psrr run gave none: sample 20 at hot_fast_low_supply in slow mode, whose operating point
did not converge and left the OTA1 outputs outside 0.15 to 0.65 V, which fails the run (section
below). Which sample this hits moves with the circuit: before the last OTA1 change it was sample 6
at fast_mos_slow_passives in fast mode. It stands here as a listed failure of the testbench. The
noise figures stay inside the 2.5e-9 V^2 that the budget allows.

## int1_psrr at ff, 1.08 V, 125 C

int1_psrr missed its row at hot_fast_low_supply in both modes with OTA1's first 240u/3u input pair.
Our rerun of that build (`signoff sim` of crossings/crossings.toml, int1_psrr, hot_fast_low_supply,
both modes, schematic) gave 50.9 dB at worst in slow mode (samples 1, 2, 3 and 6 below 55 dB) and
57.4 dB in fast mode. An earlier run had read 48.5 and 52.9 dB. At the same corner with the supply
raised, sample 3 gave 74.7 dB at 1.2 V and 76.5 dB or more at 1.32 V in the earlier run, so the loss
belongs to the low supply at ff and 125 C.

The cause is that the input pair left saturation. The first-stage outputs sit one M5 source-gate
voltage below the supply, at 0.50 V, and the tail sits one pair gate-source voltage below the 0.40 V
gates. At ff and 125 C that gate-source voltage was only 27 mV in slow mode, so the tail rose to
0.37 V and left 0.13 V across the pair against a saturation voltage of 0.15 V (sample 3). The
pair's drain conductance then rises, and the first stage's output common mode, which follows the
supply, reaches its differential output through the pair's mismatch. The OTA design notes give the
operating points and the sizes that were tried (section on the input pair at ff, 1.08 V, 125 C).

M1 and M2 are now 144u/5u, with the same 720 um2 of gate area. Their larger gate-source voltage
lowers the tail by 45 mV (slow mode) and 59 mV (fast mode) at this crossing, so the pair keeps 0.17
and 0.22 V against saturation voltages of 0.16 and 0.18 V (sample 3). int1_psrr now reads
61.4 dB at worst in slow mode and 66.1 dB in fast mode at hot_fast_low_supply, and every value of
the other crossings and of the corners of the limits holds with more than 11 dB to spare. The
figures come from `signoff sim crossings/crossings.toml int1_psrr --at mode=0,1` at each crossing and
`signoff sim signoff/cupfir.toml int1_psrr --corner typ,slow,fast --at mode=0,1`, on the schematic.
The table above comes from `make crossings` on the final build, after this change and the others of
the landing, and shows the same 61.4 dB over the 19 samples that gave a value.

In the run just after the change, sample 6 at fast_mos_slow_passives in fast mode gave no value, and
in the final run sample 20 at hot_fast_low_supply in slow mode, with OTA1's outputs outside their
range in the same way. For sample 6 the operating point did not converge
(gmin and source stepping failed), and ngspice's transient operating point ended with the servo's
integrator far from its DC state and OTA1's outputs at 0.001 and 1.31 V, so the testbench stopped
on its output check. That point is no DC solution of the testbench, because the integrator holds
0.41 V where its DC gain of 1e4 on the 1.3 V output difference asks for about -1.3e4 V. Before the change the same happened to sample 5 at hot_fast_low_supply in slow
mode, and which sample it hits moves with the circuit. In a scratch copy of the run with nodesets
added on OTA1's first-stage outputs (0.45 V), tail (0.25 V) and CMFB node (0.6 V), the operating point
converges without stepping and sample 6 reads 86.0 dB, while sample 1 reads the same as in the
signoff run within 0.01 dB. It is a convergence failure of the testbench, not a state of the
circuit. The testbench is not changed by this work, so the run stays without a value.

## Tap settling

fir_taps also prints each tap's settling time to 1% in the virtual ground, which is no row but a
parameter of the model. It is 42 to 46 ns at cold_slow, 52 to 57 ns with slow MOS and fast
passives, and 55 to 57 ns with fast MOS and slow passives. The corners of
the limits give 45 ns (slow), 61 ns (typ) and 69 ns (fast) without mismatch. At hot_fast_low_supply
the taps took 73 to 77 ns, nearly a whole fast-mode period (78.1 ns), with OTA1's input pair out of
saturation, and take 42 to 58 ns with the 144u/5u pair. The other figures are from before that
change.
