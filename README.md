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

int1 (OTA1, the C1 bank, the FIR taps and Rin) is drawn, and every bench that holds it simulates
Magic's capacitance-only extraction of its layout, with parallel fingers merged and couplings under
1 fF grounded (layout notes in doc). The other blocks are
schematics (transistors, kit rppd and cap_cmim, estimated wire loads). The Source column says which.
Each figure comes from the clean-clone CI job (`.ci/run`) of commit 56dfa3f, the last change to
any circuit, bench or model before this landing: `signoff run` on signoff/cupfir.toml and
signoff/int1.toml on the kit's cards, and `make gateoff-stopped`, `make overload-stopped` and `make
release-stopped` for the same decks on a copy of the sg13_lv cards with the gate current off, at the
runs that the kit's cards stopped. The release runs outside CI are named in their row. Worst means the worst of the three
corners of the limits (typ; slow: ss, 1.08 V, -40 C; fast: ff, 1.32 V, 125 C), of the modes named
and, for the loop benches, of the eight trim codes. The mismatch rows draw fixed seeds.

| Row | Limit | Corner | Mode | Figure | Source | Run |
|---|---|---|---|---|---|---|
| function_typ | at most 1 %FS | typ | slow / fast | 0.0696 / 0.0697 %FS | extracted int1 | adc |
| dc_track | at most 1 %FS | all | both | pending (tool): the kit's cards stop the slow-corner fast-mode run; the others give at worst 0.1002 %FS (slow corner, slow mode); the stand-in gives 0.1002 %FS there | extracted int1 | adc; gateoff-stopped |
| power_fast | at most 1.6 mW | typ | fast | 0.757 mW | extracted int1 | adc |
| power_slow (stretch) | at most 0.5 mW | typ | slow | 0.375 mW | extracted int1 | adc |
| agreement | at most 1 %FS | all | both | 0.433 to 0.529 %FS on the five runs that the kit's cards finish; pending (tool) at the slow corner in fast mode, where the stand-in gives 0.385 %FS | model against extracted int1 | adc (cupfir.agreement); gateoff-stopped |
| sndr | at least 68 dB | all | both | 68.40 dB (slow corner, fast mode, code 2) to 69.79 dB at the chosen codes; chosen codes typ 4 / 4, slow 1 / 2, fast 5 / 6 (slow / fast mode) | model, blocks from extracted int1 | model |
| ota1_pm | at least 55 deg | worst: fast | fast | 59.45 deg (code 7) at all six runs measured | extracted int1 | int1_loop, double injection at the gate pins |
| ota1_cm_pm | at least 45 deg | worst: fast | slow | 61.94 deg | extracted int1 | int1_loop |
| ota2_pm | at least 55 deg | worst: fast | fast | 67.58 deg | schematic | int2_loop, double injection at the gate pins |
| ota2_cm_pm | at least 45 deg | worst: fast | slow | 70.79 deg | schematic | int2_loop |
| comp_delay | at most 4 ns | worst: slow | | 1.81 ns | schematic, estimated wire loads | comp_delay |
| fir_tap_ratio | at most 2 % | all, 20 samples a corner | | 0.4425 % at typ (cupfir.toml, with the bias cell replaced by ideal sources as in int1.toml) and 0.4705 % at fast (int1.toml, SIGNOFF PASS) | extracted int1 | fir_taps (cupfir.toml and int1.toml) |
| int1_psrr | at least 55 dB | worst: slow, 20 samples a corner | fast | 61.9 dB at the worst of the 20 seeds drawn, with int2 left out of the bench; not a bound over mismatch | extracted int1 | int1_psrr |
| offset_sigma (stretch) | at most 3 mV | typ, 20 samples | fast | 0.727 mV | extracted int1 | offset |
| reset_state (project) | at most 50 mV | typ and slow | both | 1.40 / 1.88 mV at typ (slow / fast mode) and 14.2 mV at the slow corner in slow mode on the kit's cards, which stop the slow-corner fast-mode run (pending, tool); 11.9 mV there with the gate current off | extracted int1 | adc; gateoff-stopped |
| reset_first_decision (project) | a 1 | typ and slow | both | a 1 in every run that went through, on either set of cards (pending, tool, for the stopped runs) | extracted int1 | adc; gateoff-stopped |
| x1_swing, x2_swing (project) | at most 0.6 V | all | both | x1 0.432 V and x2 0.136 V at worst (fast corner, fast mode) on the kit's cards where they ran; x1 0.291 V and x2 0.063 V at the slow corner in fast mode with the gate current off (pending, tool, for the stopped run) | extracted int1 | adc; gateoff-stopped |
| ota_output_low (project) | at least 0.15 V | all | both | 0.192 V at worst (fast corner, fast mode) on the kit's cards where they ran; 0.256 V at the slow corner in fast mode with the gate current off (pending, tool, for the stopped run) | extracted int1 | adc; gateoff-stopped |
| overload_recovery (project) | at most 1 %FS | typ | both | pending (tool): the kit's cards stop both runs; the stand-in gives 0.0876 / 0.0566 %FS (slow / fast mode) | extracted int1 | overload; overload-stopped |
| release_settling (project) | at most 1 %FS | slow, +-0.7 of full scale | fast | pending (tool): the kit's cards stop both runs; the stand-in gives 0.0689 (-0.7) and 0.1169 %FS (+0.7). `make release`'s twelve runs (typ, slow and fast, both modes, at commit 5da412d): 0.0208 to 0.1359 %FS | extracted int1 | release; release-stopped |
| release_output_low (project) | at least 0.15 V | slow, +-0.7 of full scale | fast | pending (tool): the kit's cards stop both runs; the stand-in gives 0.235 V at least. The twelve runs: 0.194 V at worst (fast corner, +0.7, slow mode) | extracted int1 | release; release-stopped |
| int1_noise (project, stretch) | at most 50 uV rms | all | both | 25.3 to 42.0 uV rms, worst at the fast corner in fast mode; estimates from .noise | extracted int1 | int1_noise |
| comp_offset (project, stretch) | none | all, 20 samples a corner | | sigma 2.43 (slow) to 6.65 mV (fast), 3.74 mV at typ | schematic | comp_offset |
| int1 layout | DRC, LVS, extraction | | | DRC clean (kit's KLayout deck), LVS match, 0.669 mm2 drawn, 14.1 pF of wiring | extracted int1 | int1.toml |
| flow_setup_slack, flow_hold_slack | at least 0 ns | slow and fast Liberty, 5% derate | | 57.43 ns (slow), 0.114 ns (fast) | decimator after the stock OpenROAD flow | decimator_flow |
| flow_violations | none | | | 0 (15 density markers left out, decimator notes) | decimator after the stock OpenROAD flow | decimator_flow |
| decimator_bench, decimator_reset | none | | | 0 failures, 0 unknown outputs | RTL with the model's bitstream | decimator_sim |

The rows marked project are the project's own, in signoff/cupfir.toml: the states must keep inside
the specification's 0.6 V without trim, because the transistor runs use the nominal code at every
corner, and the loop must leave reset near zero state, settle after a release with 0.7 of full scale
already applied, and come back from overload by itself. Noise
is an estimate from .noise, because ngspice has no periodic noise analysis and transistors are
silent in its transients. The int1_noise row holds it to the plan's budget for thermal and flicker
noise, 2.5e-9 V^2, and shows that the rppd resistors make noise (noise notes).

### Transient stops and the stand-in

The adc transient stops with "timestep too small" on the kit's model cards in some runs while the
StrongARM regenerates, and which runs it stops moves with any change of the circuit. The cause is the
kit's PSP gate-current model (swigate = 1), which carries picoamperes at our biases. Those rows stand
pending under 'tool:'. `make gateoff` judges every adc row at every corner and mode on a copy of the
sg13_lv cards with swigate = 0, made from the kit at build time and never committed, and CI's `make
gateoff-stopped` does so at each run that signoff's run on the kit's cards did not finish. Where both
sets of cards ran through in this job, their DC readings agree within 0.05 %FS. A comparator decision
that is not at a logic level at a falling clock edge, or a rising clock edge that one time step
crosses, fails the run on either set. The notes on transient stops in doc/notes give the runs.

### Loop tuning and the sine records

Each mode has its own theta and kc: a switch shorts one segment of Rz and one of R2 in slow mode. The
tap script refits them to int1, int2 and the tap edges as measured at typ (`make blocks`), aiming off
what the closed loop of a short sine run showed beyond the loop model. The loops fitted to the
transistor sine records of the final build have numerators within 0.01 of the target 2, -1.

The sine records at typ (`make sine`, noiseless, gate current off) read 67.66 dB (fast) and
70.02 dB (slow) on one 4096-sample record each, 0.13 and 2.53 dB below the ideal loop on the same
stimulus. The slow-mode record's third harmonic (-73.9 dBc) stands 9 dB above the ideal loop's,
which points to a distortion in slow mode that the model must carry. By the pooled estimator with
eight phases the fitted loops give 69.10 dB (fast) and 69.74 dB (slow) against about 69.9 dB for
the target loop, so the review's aim of 0.2 dB is met in slow mode and missed by 0.8 dB in fast mode
after four recorded attempts, through terms four and five periods after each decision that theta
and kc hardly reach. The loop tuning notes in doc/notes hold every record and attempt, failures
included, and which build made it.

The blocks, the sine records and the tap values are from the schematic. int1 is slower as drawn (layout notes in doc: its
differential loop crosses over at about 12 MHz against 15.5 MHz at the fast corner in fast mode), and
`make blocks` has not been run on the extracted int1, so theta and kc are not yet fitted to it. `make
sine` on the extracted int1 read 68.90 dB (slow) and 70.65 dB (fast) on one record each, with the third
harmonic at -73.05 and -76.64 dBc; `make distortion` compares them with the model (model notes).
These records are of the build before int2 joined OTA2's gates in reset; the join's switches are off
outside reset, and the sine runs have not been repeated since.

### Crossings

At the crossings of the ranges (`make crossings`, outside CI: ss at 1.08 V and -40 C, ff at 1.08 V
and 125 C, and each process with the other extreme of the passives) every block works and every run
that gave a value meets its row. At ff, 1.08 V, 125 C OTA1's first 240u/3u input pair ran out of
drain voltage and int1_psrr read 50.9 dB; the 144u/5u pair of the same area holds it at 61.4 dB.
One int1_psrr sample there gives no value, because the testbench's operating point does not
converge; it is listed in the crossings notes in doc, which hold the table. These runs are from the
schematic build before int1 was drawn, and have not been repeated on the extracted int1.

### Planted faults

Each fault is a patch that signoff applies to a copy of the project (tests/faults; its first lines
say that it is a deliberate test bug). In the CI job of commit 56dfa3f:

| Fault | Must fail | Result |
|---|---|---|
| halved_miller: OTA1's Miller capacitors halved in the schematic and the layout script, Magic rerun | ota1_pm on the extracted int1 | caught |
| decimator_delay: one differentiator delay of the sinc3 decimator off by one | decimator_bench | caught |
| a segment of one tap unit left out of the layout script (signoff/int1.toml) | LVS | caught |
| swapped_taps: the data lines of f1 (three units) and f3 (one unit) swapped, in the schematic and the layout script | sndr, through the model bench's block runs | not caught: 68.97 to 70.47 dB under the fault |

The swapped-taps fault is a listed miss in signoff/pending. The fir_taps block run reads the swapped
weights and the model runs with them, but the loop's SNDR at -6 dBFS does not depend on the taps'
order: the trim procedure picks its code on the changed loop, and no swap of two taps on the model
came near 68 dB (three attempts in the model notes).

### CI time

CI is over its budget of 35 minutes and 200 CPU-minutes (user plus system) on 8 cores, which would
let it end within 120 minutes on two cores; this is not met. The clean-clone job of commit 56dfa3f
(`.ci/run`, 8 cores, empty HOME) ended green (exit 0, signoff/cupfir.toml SIGNOFF OPEN,
signoff/int1.toml SIGNOFF PASS) in 79 minutes and 389.5 CPU-minutes. The job of commit 5da412d,
with the same code, ended green in 87 minutes and 406.1 CPU-minutes while `make release` ran at low
priority beside it. Its parts, from the times of the run folders (minutes, summed over the
single-threaded runs):

| Part | Runs | Minutes |
|---|---|---|
| adc transients on the kit's cards, each with the agreement's block runs (the slowest 28.6) | 6 | 137.2 |
| stand-ins with the gate current off: the slow-corner fast-mode adc run (25.7), both typ overload runs (13.8 each) and both release runs (8.8 each) | 5 | 70.9 |
| model bench | 6, and 6 under the swapped-taps fault | 25.0 and 12.0 |
| int1_loop | 6, and 6 under the halved-Miller fault | 22.3 and 9.9 |
| mismatch benches: fir_taps, comp_offset, int1_psrr, offset | 260 | 39.6 |
| overload and release on the kit's cards, each stopped before its end | 4 | 13.1 |
| comp_delay, int2_loop, int1_noise, decimator flow and bench | | 14.9 |
| builds (main and fault copies), int1.toml, unit tests | | the rest, about 45 |

Its wall time: 35 minutes for signoff's benches, 12 for its planted faults, about 6 for the builds,
the unit tests and signoff/int1.toml, and 26 for the stand-ins, which start when signoff has ended
and are led by the adc run. The job of commit 0998f1f, which ran all twelve release runs in signoff
and the adc stand-in twice (the trapezoidal rule stopped, then gear), took 123 minutes and 760
CPU-minutes; the release rows now hold the slow corner in fast mode, and `make release` runs the rest.

## Use

Two commands do all the set-up and work from a clean clone:

| Command | What it does |
|---|---|
| `make demo` | builds the netlists and tap values, then runs the whole modulator at the typical corner in both modes |
| `make test` | the unit tests, then `signoff run` on each configuration in signoff/, then `make gateoff-stopped`, `make overload-stopped` and `make release-stopped` |

Longer runs, outside CI, whose results are recorded in doc/notes:

| Command | What it does |
|---|---|
| `make gateoff` | the stand-in (adc deck, gate current off) at every corner and mode, not only where the kit's cards stopped |
| `make stop-repro` | the comparator alone at the slow corner, on the kit's cards and with the gate current off |
| `make blocks` | measures int1, int2, the tap edges and the closed loop at typ in both modes (loop_ac, loop_pulse, a 384-sample cut of the sine deck) and rewrites cupfir/measured_blocks.json, to which the tap script refits each mode's theta and kc |
| `make sine` | the whole modulator with a -6 dBFS sine at typ in both modes, 4096 samples, with the gate current off; about 2 hours 20 minutes a run on the extracted int1 |
| `make distortion` | after `make sine`: the model bench's block runs on each sine run's own cards, and the model on the input that the transistors saw at each clock edge, against the sine record (SNDR, second and third harmonics, running averages; model notes) |
| `make comp-memory` | the comparator's memory of its last decision and its offset, at every corner and mode, on the kit's cards |
| `make noise` | the int1 noise estimate at typ, slow and fast in both modes |
| `make crossings` | each block's shortest testbench at the crossings of the supply, temperature and process ranges (crossings notes in doc) |
| `make overload` | the overload bench at the slow and fast corners in both modes, repeated with the gate current off where the kit's cards stop |
| `make release` | the release bench (0.7 of full scale of either sign applied before rst_n rises) at typ, slow and fast in both modes, repeated with the gate current off where the kit's cards stop, each run held to the rows' limits |
| `make layout` | draws int1 with Magic into build/layout/int1.gds (also part of `make build`) |
| `make extract` | Magic's extraction of the drawn int1 through signoff, reduced by cupfir.reduce to the netlist that every run simulates (also part of `make build`) |
| `make layout-png` | the picture of int1 in doc/int1_layout.png |
| `make decimator` | the decimator's reset test and its bench around the model, in Icarus (signoff's decimator_sim runs the same) |
| `make decimator-flow` | the decimator through the stock OpenROAD flow, with its slack and violations (signoff's decimator_flow runs the same, about 4 minutes on one core) |
| `make datasheet` | the datasheet's plots in doc/: the model's spectra and SNDR against amplitude (`DATASHEET_PARAMS` names a model parameter file), and the DC transfer of the last adc runs; a few minutes on two cores |

`signoff` is the sign-off tool that this project needs; it is installed on the design machines and
is not part of the repository. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands on the pending list, signoff/pending, which CI prints.

The project also needs ngspice, xschem, Magic, KLayout, Icarus Verilog, Verilator (the model's
binary, compiled by `make build`), Yosys, OpenROAD with the stock flow under `$FLOW_HOME`, the IHP
SG13G2 kit under `$PDK_ROOT`, and Python with numpy, scipy, pytest and matplotlib
(requirements.txt). `.ci/run` checks that each of them is there.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells: ota (OTA1), ota2, capbank, dac_unit, comparator, bias |
| spice/ | hand-written levels: delay_line, fir_dac, rin, comp_dac, int1, int2, overload (reset release and overload detector), cupfir |
| layout/ | the Magic script that draws int1 (int1.tcl with its blocks int1_taps, int1_ota and int1_bank) |
| cupfir/ | tap script (taps.py, loopsim.py, ctloop.py with the measured blocks in measured_blocks.json) and the measurements that benches use |
| benches/ | ngspice testbenches, and the decimator's Icarus testbenches |
| rtl/ | the sinc3 decimator |
| flow/ | the decimator's settings for the stock OpenROAD flow |
| signoff/ | sign-off configurations (cupfir.toml, and int1.toml for the drawn int1 alone), the copies of the locked limits, the pending list |
| doc/ | datasheet, design review table and design notes |
| tests/ | unit tests |

## Ports of cupfir

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vref | input | 0.80 V DAC reference |
| ibias | input | 10 uA bias current, sunk by the IP |
| clk | input | 12.8 or 3.2 MHz |
| mode | input | 1 fast, 0 slow |
| trim2, trim1, trim0 | input | capacitor bank trim, code 3 is nominal (13 fixed units and 1, 2 and 4) |
| rst_n | input | clears the delay line and the integrators, which are released on a falling clock edge 16 periods after rst_n rises |
| inp, inn | input | differential input, common mode 0.40 V |
| bs | output | bitstream, valid after the rising clock edge |
