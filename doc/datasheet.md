# Cupfir datasheet

Cupfir is a second-order, one-bit continuous-time delta-sigma modulator for the telemetry channel of
a power-management chip, built on IHP SG13G2 with sg13_lv MOS, rppd resistors, cap_cmim capacitors
and sg13g2_stdcell logic. It digitises a differential rail voltage or current sense signal. The
feedback DAC is an FIR DAC of four resistor taps at half-period spacing, with a fifth tap for the
half-period loop delay. Every tap is launched by a flip-flop, so no tap carries the comparator's
decision time. A sinc3 decimator by 64 (cupfir_sinc3) follows the modulator.

The specification asks for 68 dB SNDR at -6 dBFS in both modes. Every figure below says whether it
comes from the real-number model, the schematic or the extracted layout of the first integrator
(int1), and which run made it.

## Block diagram

```
            Rin 30k (rppd)    INT1                       R2           INT2 (Rz + C2 bank)
 inp/inn ──/\/\/──┬──[OTA1, C1 bank]── x1 ──/\/\/──┬──[OTA2, Rz + C2 bank]── x2 ──> StrongARM + SR latch
                  │                                │                               (clk rising)  │ dq
            f0 f1 f2 f3 (3 3 3 1 units)      kc (3 units)                                         │
                  ^                                ^                                              │
  q0 (T/2, falling) ── f0, kc        q1 (T, rising) ── f1, bs        q2 (3T/2) ── f2     q3 (2T) ── f3

  bs ──> cupfir_sinc3 (sinc3, decimation by 64) ──> data[18:0], valid
```

Each tap is a whole number of identical 300 kOhm units (eight rppd segments and an inverter supplied
from vref). Rin is ten such units in parallel a side, so the full scale is set by a resistor ratio.
An overload detector and a reset synchroniser built from sg13g2_stdcell cells sit beside the loop.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| vdd | supply | | 1.08 to 1.32 V |
| vss | supply | | ground |
| vref | input | analog | 0.80 V reference, the DAC level and the differential full scale. It also supplies the DAC drivers and the VCM divider |
| ibias | input | analog | 10 uA bias current, sunk by the IP |
| clk | input | clk | 12.8 MHz (mode 1) or 3.2 MHz (mode 0), duty 50 +- 2 % |
| mode | input | static | 1 selects the fast mode, 0 the slow mode |
| trim2, trim1, trim0 | input | static | capacitor bank trim code, 4 trim2 + 2 trim1 + trim0, nominal 3 |
| rst_n | input | asynchronous, released on clk | low clears the delay line and both integrators |
| inp, inn | input | analog | differential input, common mode 0.40 V, 30 kOhm to a virtual ground on each side |
| bs | output | clk | bitstream, changes after the rising clk edge. High stands for +1 and low for -1 |

The logic inputs and bs swing between vss and vdd. The triangular-weighted mean of bs, read as +1 and
-1, tracks (inp - inn) / vref.

## Modes

| mode | Clock | Band | Oversampling ratio | Decimated rate | Bias |
|---|---|---|---|---|---|
| 1 (fast) | 12.8 MHz | 100 kHz | 64 | 200 kS/s | first stages at four times the slow-mode bias, OTA second stages 60 uA a side |
| 0 (slow) | 3.2 MHz | 25 kHz | 64 | 50 kS/s | OTA second stages 40 uA a side |

The mode pin switches the capacitor banks to four times their fast-mode size, shorts one segment of
Rz and of R2, and scales the bias. mode and the trim code are meant to be static. The benches set
them before rst_n rises, and a change while the loop runs has not been simulated.

## Supplies and bias

- vdd supplies the OTAs, the comparator and the logic, from 1.08 to 1.32 V, at -40 to 125 C.
- vref must be a low-impedance 0.80 V source, because each DAC unit is switched between vref and
  ground and the drivers are supplied from it. The VCM divider draws 4 uA from vref. The power rows
  count vdd and vref together.
- ibias is a 10 uA current sunk by the IP. The bias cell mirrors it to both integrators, four times
  larger in fast mode.
- The input common mode is 0.40 V, half of vref, which the IP also generates internally (VCM) for its
  OTAs. The input source drives Rin, 30 kOhm a side, into a virtual ground at VCM.
- The benches decouple vdd with 1 nF and vref with 100 pF, as a board would, and drive the inputs and
  clk through 100 and 50 ohm.

## Reset and start-up

