# Cupfir

Cupfir is a second-order continuous-time delta-sigma modulator IP for the telemetry channel of a
power-management chip, on IHP SG13G2. Its feedback DAC is an FIR DAC whose taps are solved
numerically, with a compensation tap for the half-period loop delay. A mode pin selects a 12.8 MHz
clock for a 100 kHz band or 3.2 MHz for 25 kHz, both at an oversampling ratio of 64.

```
            Rin (rppd)        INT1                       R2          INT2 (Rz + C2 bank)
 inp/inn ──/\/\/──┬──[OTA, C1 bank]── x1 ──/\/\/──┬──[OTA, Rz + C2 bank]── x2 ──> StrongARM + SR latch
                  │                               │                               (clk rising)  │ dq
            f0 f1 f2 f3 (3 3 3 1 units)     kc (3 units)                                         │
                  ^                               ^                                              │
  q0 (T/2, falling) ── f0, kc        q1 (T, rising) ── f1, bs        q2 (3T/2) ── f2     q3 (2T) ── f3
```

Every tap is a whole number of identical 300 kOhm units (`dac_unit`: eight rppd segments and a
driver powered from VREF), launched by a flip-flop of the delay line, so no tap carries the
comparator's decision time.

## Results

Figures are from the schematic (transistors, kit rppd and cap_cmim, estimated wire loads) unless
marked otherwise. The run that made each figure is named in the last column.

