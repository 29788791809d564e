# Noise and comparator offset notes

## First-integrator noise

int1_noise is a .noise run of int1 in the set-up of int1_psrr: the DC servo outside the IP, the
DAC at the static code 1 0 1 0, and int2 on x1 as in int1_loop. The output is the differential x1
and the input is the servo's differential source, ahead of the bench's 100 ohm source resistors. We
integrate the input-referred density from 10 Hz to the band edge (25 kHz in slow mode, 100 kHz in
fast mode). Flicker noise below 10 Hz moves a reading as slowly as an offset does, and the offset
bench covers that. The low end matters, because OTA1's flicker noise dominates. At typ about half of
the slow-mode figure lies below 1 kHz.

ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure
here is an estimate from .noise, with the DAC switches static. ngspice's noise2 plot holds each
integrated total as an rms voltage, and the devices' contributions add in squares to within 1e-4 of
the total. cupfir.noise groups them and fails the run if the Rin or DAC resistors contribute
nothing, or if the contributions do not add up to the total.

The bench gets the new int1 and int2 pins (OTA gates and CMFB nodes brought out, joined at the
instance). It runs through signoff sim only, because signoff run skips a bench that no row uses
(`make noise`).

With OTA1's first 240u/3u input pair:

| Corner | Mode | Band | In-band noise | rms | Density at band edge | Rin | DAC | OTA1 |
|---|---|---|---|---|---|---|---|---|
| typ | slow | 10 Hz to 25 kHz | 5.88e-10 V^2 | 24.2 uV | 73 nV/rtHz | 4.2% | 4.3% | 91.4% |
| typ | fast | 10 Hz to 100 kHz | 6.76e-10 V^2 | 26.0 uV | 52 nV/rtHz | 15.6% | 15.7% | 68.7% |
| slow | slow | 10 Hz to 25 kHz | 4.38e-10 V^2 | 20.9 uV | 64 nV/rtHz | 4.8% | 4.9% | 90.3% |
| slow | fast | 10 Hz to 100 kHz | 5.00e-10 V^2 | 22.4 uV | 46 nV/rtHz | 17.8% | 17.9% | 64.2% |
| fast | slow | 10 Hz to 25 kHz | 8.58e-10 V^2 | 29.3 uV | 86 nV/rtHz | 3.5% | 3.6% | 92.9% |
| fast | fast | 10 Hz to 100 kHz | 1.05e-9 V^2 | 32.3 uV | 60 nV/rtHz | 12.3% | 12.3% | 75.3% |

The shares are of the input-referred noise power. All figures are schematic, estimates from .noise,
from int1_noise runs made with `signoff sim` without mismatch, on a copy of int1 and int2 with the
new pins. The rest (bias cell, servo, int2, DAC drivers) is below 0.1%.

OTA1's input pair is now 144u/5u, which keeps it in saturation at ff, 1.08 V and 125 C (OTA design
notes, section on the input pair). The same runs with that pair give:

| Corner | Mode | Band | In-band noise | rms | Density at band edge | Rin | DAC | OTA1 |
|---|---|---|---|---|---|---|---|---|
| typ | slow | 10 Hz to 25 kHz | 8.06e-10 V^2 | 28.4 uV | 82 nV/rtHz | 3.1% | 3.1% | 93.8% |
| typ | fast | 10 Hz to 100 kHz | 1.02e-9 V^2 | 31.9 uV | 56 nV/rtHz | 10.3% | 10.4% | 79.2% |
| slow | slow | 10 Hz to 25 kHz | 5.93e-10 V^2 | 24.4 uV | 72 nV/rtHz | 3.6% | 3.6% | 92.8% |
| slow | fast | 10 Hz to 100 kHz | 7.26e-10 V^2 | 26.9 uV | 50 nV/rtHz | 12.3% | 12.3% | 75.3% |
| fast | slow | 10 Hz to 25 kHz | 1.24e-9 V^2 | 35.2 uV | 99 nV/rtHz | 2.5% | 2.5% | 95.1% |
| fast | fast | 10 Hz to 100 kHz | 1.66e-9 V^2 | 40.7 uV | 66 nV/rtHz | 7.7% | 7.8% | 84.5% |

The density at the band edge rose by 8 to 15%, and the integrated figures by 35 to 60%, so most of
the rise is flicker noise below the band edge. The worst, 1.66e-9 V^2 at the fast corner in fast
mode, is still inside the 2.5e-9 V^2 of the budget. The bullets below refer to the first table.

- The resistors make noise. Rin alone gives 1.05e-10 V^2 at typ in fast mode, close to the 9.9e-11
  V^2 of 4kTR for 30 kOhm a side over 100 kHz, and the DAC gives as much again.