While rst_n is low the delay line holds every tap at 0, each capacitor bank joins its two virtual
grounds and its two outputs, and the comparator clock is held low. bs stays low. The loop is released
on a falling clk edge 16 periods after rst_n rises (17 if rst_n rises within about 1 ns before a
falling edge), which gives both OTAs time to settle their common mode after the supply ramp. clk must
run for the release to happen. The first decision after the release is a 1, and x2 is within 50 mV of
zero at the release (rows reset_state and reset_first_decision).

The input may already be applied when the loop is released. With a DC input of 0.7 of full scale of
either sign applied before rst_n rises, the reading settles within 1 %FS and every OTA output stays at
0.15 V or more through the release, at typ, slow and fast in both modes (`make release`, twelve runs;
in CI rows release_settling and release_output_low hold the slow corner in fast mode, where OTA2 has
least headroom).

## Overload

A one-bit second-order loop can be pushed into a limit cycle by an input beyond its stable range, and
Cupfir brings itself back. The overload detector counts falling clk edges while two consecutive
decisions are equal. After a run of 17 equal bits it resets the loop for 16 periods, as rst_n does,
and then releases it in the same way, with the input applied. No action is needed from the user, but
bs stays low during such a reset, so a decimated output that spans it is wrong.

- In the ideal loop the longest run of equal bits at 0.8 of full scale is 13 or 14 over the trimmed
  gain range (0.97 to 1.03), so the detector does not fire on a stable input of that size.
- Untrimmed at the fast corner the loop makes runs of up to 20 at 0.8 of full scale and would see
  overload resets there. The trim code must therefore be set before inputs above 0.7 of full scale
  are applied.
- In the model's amplitude sweep with the ideal loop (below), SNDR falls sharply between -2 and
  -1 dBFS in both modes.
- After 64 periods at 1.2 of full scale, the reading is back within 1 %FS 256 periods after the
  input returns (row overload_recovery).

## Trim

The integrator RC products spread by about 20 % over the process and temperature corners. Each bank
holds 13 fixed units and trim units of 1, 2 and 4. In slow mode a bank three times as large (39 fixed
units and 3, 6 and 12) is switched in beside it. Both integrators take the same code. A step of the code is a sixteenth of the nominal
capacitance in either mode, and the eight codes cover integrator gains of 0.81 to 1.25.

The code is chosen at the system's own ports:

1. Apply a test tone in the band at about -6 dBFS, keeping the input below 0.7 of full scale.
2. For each of the eight codes, set the code with rst_n low, release rst_n, discard the outputs that
   cover the start-up, and record the decimated output.
3. Take the in-band noise of each record with the tone removed.
4. Fit a parabola to the noise in dB against the code, and keep the code nearest its minimum.

A single record scatters by a few dB with the phase of the tone, so the fit over all codes picks more
reliably than the lowest reading alone. The model bench picks its code by exactly this procedure
before it measures the sndr row. The transistor runs use the nominal code 3 at every corner.

## Decimator

cupfir_sinc3 (rtl/cupfir_sinc3.sv) filters bs by ((1 - z^-64) / (1 - z^-1))^3 and keeps one sample in
64. Three integrators run at the clk rate and three combs at the output rate. It is clocked on the
rising clk edge, as bs is launched.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | the modulator's clock |
| rst_n | input | 1 | synchronous reset, active low |
| bs | input | 1 | the modulator's bitstream, 1 is +1 and 0 is -1 |
| data | output | 19 | two's complement output, full scale +-2^18 |
| valid | output | 1 | high for one clk period when data is new, once every 64 periods |

The filter has a gain of 64^3 = 2^18, so an input at full scale reads 2^18. That one code does not fit
in 19 bits and is clipped to 2^18 - 1. The filter's group delay is 94.5 clk periods. Its droop is
0.67 dB at a quarter of the band edge, 2.74 dB at half of it and 11.8 dB at the band edge, so an
application that needs a flat band must follow it with a compensation filter. The filter spans 190
input samples, so the outputs that cover the decimator's own reset, the modulator's 16-period reset
and the loop's settling must be discarded.

## Performance

### Model

![Model output spectrum at -6 dBFS](model_spectrum.png)

