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

Every figure is from the schematic netlists with estimated wire loads, made by `make crossings`
(one `signoff sim` of crossings/crossings.toml for each testbench and crossing). fir_tap_ratio and
int1_psrr are the worst of 20 fixed-seed mismatch samples, as in their rows. The other testbenches
ran without mismatch. Modes are slow (mode = 0) and fast (mode = 1).

| Row | Testbench | Limit | Mode | cold_slow | hot_fast_low_supply | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|---|---|
| ota1_pm | int1_loop | at least 55 deg | slow | 80.7 | 72.4 | 75.0 | 77.7 |
| ota1_pm | int1_loop | at least 55 deg | fast | 78.3 | 60.2 | 64.6 | 72.5 |
| ota1_cm_pm | int1_loop | at least 45 deg | slow | 77.3 | 73.7 | 73.9 | 76.8 |
| ota1_cm_pm | int1_loop | at least 45 deg | fast | 82.9 | 74.0 | 78.1 | 79.6 |
| ota2_pm | int2_loop | at least 55 deg | slow | 84.7 | 76.8 | 79.6 | 81.6 |
| ota2_pm | int2_loop | at least 55 deg | fast | 86.9 | 69.1 | 74.3 | 80.4 |
| ota2_cm_pm | int2_loop | at least 45 deg | slow | 77.7 | 74.1 | 74.3 | 77.2 |
| ota2_cm_pm | int2_loop | at least 45 deg | fast | 84.0 | 75.5 | 79.4 | 80.6 |
| comp_delay | comp_delay | at most 4 ns | fast clock | 1.81 | 0.92 | 1.81 | 0.62 |
| fir_tap_ratio | fir_taps | at most 2% | | 0.42 | 0.21 | 0.54 | 0.35 |
| int1_psrr | int1_psrr | at least 55 dB | slow | 65.3 | **48.5 (missed)** | 64.7 | 73.6 |
| int1_psrr | int1_psrr | at least 55 dB | fast | 66.7 | **52.9 (missed)** | 66.1 | 74.9 |
| int1 noise, estimate from .noise | int1_noise | no row | slow | 4.38e-10 V^2 | 8.92e-10 V^2 | 4.29e-10 V^2 | 8.75e-10 V^2 |
| int1 noise, estimate from .noise | int1_noise | no row | fast | 5.00e-10 V^2 | 1.07e-9 V^2 | 4.66e-10 V^2 | 1.11e-9 V^2 |

Every block kept working at every crossing, and every row but one was met. The noise figures stay
inside the 2.5e-9 V^2 that the budget allows. int1_noise ran on a copy of int1 and int2 with the
new pins (OTA gates and CMFB nodes brought out), which the testbench needs, and the other
testbenches on the cells with the old pins.

## int1_psrr at ff, 1.08 V, 125 C

int1_psrr misses its row at hot_fast_low_supply in both modes. 4 of the 40 values lie below 55 dB
(samples 1, 3 and 13 in slow mode at 50.4, 48.5 and 53.0 dB, and sample 3 in fast mode at 52.9 dB).
At the same corner with the supply raised, sample 3 gives 74.7 dB at 1.2 V and 76.5 dB or more at
1.32 V, so the loss belongs to the low supply at ff and 125 C. The fast corner of the limits, at
1.32 V, never sees it.

A scratch copy of the testbench that prints OTA1's inner nodes (sample 3, slow mode) shows why. The
first-stage outputs o1n and o1p sit one PMOS source-gate voltage below the supply, at 0.50 V, while
the tail sits at 0.37 V. That leaves 0.13 V across the 240u/3u input pair, against 0.25 V at 1.2 V.
The pair is then at the edge of saturation, so its drain conductance rises, and the first stage's
output common mode, which follows the supply with a gain of 0.99, reaches its differential output
through the pair's mismatch. The supply gain to the
differential first-stage output rises from 3.7e-5 at 1.2 V to 4.7e-4 at 1.08 V.

The case is listed here and not mended, because OTA1 is not changed by this work. It stays a
failing crossing until OTA1 keeps its input pair in saturation at ff, 1.08 V and 125 C.

## Tap settling

fir_taps also prints each tap's settling time to 1% in the virtual ground, which is no row but a
parameter of the model. It is 42 to 46 ns at cold_slow, 73 to 77 ns at hot_fast_low_supply, 52 to 57
ns with slow MOS and fast passives, and 55 to 57 ns with fast MOS and slow passives. The corners of
the limits give 45 ns (slow), 61 ns (typ) and 69 ns (fast) without mismatch. At hot_fast_low_supply
the taps settle in nearly a whole fast-mode period (78.1 ns).
