# int1 layout

int1 (OTA1, the C1 bank, the FIR taps and Rin) is drawn by one Magic Tcl script with the kit's own
device generators. `make layout` runs it in an empty folder and writes build/layout/int1.gds, and
`make layout-png` draws doc/int1_layout.png from it. No GDS or Magic database is committed.

![int1 as drawn](../int1_layout.png)

## Floorplan

The FIR taps and Rin lie along the bottom, a routing channel runs above them, and OTA1 and the bank
sit side by side above the channel. The nets between blocks (vgp, vgn, x1p, x1n, mode, vdd and vss)
run in the channel on Metal4 tracks, one a net, and each block pin drops to its track in Metal3. The
other pins are labelled as ports where they reach the block edge. Inside a block Metal2 runs
horizontally and Metal3 vertically. Metal5 and TopMetal1 carry the MIM plates.

| Block | Cell | Size (um) |
|---|---|---|
| FIR taps and Rin | int1_taps | 343 x 109 |
| OTA1 | int1_ota | 216 x 307 |
| C1 bank | int1_bank | 574 x 608 |

## Matching

- **Taps and Rin.** The 20 tap units and the 20 Rin strings are 40 columns of eight 0.5 um rppd
  segments in one row, joined alternately top and bottom by Metal1, so both ends of a column are
  at its foot. Every tap takes mirror pairs of columns (i, 39 - i) with its P unit on one side and
  its N unit on the other, so each tap and Rin is centred on the row as a whole. The P units of f0,
  f1 and f2 sit 1/6 of a column from the centre, f3's P unit half a column (its pair is the middle
  one) and Rin's exactly on it. Two dummy segments close each end, and a substrate ring surrounds
  the row. Each tap driver sits under its own column, in one n-well on vref.
- **Rin.** Rin is ten strings of the tap unit's own segments in parallel a side, so that its ratio
  to the taps holds by matching rather than through a correction for the width bias. The tap's
  driver (about 500 ohm) is the only part of a tap unit that Rin lacks, which makes the full scale
  0.17% larger than the resistor ratio. That is a gain error, well inside dc_track.
- **Bank.** The 160 units form a 10 by 16 array at a 29.6 um pitch inside a ring of dummies whose
  plates are tied to vss. The p and n sides alternate as a checkerboard, the right half mirrors the
  left with p and n exchanged, and every group's units come in pairs placed symmetrically about the
  centre. Groups with an odd count leave one unit in the middle column, which puts CT0 half a pitch
  off the centre and CU0 0.17 pitch, and CF and CS less than 0.12 pitch. Top plates (TopMetal1) are
  the virtual-ground side and bottom plates (Metal5) the OTA outputs. In each routing channel the p
  tracks keep to one side and the n tracks to the other, each output beside its own virtual
  ground, where coupling only adds to C1. With the two outputs side by side they had coupled
  0.78 pF; apart, 0.61 pF remains, mostly between the checkerboard's neighbouring bottom plates.
  The switches, the reset transmission gates and the inverters sit in a row under the array.
- **OTA1.** The input pair is four 36 um units a side, ABBA over BAAB, over the tail, with dummy
  fingers at the row ends. Loads, mirrors and the CMFB pair are interdigitated (ABBA or NBBN), and
  the Miller capacitors are four 27 um units a side in a 2 by 4 array, ABBA over BAAB, because a
  cap_cmim side is at most 30 um.

## Kit trap

Magic's GDS for this kit leaves out the resistors' EXTBlock layer (111/0), without which LVS finds
no resistor. The script gives each cell that holds resistors a mask hint over them, 0.18 um beyond
the poly, with resistors side by side sharing one rectangle because Magic's property takes at most
2048 characters.

## Checks and parasitics