- The worst figure, 1.05e-9 V^2 at the fast corner in fast mode, is well inside the 2.5e-9 V^2 that
  the budget allows for thermal and flicker noise at 125 C.
- At typ the estimates are within 2.5% of the older figures without a bench (5.8e-10 V^2 in slow
  mode and 6.6e-10 V^2 in fast mode, also from 10 Hz).

The share of the integrated output noise, which the bench also prints (rppd_output_share_pct), is
only 0.6% (slow mode) and 2.9% (fast mode) at typ. The servo and the integrator give the output
density a steep low-frequency weighting, so that share is ruled by OTA1's flicker noise and says
little about the resistors.

## Comparator offset and memory

comp_offset finds the comparator's threshold after a 1 and after a 0 by two binary searches in one
transient. Each group of four decisions is a prime 10 mV above probe A, probe A, a prime 10 mV
below probe B, and probe B. After each probe the bench moves that probe against the decision by the
group's step, which halves from 16 mV. Ten groups (40 decisions) cover +-32 mV and end with a step
of 31 uV. The inputs come from 2 kOhm and 0.2 pF as in comp_delay, and the latch drives the main-tap
flip-flop. cupfir.compoffset reads each probe at the comparator input and each decision at the
falling edge. It fails a run whose decision is not at a logic level, whose threshold is outside the
range, or whose probes disagree by more than 20 uV.

Offset is the mean of the two thresholds and memory half their difference, as in comp_memory, so a
positive memory leans towards the other decision. The project row comp_offset prints the offset's
sigma over 20 fixed-seed mismatch samples at each corner, with a clock of 12.8 MHz. It is a stretch
row with no limit, so it gates nothing. The memory of each sample is printed beside it.

| Corner | Offset, nominal | Offset sigma, 20 samples | Memory, nominal | Memory over 20 samples |
|---|---|---|---|---|
| typ | 0.10 mV | 3.74 mV | 0.61 mV | 0.53 to 0.66 mV (mean 0.61) |
| slow | 0.01 mV | 2.43 mV | 0.33 mV | 0.28 to 0.37 mV (mean 0.32) |
| fast | 0.28 mV | 6.65 mV | 0.99 mV | 0.84 to 1.08 mV (mean 0.99) |

These are schematic figures from `signoff sim signoff/cupfir.toml comp_offset`, on the kit's cards
at gear and reltol 1e-4, which signoff sets for every bench. The 60 runs of the row took 8.1
CPU-minutes (6.8 s at typ to 9.1 s at fast a run, models loaded each time), which CI's CPU time
gains. None stopped, since
40 decisions are far below the 473 after which the comparator alone first stopped at the slow
corner.

The comparator's offset reaches the loop input divided by the gain of both integrators, so its sigma
matters to the model, not to DC tracking. At typ and fast the nominal figures agree with comp_memory within its
0.05 mV steps.

### Memory at the slow corner depends on the integration

At the slow corner comp_memory reads a memory of 0.025 to 0.050 mV, where comp_offset reads 0.33
mV. comp_memory runs at the trapezoidal rule and reltol 1e-3, the settings of the adc bench. The
comp_memory deck itself at gear and reltol 1e-4 reads 0.35 mV (slow corner, fast mode), and the
comp_offset deck at the trapezoidal rule and reltol 1e-3 reads 6.31 mV. At gear with reltol 1e-5
comp_offset reads 0.33 mV (slow) and 0.58 mV (typ), and at gear 1e-4 with a largest step of T/400
0.31 mV and 0.59 mV. The memory is therefore about 0.3 mV at the slow corner, and a decision near
balance from a run at the trapezoidal rule and 1e-3 is suspect there, including those of the adc
runs. These checks ran on scratch copies of the decks through signoff sim, without mismatch.

With the slow-mode clock (3.2 MHz) the nominal figures move by less than 0.01 mV (offset 0.11, 0.01
and 0.29 mV, memory 0.60, 0.32 and 0.98 mV at typ, slow and fast), so the row runs with the
fast-mode clock alone.

### Bench failures met

- The first int1_noise run wrote no spectrum. A summary interval longer than the sweep leaves
  noise1 with a single point. The run now summarises at every point and writes only the two total
  spectra from noise1.
- The first comp_offset deck loaded the latch with the whole delay line and took 31 s of simulation
  a run. The later stages do not reach the comparator. With the main-tap flip-flop alone the
  threshold is the same (memory 0.327 mV both ways at the slow corner) and a run takes 6 s.
