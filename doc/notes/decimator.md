# Sinc3 decimator

## Design

cupfir_sinc3 (rtl/cupfir_sinc3.sv) filters the bitstream with ((1 - z^-64) / (1 - z^-1))^3 and
keeps every 64th output. It has the usual Hogenauer form: three integrators clocked at the bit rate,
a 6-bit phase counter, and three combs that run once every 64 clocks with a delay of one output
sample. A 1 counts as +1 and a 0 as -1. Both speeds use the same RTL, because the ratio is the same
and only the clock differs, so the block has no mode input.

The DC gain is 2^18, so the outputs span -2^18 to +2^18. The integrators and combs are 20 bits wide
and wrap modulo 2^20, which is exact because the output span is smaller than 2^20. The one code
that does not fit in 19 bits is +2^18, which needs 190 ones in a row. It is output as 2^18 - 1. The
other extreme, -2^18, fits.

| Port | Direction | Function |
|---|---|---|
| clk | input | 12.8 or 3.2 MHz, the modulator's clock |
| rst_n | input | synchronous reset, active low |
| bs | input | bitstream, sampled on the rising edge |
| data[18:0] | output | two's complement, held between strobes |
| valid | output | high for one clock in every 64 |

Edge 0 is the first rising edge at which rst_n is sampled high, and bit x[n] is the bit sampled at
edge n. valid and data are registered at edges 64k + 63 (k = 0, 1, ...), and data is then

    y[k] = sum over j = 0 .. 189 of h[j] x[64k + 60 - j],   with x[n] = 0 for n < 0,

where h is three boxes of 64 ones convolved. The newest bit is three edges older than the strobe
edge, two for the integrator registers and one because the combs read the last integrator's
register. The first three outputs after reset cover a partly empty window.

| Register | Bits | Loaded |
|---|---|---|
| integrator1, integrator2, integrator3 | 20 each | every edge |
| phase | 6 | every edge |
| previous1, previous2, previous3 (comb delays) | 20 each | edges 64k + 63 |
| data | 19 | edges 64k + 63 |
| valid | 1 | every edge |

Every register is cleared by rst_n. After the flow's area script the block has 146 flip-flops in
1313 cells (1.70e4 um2 of cells).

## Testbench

benches/decimator_tb.sv instantiates the modulator model (module cupfir_model) and the decimator.
The bits reach the decimator through a flip-flop of the testbench on the falling edge, so the
reference and the decimator read the same bit whatever the model's output delay. At each speed
(clock 78.125 ns, then 312.5 ns with mode low) the testbench resets both for 20 cycles and then
applies:

- DC inputs of 0, 0.25, -0.5 and 0.6 of full scale (vref = 0.8 V differential), 8 outputs each;
- a -6 dBFS sine (0.4 V peak) on bin 11 of 256 outputs, updated once per clock;
- bits forced to all ones and then all zeros for 4 outputs each, which reaches +2^18 and -2^18;
- 2 more outputs with the model's bits.

The reference is computed in the testbench: the kernel is built by convolving three boxes of 64
ones, and each expected output is a direct convolution of the recorded bits, with +2^18 read as
2^18 - 1. At every rising edge after the release the testbench expects valid high exactly when the
edge number is a nonzero multiple of 64, and compares data with the output whose newest bit was
sampled four edges earlier. `failures` counts mismatching outputs, missing strobes and extra
strobes (an unknown valid counts as extra).

The reset test (benches/decimator_reset_tb.sv) needs no model. clk, rst_n, bs and every register
start unknown. The clock runs three cycles with rst_n still unknown, rst_n is low for a single edge
with bs unknown, and after the release bs takes random bits (fixed seed). At each falling edge from
the release on, for 384 cycles, every bit of data and valid that is X or Z adds one to
`unknown_outputs`.

cupfir/decimator.py runs both in Icarus (iverilog -g2012) and prints `unknown_outputs` and then
`failures`. It exits non-zero when a source is missing, a tool fails or a figure is absent, so the
decimator_sim bench cannot run until model/cupfir_model.sv is in the project. Note that signoff
drops every figure of a command that exits non-zero, so decimator_reset waits for the model too.

### Results

The first runs used a throwaway ideal second-order loop with the model's ports, which is not in
the project. The later ones used the model's first committed version (every effect off), copied
into a copy of this project, because the model is not in this project yet. signoff sim ran from
that copy.

