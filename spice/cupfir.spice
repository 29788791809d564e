* RESET AND OVERLOAD LOGIC
* Included from here, relative to this file, so that every deck that includes the modulator gets it.
.include overload.spice

.subckt cupfir vdd vss vref ibias clk mode trim2 trim1 trim0 rst_n inp inn bs

* BIAS AND VCM
xbias vdd vss ibias mode vref vcm ib1 ib2 bias

* RESET AND OVERLOAD
* rst_n or the overload detector clears the delay line and the integrators, and both are released
* together on a falling clock edge.
xoverload vdd vss clk rst_n bs q3 overload_n overload
xrequest request_n rst_n overload_n vdd vss sg13g2_and2_1
xsync vdd vss clk request_n run reset_sync
xrst rst run vdd vss sg13g2_inv_2

* LOOP FILTER
xint1 vdd vss vref vcm ib1 mode rst trim2 trim1 trim0 inp inn q0 q0b bs q1b q2 q2b q3 q3b vg1p vg1n vg1p vg1n cm1 cm1 x1p x1n int1
xint2 vdd vss vref vcm ib2 mode rst trim2 trim1 trim0 x1p x1n q0 q0b vg2p vg2n vg2p vg2n cm2 cm2 x2p x2n int2

* QUANTISER AND DELAY LINE
* The comparator's clock is held low in reset. x2 is then within a few mV of zero, and a decision
* that close to balance can miss the falling edge.
xclock_gate comparator_clk clk run vdd vss sg13g2_and2_2
xcomp vdd vss x2p x2n comparator_clk dq dqb comparator
xdelay vdd vss clk run dq q0 q0b bs q1b q2 q2b q3 q3b delay_line

* ESTIMATED WIRE LOADS BETWEEN BLOCKS
cwx1p x1p vss 50f
cwx1n x1n vss 50f
cwvcm vcm vss 100f

.ends cupfir
