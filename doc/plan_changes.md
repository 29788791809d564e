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
- **Three compensation units and R2 = 44.9 kOhm.** R2 loads OTA1, so the compensation tap uses the
  fewest units that keep R2 above 40 kOhm. This puts the peak of x2 at 0.14 V rather than 0.5 V,
  which the comparator resolves easily.
- **Large capacitor banks.** In the ideal loop the integral of input less DAC over one period, in
  units of full scale, peaks at about 3.3 at 0.8 of full scale. Holding x1 to 0.5 V then needs
  k1 = 0.19, so C1 = C2 = 13.7 pF in fast mode and 55 pF in slow mode at trim code 4.
- **Idle bank units shorted to their output plate.** Parking them on vcm coupled the output common
  mode into vcm and broke the common-mode loops (OTA notes).
- **Integrator reset on rst_n.** Without it the loop came out of reset in a limit cycle (loop notes).
- **OTA2 is its own cell with a smaller input pair.** With OTA1's 240u/3u pair, Rz and the pair's gate
  capacitance made a pole next to OTA2's crossover, and int2 rang for longer than half a fast-mode
  period. ota2 is the same circuit with a 120u/1.5u pair (loop tuning notes).
- **theta and kc are refitted to the blocks as measured.** The tap script takes int1, int2 and the tap
  edges from transistor runs at typ in both modes and refits theta and kc to both at once, so Rz is
  2386 Ohm and R2 44.9 kOhm (loop tuning notes).