| Run | Model | failures | Outputs checked | unknown_outputs | Time |
|---|---|---|---|---|---|
| clean RTL | ideal stand-in | 0 | 594 | 0 | 0.45 s in vvp |
| planted delay | ideal stand-in | 582 | 594 | not run | 0.45 s in vvp |
| clean RTL, signoff sim decimator_sim | model | 0 | 594 | 0 | 11.9 s |
| planted delay, signoff sim decimator_sim | model | 588 | 594 | 0 | 10.1 s |

With the clean RTL the mean of the last four outputs at each DC level equals the level within
1e-5 of full scale with both models, and the outputs reach -262144 and 262143.

The planted fault (tests/faults/decimator_delay.patch) makes the second comb subtract the value
from two output samples back. Its DC gain doubles, so the 0.25 level reads 0.5 and the 0.6 level
wraps to -0.8.

The unit tests (tests/test_decimator.py) run the testbench around tests/cases/bit_pattern.sv, a
fixed pseudo-random bit source with the model's ports. They check that the clean RTL gives 0
failures and 0 unknown outputs, that the planted patch, strobes one cycle late and one register
without reset are caught, that a missing model fails, and the readers of the flow's reports.

## Flow

cupfir/decimator.py flow copies flow/decimator and the RTL into a working folder (build/flow/decimator
from `make decimator-flow`, $SIGNOFF_DIR under signoff), runs the stock ORFS flow for ihp-sg13g2 in
$FLOW_HOME with NUM_CORES = 1, then `make drc`, and times the routed block itself.

| Setting | Value | Reason |
|---|---|---|
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) | the flow repairs both corners |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the tree |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | fill_1, fill_2 | decap cells left out |
| ABC_AREA | 1 | |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | |
| SYNTH_HDL_FRONTEND | slang | |

The SDC (flow/decimator/constraint.sdc) sets the clock at 78.125 ns, the fast speed, which binds
because the slow speed has four times the period. Uncertainty is 0.2 ns for setup and 0.05 ns for
hold. bs and rst_n come from registers on clk and data and valid go to registers on clk, so each
port has 20% of the period as its largest delay and 0.1 ns (inputs) or 0 ns (outputs) as its
least, with a buf_4 driver and a 10 fF load. Derates of 0.95 early and 1.05 late apply to cells and
nets.

flow/decimator/timing.tcl reads one Liberty corner at a time with 6_final.odb, the SDC and the SPEF
that the flow extracted with its own OpenRCX rules. The same nominal RC is therefore used at both
corners. The script reports the worst setup and hold slack, and the driver keeps the worse corner.
`violations` adds the detailed router's DRC errors and antenna violations from the route metrics
to the markers of KLayout's DRC with the platform's minimal deck. Global density and coverage rules
are left out and counted apart, because they hold for the die after fill. All 15 markers of this
block are of that kind (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2).

| Figure | Value | Where |
|---|---|---|
| setup_slack_ns | 57.431 | slow, bs to integrator1[19] (60.302 at fast) |
| hold_slack_ns | 0.114 | fast, phase[0] to itself (0.341 at slow) |
| violations | 0 | route 0, antenna 0, DRC 0, density markers left out 15 |

These come from `signoff sim signoff/cupfir.toml decimator_flow` on the committed scripts, which
took 3 min 24 s of wall time and 3 min 1 s of user CPU on one core while other jobs loaded the
machine (load average about 11 on 8 cores). The driver timed 201 s for the flow and DRC. Detailed
routing took 95 s and global routing 26 s, of which pin access is about 23 s. An earlier run of the
same flow gave the same database and figures in 239 s. Without the derates the fast-corner hold
slack reads 0.122 ns.

## Failures on the way

- Icarus 13 refuses `automatic` variables declared inside an always block ("sorry: Overriding the
  default variable lifetime is not yet supported"). They are declared in the module.
- The first flow script emptied its whole working folder, which under signoff is $SIGNOFF_DIR and
  holds signoff's own command.log, so signoff sim stopped with a FileNotFoundError after a complete
  flow. The flow now works in a subfolder (orfs).
- With the platform's own tracks and layer adjustment the detailed router needed 27 iterations and
  317 s, with 2 violations left from the third iteration to the 26th. On the cells' grid it needs 4
  iterations and 87 to 115 s.
- The default speed script of ABC gave 1456 cells, and detailed routing took 115 s. ABC_AREA gives
  1313 cells with 57 ns of setup slack left.
- USE_FILL = 1 removes the top-metal density and the Metal4 and Metal5 coverage markers but leaves
  11 (Activ and GatPoly density, Metal1 to Metal5 density, Metal1 to Metal3 coverage), so it is not
  used.
