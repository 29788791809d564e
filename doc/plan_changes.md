# Where the design departs from the plan

The first transistor-level cut follows the architecture plan except where the plan did not hold up
on the kit or in the numbers. Each change is listed with its reason.

- **NMOS input pair in the OTA.** At ss, 1.08 V and -40 C an sg13_lv PMOS carrying 40 uA needs 0.73
  to 0.79 V of |VGS| at any size tried, so a PMOS pair at the 0.40 V virtual ground would need its
  source above the supply. The OTA uses an NMOS pair, a PMOS second stage and an NMOS CMFB pair
  (OTA notes).
- **Mode switches the OTA's second-stage current, not its compensation.** The second stage carries
  60 uA a side in fast mode and 40 uA in slow mode, so one Miller network gives both modes their
  margin, and the class-A output keeps well above the 27 uA peak that Rin and the taps draw through
  C1 in slow mode. Every other bias scales by four with the mode.
- **Rin is 30 kOhm, not about 40 kOhm.** The taps are whole numbers of one 300 kOhm unit resistor,
  ten units in all, and Rin equals the ten units in parallel. A larger Rin would need units above
  the 300 kOhm limit.
- **Taps of 3, 3, 3 and 1 units.** With +-1 decisions the two tap differences that switch at one clock
  edge never add, so the largest step of int1's DAC current is max(|f0|, |f2|, |f0 - f2|), not
  |f0| + |f2|. By that measure the set 3, 3, 3, 1 has the smallest step (0.3 of full scale) and a
  residual of 3.8e-4 before the refit. The plan's example set (0.35, 0.35, 0.19, 0.11) is not an exact
  solution either: its residual is 4.4e-3.
- **Three compensation units and R2 of about 34 kOhm.** R2 loads OTA1, so the compensation tap uses
  the fewest units that keep R2 above 30 kOhm. This puts the peak of x2 near 0.2 V at the untrimmed
  fast corner rather than 0.5 V, which the comparator resolves easily. With a 40 kOhm floor the
  scaling below left two units, and int2 then stayed latched at its common-mode rail after reset
  (loop tuning notes).
- **Large capacitor banks.** In the ideal loop the integral of input less DAC over one period, in
  units of full scale, peaks at about 4.4 at 0.8 of full scale with the integrator gain at 1.25, the
  untrimmed fast corner. Holding x1 to 0.5 V there needs k1 = 0.142, so C1 = C2 = 18.3 pF in fast
  mode and 73 pF in slow mode at the nominal code.
- **Bank of 13 fixed units and nominal code 3.** With the trim units 1, 2 and 4 the bank holds 13 to
  20 units, so the RC products of the kit's corners, which give integrator gains of 0.81 to 1.25
  between -40 and 125 C, each have a code within half a unit (3.8% at 13 units) of unity.
- **Idle bank units shorted to their output plate.** Parking them on vcm coupled the output common
  mode into vcm and broke the common-mode loops (OTA notes).
- **Integrator reset on rst_n.** Without it the loop came out of reset in a limit cycle (loop notes).
- **OTA2 is its own cell with a smaller input pair.** With OTA1's 240u/3u pair, Rz and the pair's gate
  capacitance made a pole next to OTA2's crossover, and int2 rang for longer than half a fast-mode
  period. ota2 is the same circuit with a 120u/1.5u pair (loop tuning notes).
- **theta and kc are refitted to the blocks as measured, one set for each mode.** The tap script takes
  int1, int2 and the tap edges from transistor runs at typ in both modes and refits theta and kc to
  each mode. A switch shorts one segment of Rz and one of R2 in slow mode, so Rz is 1784 and 1566 Ohm
  and R2 34.3 and 33.4 kOhm in fast and slow mode (loop tuning notes).