| Row | Limit | Corner | Mode | Figure | From |
|---|---|---|---|---|---|
| function_typ, DC tracking | at most 1 %FS | typ | fast | pending (tool): since the reset change the kit's model stops the transient at 13.009 us; with the gate current off 0.036 %FS | schematic, gateoff |
| function_typ, DC tracking | at most 1 %FS | typ | slow | pending (tool): the kit's model stops the transient (125.469 us since the reset change); with the gate current off 0.074 %FS | schematic, gateoff |
| dc_track | at most 1 %FS | all | both | pending (tool): the kit's model stops three of the six runs; the other three give 0.174 (typ fast), 0.100 (slow fast) and 0.120 %FS (fast slow); with the gate current off 0.219 / 0.174 (typ), 0.052 / 0.072 (slow) and 0.120 / 0.056 %FS (fast), slow / fast mode. Since the reset change both typical runs stop too, the gate current off gives 0.074 / 0.036 %FS there, and the other corners were not rerun | schematic, adc and gateoff |
| power_fast | at most 1.6 mW | typ | fast | pending (tool): since the reset change the kit's model stops the transient; 0.757 mW with the gate current off | schematic, gateoff |
| power_slow (stretch) | at most 0.5 mW | typ | slow | not measured on the kit's cards (stopped); 0.375 mW with the gate current off | schematic, gateoff |
| reset_state | at most 50 mV | typ, slow | both | pending (tool) on the full adc runs, which the kit's model stops after the release; 17.4 / 13.0 mV at typ and 5.1 / 19.6 mV at slow in a short cut of the adc deck on the kit's cards (fast / slow mode) | schematic, adc cut |
| reset_first_decision | a 1 | typ, slow | both | pending (tool), as reset_state; a 1 in every run | schematic, adc cut |
| overload_recovery | at most 1 %FS | typ | both | 0.057 %FS in slow mode; fast mode pending (tool), the kit's model stops the transient, 0.106 %FS with the gate current off | schematic, overload |
| agreement | at most 1 %FS | all | both | not measured: the model is not built yet | |
| sndr | at least 68 dB | all | both | not measured: the model is not built yet; the loop with the blocks measured at typ gives 69.5 (fast) and 69.8 dB (slow), the ideal loop 70.0 to 70.6 dB at -6 dBFS | loop model (cupfir.ctloop), tap script |
| ota1_pm | at least 55 deg | worst: fast | fast | 65.4 deg | schematic, int1_loop |
| ota1_cm_pm | at least 45 deg | worst: fast | slow | 72.1 deg | schematic, int1_loop |
| ota2_pm | at least 55 deg | worst: fast | fast | 70.6 deg | schematic, int2_loop (the break at the gates hides OTA2's gate load, see R3.8) |
| ota2_cm_pm | at least 45 deg | worst: fast | slow | 74.2 deg | schematic, int2_loop |
| comp_delay | at most 4 ns | worst: slow | | 1.81 ns | schematic with estimated wire loads, comp_delay |
| fir_tap_ratio | at most 2 % | worst: fast, 20 mismatch samples a corner | | 0.93 % | schematic, fir_taps |
| int1_psrr | at least 55 dB | worst: slow, 20 mismatch samples a corner | slow | 67.0 dB | schematic, int1_psrr |
| offset_sigma (stretch) | at most 3 mV | typ, 20 mismatch samples | fast | 0.94 mV | schematic, offset |
| comp_offset (project, stretch) | none | worst: fast, 20 mismatch samples a corner | 12.8 MHz clock | sigma 6.65 mV, memory 0.84 to 1.08 mV | schematic, comp_offset by signoff sim, not yet from the CI job |
| decimator rows | | | | not built yet | |

The reset, overload and typical adc figures since the reset change come from single runs outside CI, which the reset and overload notes in doc/notes name. Every other figure comes from the CI job in a clean clone: `signoff run signoff/cupfir.toml`, and
`make gateoff` for the adc runs that the kit's cards stop. All are on the schematic netlists with kit
devices; no block is drawn yet, so nothing is extracted. Worst means the
worst of the three corners and of the modes named. The mismatch rows draw fixed seeds.

At the crossings of the ranges (`make crossings`, outside CI, schematic) every block works and every
row holds. int1_psrr reads 61.4 dB (slow mode) and 66.1 dB (fast mode) at ff, 1.08 V, 125 C, where
OTA1's first 240u/3u input pair ran out of drain voltage and read 50.9 dB. One int1_psrr run at ff,
1.32 V, 125 C with slow passives gives no value, because the testbench's operating point does not
converge. The crossings notes in doc hold the table.

The adc transient stops with "timestep too small" on the kit's model cards in some runs, while the
StrongARM regenerates, and which runs it stops moves with any change of the circuit (typ in slow mode
among them now). The cause is the kit's PSP gate-current model (swigate = 1),
which carries picoamperes at our biases. Those runs stay on the pending list with a reason that
starts with 'tool:', and `make gateoff` stands in for them in CI: it runs the unchanged adc deck on
a copy of the sg13_lv cards with swigate = 0, made from the kit at build time and never committed,
and fails above the specification's 1 %FS. Where both sets of cards run, their level readings agree
within 0.05 %FS. A comparator decision that is not at a logic level at a falling clock edge fails the
run on either set. The notes on transient stops in doc/notes give the runs.

The tap script solves theta and kc against int1, int2 and the tap edges as measured at typ in both
modes (`make blocks`, cupfir/measured_blocks.json), not against ideal integrators. With OTA2 drawn as
OTA1, int2 rang after each compensation step and the fast-mode loop lost about 4 dB; OTA2 is now
its own cell with a quarter-area input pair. The loop with the measured blocks gives 69.5 dB (fast)
and 69.8 dB (slow) at -6 dBFS, against 70.0 dB for the ideal loop (cupfir.ctloop, averaged over
eight input bins and two phases; `python3 -m cupfir.taps --blocks cupfir/measured_blocks.json
--measured-figures` prints them). The whole-modulator sine runs at typ (`make sine`, noiseless) are
recorded in the loop tuning notes in doc/notes, failures included. Their deck marks each rising
clock edge with breakpoints, because at the deck's largest step the simulated latch hangs on a
decision near balance, which made the fast-mode record of the first attempt read 60.0 dB, and in
slow mode ngspice steps over some clock edges, which made its slow-mode record read 64.0 dB; the
loops fitted to those runs are within 0.7 dB of the target loop. No record on the mended deck is
made yet.

The first integrator's input-referred noise comes from the int1_noise testbench (`make noise`,
schematic, without mismatch), integrated from 10 Hz to the band edge: 8.1e-10 V^2 (slow mode) and
1.02e-9 V^2 (fast mode) at typ, and 1.66e-9 V^2 at worst (fast corner, fast mode), with the 144u/5u
input pair of OTA1. The worst before that change was 1.05e-9 V^2, and the crossings have not been run
again since. These are
estimates from .noise, because ngspice has no periodic noise analysis and transistors are silent in
its transients. The rppd resistors carry 7 to 36% of it and OTA1 nearly all the rest. The figures of
every corner and mode are in the noise notes in doc/notes. signoff run skips this bench, as no row
uses it.