`signoff run signoff/int1.toml` passes DRC (the kit's KLayout deck), LVS, a capacitance-only
extraction, fir_tap_ratio (0.457 % at worst, typ sample 6, 20 samples at each corner) and the
missing-segment fault: SIGNOFF PASS in a clean clone of this landing. The drawn cell covers
0.669 mm2 with 13.9 pF of extracted wiring. The extracted cell has 316 transistors (a finger each), 4,146 capacitors, and about 4,150 equations in a block bench. Sparse 1.3 needs
4 minutes for one int1_psrr operating point on it and KLU 6 seconds, so the block benches use KLU.
The noise bench keeps Sparse, because ngspice runs no .noise on KLU, and reads each device's group
from the extracted nets (Rin from inp and inn, the DAC from vgp and vgn, OTA1 by its own nets).

## The simulated netlist

Magic writes each finger and each capacitor unit as a device of its own, and every coupling that it
finds. The netlist that signoff and the runs outside it simulate (build/pex/int1.spice, `make
extract`, given to signoff as the cell's `extracted`) is Magic's with two reductions by
cupfir.reduce:

- Devices in parallel, with the same terminals, model and size, are one device with m fingers.
  316 transistors become 108, and the 216 MIM units become 17 devices.
- A coupling capacitor under 1 fF between two signal nets is grounded at both ends, so each net keeps
  its total capacitance. This takes 2,598 of the 3,225 couplings, 222 fF of the 13.9 pF. The
  couplings that matter stay, such as the 607 fF between x1p and x1n.

signoff's LVS still matches the reduced netlist, and its pex check finds all of the wiring in it. On a
46-cycle cut of the adc deck at typ in fast mode (gate current off), one run took 115 s on Magic's
netlist, 93 s with the devices merged, 77 s with the couplings grounded as well, and 70 s on the
schematic. Power, x1's peak and x2 at the release moved by at most 0.7 mV and 0.01 %. The noise
bench took 9 s at typ in slow mode against 491 s in CI before, with the same figure to five digits,
and a fir_taps run 13 s against 31 s.

Extracted loads of the main nets (build/extracted/int1.spice):

| Net | To all nets (fF) |
|---|---|
| x1p, x1n | 2251, 2223 (894 and 850 to vss, 607 between them) |
| vgp, vgn | 773, 744 |
| gp, gn | 131, 123 |

The schematic carried 30 fF on x1 and 20 fF on the virtual grounds. Most of the x1 load is the
bank's Metal5 bottom plates. The virtual grounds differ by 29 fF, because vgp and vgn reach the
bank by channel routes of different length; the reset notes show what that asymmetry did before
the reset switches became transmission gates.

The extra load slows OTA1. At the fast corner in fast mode the differential loop crossed over at
11.7 MHz with 57.1 degrees (code 7) against 15.5 MHz and 65.5 degrees on the schematic, before the
bank's tracks were reordered, and the fir_taps slope settled to 1% in 86 ns against 42 ns
(signoff sim, no mismatch). The next tap's data edge couples into the virtual ground through the
drawn wiring about 100 ps before its line crosses mid-supply, so the fir_taps reading judges
settling up to 1 ns before that crossing.

## Failures met on the way

- LVS found no resistor in the first GDS. Cause: Magic writes rppd without EXTBlock. Fix: the mask
  hints above.
- fir_taps at the fast corner read "the slope has not settled" and a tap error of 2.4 %, with the
  outputs side by side in the bank. Cause: OTA1 rang under 2.3 pF of extracted load, 0.78 pF of it
  between x1p and x1n, and the next tap's edge fed through just before the window closed. Fix: the
  bank's tracks reordered (0.08 % and 86 ns then) and settling judged 1 ns before the next crossing.
- Block benches took minutes for each operating point. Cause: Sparse on about 4,150 equations. Fix:
  KLU, except for .noise, which ngspice runs only on Sparse, so int1_noise switches to Sparse for the
  noise analysis.
- int1_loop's operating point on KLU latched OTA1 at typ in slow mode. First fix: nodesets on OTA1's
  inner nodes. It then still failed at typ in fast mode and at the slow corner in slow mode. What
  looked like a latch was ngspice's last resort: Newton, gmin stepping and source stepping all
  failed (the first Newton pass found the matrix singular at the noise node of a trim inverter's
  PMOS), and a 10 us transient from the start then gave a state far from the servo's. Fix: 100 pS
  from every node to ground (rshunt = 1e10) in int1_loop. Every code converges at all six runs, and
  ota1_pm reads 59.45 degrees at worst, as in the four runs that had converged before. 1 pS still
  failed at some codes.
- Whole-modulator runs took 1.6 times as long as on the schematic. Cause: a device for each finger
  and unit, and 4,146 capacitors. Fix: the reduced netlist above.
- The reset failed at the slow corner in fast mode; the reset notes hold it.