Output spectrum of the real-number model at -6 dBFS in both modes, Hann window, 2^15 samples, with
the band shaded and SNDR in the legend: 69.02 dB (fast mode) and 70.04 dB (slow mode). The model runs
with the block parameters that the model bench measured at typ in the clean-clone CI job of commit
56dfa3f (int1 extracted, the other blocks schematics), at the nominal trim code 3, with the input
noise from int1_noise (an estimate from .noise). Plotted by cupfir.datasheet (`make datasheet`
with that job's two typ parameter files joined into one as DATASHEET_PARAMS) at commit 56dfa3f.

![Model SNDR against input amplitude](model_sndr.png)

SNDR of the same model against the input amplitude at 15 levels from -60 to 0 dBFS, 2^14 samples a
point to keep the run short, so each point scatters by about 1 dB. Same run and parameters as the
spectrum. SNDR falls sharply between -2 and -1 dBFS in both modes.

The sndr row itself is judged by the model bench at each corner and mode, with that corner's block
parameters, at the code that the trim procedure picks, on three pooled records (results below).

### Transistors

![DC transfer on transistors](dc_transfer.png)

Triangular-weighted bitstream reading of the adc bench against the applied DC level (0.25, -0.5 and
0.7 of full scale), and its error, on transistors with the extracted int1 and the other blocks as
schematics, read by cupfir.bitstream. The waves are those of the clean-clone CI job of commit
56dfa3f: `signoff run` on the kit's cards in five runs, and `make gateoff-stopped` (gate current off)
at the slow corner in fast mode, where the kit's cards stopped the run. Plotted by cupfir.datasheet
(`python3 -m cupfir.datasheet --only dc`, in that job's work tree) at commit 56dfa3f.

### int1 layout

![int1 as drawn](int1_layout.png)

int1 (OTA1, the C1 bank, the FIR taps and Rin) as drawn by the Magic script, from `make layout-png`.
It covers 0.669 mm2. The layout notes describe the floorplan and the matching.

## Results

Every row of the specification's limits files is listed, one row a line. The figures are those of
the clean-clone CI job of commit 56dfa3f (`.ci/run`: `signoff run` on signoff/cupfir.toml and
signoff/int1.toml, `make gateoff-stopped`, `make overload-stopped` and `make release-stopped`), as the
README's results table gives them, and, where the row says so, of `make release`. Worst means the worst of the three corners (typ; slow: ss, 1.08 V, -40 C; fast: ff,
1.32 V, 125 C), of the modes named and, for the loop benches, of the eight trim codes. Mismatch rows
draw 20 fixed seeds a corner. "Pending (tool)" marks a row for which the kit's model cards stop the
transient (transient stop notes); its figure then comes from the stand-in, the same deck on a copy
of the sg13_lv cards with the gate current off. Noise figures are estimates from .noise.

| Row | Limit | Corner | Mode | Figure | Source | Run |
|---|---|---|---|---|---|---|
| function_typ | at most 1 %FS | typ | both | 0.0696 (slow) and 0.0697 %FS (fast) | extracted int1 | signoff run, adc |
| dc_track | at most 1 %FS | all | both | pending (tool): at most 0.1002 %FS where the kit's cards ran through (all but the slow corner in fast mode); 0.1002 %FS there with the gate current off | extracted int1 | signoff run, adc; make gateoff-stopped |
| power_fast | at most 1.6 mW | typ | fast | 0.757 mW | extracted int1 | signoff run, adc |
| power_slow (stretch) | at most 0.5 mW | typ | slow | 0.375 mW | extracted int1 | signoff run, adc |
| agreement | at most 1 %FS | all | both | pending (tool): 0.433 to 0.529 %FS where the kit's cards ran through; 0.385 %FS at the slow corner in fast mode with the gate current off | model against extracted int1 | signoff run, adc (cupfir.agreement); make gateoff-stopped |
| sndr | at least 68 dB at -6 dBFS | all | both | 68.40 dB (slow corner, fast mode) to 69.79 dB at the chosen codes | model, blocks from extracted int1 | signoff run, model |
| ota1_pm | at least 55 deg | worst: fast | fast | 59.45 deg | extracted int1 | signoff run, int1_loop |
| ota1_cm_pm | at least 45 deg | worst: fast | slow | 61.94 deg | extracted int1 | signoff run, int1_loop |
| ota2_pm | at least 55 deg | worst: fast | fast | 67.58 deg | schematic | signoff run, int2_loop |
| ota2_cm_pm | at least 45 deg | worst: fast | slow | 70.79 deg | schematic | signoff run, int2_loop |
| comp_delay | at most 4 ns at 1 mV overdrive | worst: slow | | 1.81 ns | schematic, estimated wire loads | signoff run, comp_delay |
| fir_tap_ratio | at most 2 % | worst: typ, 20 samples a corner | | 0.4425 % | extracted int1 | signoff run, fir_taps (signoff/cupfir.toml) |
| int1_psrr | at least 55 dB | worst: slow, 20 samples a corner | fast | 61.9 dB at the worst of the 20 seeds drawn, with int2 left out of the bench; not a bound over mismatch | extracted int1 | signoff run, int1_psrr |
| offset_sigma (stretch) | at most 3 mV | typ, 20 samples | fast | 0.727 mV | extracted int1 | signoff run, offset |
| decimator_bench | 0 failures | RTL | | 0 | RTL with the model's bitstream | signoff run, decimator_sim |
| decimator_reset | 0 unknown outputs | RTL | | 0 | RTL in Icarus | signoff run, decimator_sim |
| flow_setup_slack | at least 0 ns, 5 % derate | slow and fast libraries | | 57.43 ns | routed decimator | signoff run, decimator_flow |
| flow_hold_slack | at least 0 ns, 5 % derate | slow and fast libraries | | 0.114 ns | routed decimator | signoff run, decimator_flow |
| flow_violations | 0 | | | 0 | routed decimator | signoff run, decimator_flow |
| fir_tap_ratio (int1 alone) | at most 2 % | worst: fast, 20 samples a corner | | 0.4705 % | extracted int1 | signoff run, fir_taps (signoff/int1.toml) |

The chosen trim codes were 4 and 4 at typ (slow and fast mode), 1 and 2 at the slow corner and 5 and 6
at the fast corner; the code that each corner's RC product calls for was 3 and 2, 0 and 0, and 6 and 5.

The project adds rows of its own in signoff/cupfir.toml, and the drawn int1 must pass DRC and LVS.

| Row | Limit | Corner | Mode | Figure | Source | Run |
|---|---|---|---|---|---|---|
| reset_state | at most 50 mV | typ and slow | both | pending (tool): 1.40 and 1.88 mV at typ (slow, fast mode) and 14.2 mV at the slow corner in slow mode; 11.9 mV at the slow corner in fast mode with the gate current off | extracted int1 | signoff run, adc; make gateoff-stopped |
| reset_first_decision | a 1 | typ and slow | both | pending (tool): a 1 in every run that went through, on either set of cards | extracted int1 | signoff run, adc; make gateoff-stopped |
| x1_swing | at most 0.6 V | all | both | pending (tool): 0.432 V at worst (fast corner, fast mode) on the kit's cards; 0.291 V at the slow corner in fast mode with the gate current off | extracted int1 | signoff run, adc; make gateoff-stopped |
| x2_swing | at most 0.6 V | all | both | pending (tool): 0.136 V at worst (fast corner, fast mode) on the kit's cards; 0.063 V at the slow corner in fast mode with the gate current off | extracted int1 | signoff run, adc; make gateoff-stopped |
| ota_output_low | at least 0.15 V | all | both | pending (tool): 0.192 V at worst (fast corner, fast mode) on the kit's cards; 0.256 V at the slow corner in fast mode with the gate current off | extracted int1 | signoff run, adc; make gateoff-stopped |
| overload_recovery | at most 1 %FS | typ | both | pending (tool): the kit's cards stop both runs; 0.0876 (slow) and 0.0566 %FS (fast) with the gate current off | extracted int1 | signoff run, overload; make overload-stopped |
| release_settling | at most 1 %FS | slow, +-0.7 of full scale | fast | pending (tool): the kit's cards stop both runs; 0.0689 (-0.7) and 0.1169 %FS (+0.7) with the gate current off. At typ, slow and fast in both modes (`make release`, twelve runs, at commit 5da412d): 0.0208 to 0.1359 %FS | extracted int1 | signoff run, release; make release-stopped |
| release_output_low | at least 0.15 V | slow, +-0.7 of full scale | fast | pending (tool): the kit's cards stop both runs; at least 0.235 V with the gate current off. The twelve runs: 0.194 V at worst | extracted int1 | signoff run, release; make release-stopped |
| int1_noise (stretch) | at most 50 uV rms | all | both | 25.3 to 42.0 uV rms, worst at the fast corner in fast mode, estimates from .noise | extracted int1 | signoff run, int1_noise |
| comp_offset (stretch) | none | all, 20 samples a corner | | sigma 2.43 (slow) to 6.65 mV (fast), 3.74 mV at typ | schematic | signoff run, comp_offset |
| int1 layout | DRC clean, LVS match | | | DRC clean (the kit's KLayout deck), LVS match, 0.669 mm2, 14.1 pF of extracted wiring | extracted int1 | signoff run, signoff/int1.toml |