The CI job (`.ci/run` in a clean clone, 8 cores, empty HOME) took 43 minutes of wall time, over the
30 minutes that we aim at. The six runs of `make gateoff` start together with `signoff run`, which
runs at a lower priority, so signoff's adc transient at typ in fast mode took 40 minutes there,
inside its 60-minute time-out; the longest run of the stand-ins is the slow corner in fast mode,
39 minutes. The adc deck does not use the KLU solver yet, which gave the same points in two thirds of
the time on the sine runs.

## Use

Two commands do all the set-up and work from a clean clone:

| Command | What it does |
|---|---|
| `make demo` | builds the netlists and tap values, then runs the whole modulator at the typical corner in both modes |
| `make test` | the unit tests, then `signoff run` on each configuration in signoff/ beside `make gateoff` |

Longer runs, outside CI, whose results are recorded in doc/notes:

| Command | What it does |
|---|---|
| `make stop-repro` | the comparator alone at the slow corner, on the kit's cards and with the gate current off |
| `make blocks` | measures int1, int2 and the tap edges at typ in both modes (loop_ac, loop_pulse) and rewrites cupfir/measured_blocks.json, to which the tap script refits theta and kc |
| `make sine` | the whole modulator with a -6 dBFS sine at typ in both modes, 4096 samples, with the gate current off; about three and a half hours a run |
| `make comp-memory` | the comparator's memory of its last decision and its offset, at every corner and mode, on the kit's cards |
| `make noise` | the int1 noise estimate at typ, slow and fast in both modes |
| `make crossings` | each block's shortest testbench at the crossings of the supply, temperature and process ranges (crossings notes in doc) |
| `make overload` | the overload bench at the slow and fast corners in both modes, repeated with the gate current off where the kit's cards stop |

`signoff` is the sign-off tool that this project needs; it is installed on the design machines and
is not part of the repository. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands on the pending list, signoff/pending, which CI prints.

The project also needs ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`, and Python with
numpy, scipy and pytest (requirements.txt).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: ota (OTA1), ota2, capbank, dac_unit, comparator, bias |
| spice/ | hand-written levels: delay_line, fir_dac, comp_dac, int1, int2, overload (reset release and overload detector), cupfir |
| cupfir/ | tap script (taps.py, loopsim.py, ctloop.py with the measured blocks in measured_blocks.json) and the measurements that benches use |
| benches/ | ngspice testbenches |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| doc/ | design review table and design notes |
| tests/ | unit tests |

## Ports of cupfir

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vref | input | 0.80 V DAC reference |
| ibias | input | 10 uA bias current, sunk by the IP |
| clk | input | 12.8 or 3.2 MHz |
| mode | input | 1 fast, 0 slow |
| trim2, trim1, trim0 | input | capacitor bank trim, code 4 is nominal |
| rst_n | input | clears the delay line and the integrators, which are released on a falling clock edge 16 periods after rst_n rises |
| inp, inn | input | differential input, common mode 0.40 V |
| bs | output | bitstream, valid after the rising clock edge |
