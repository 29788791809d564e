.subckt cupfir vdd vss vref ibias clk mode trim2 trim1 trim0 rst_n inp inn bs

* BIAS AND VCM
xbias vdd vss ibias mode vref vcm ib1 ib2 bias

* INTEGRATOR RESET WHILE RST_N IS LOW
xrst rst rst_n vdd vss sg13g2_inv_1

* LOOP FILTER
xint1 vdd vss vref vcm ib1 mode rst trim2 trim1 trim0 inp inn q0 q0b bs q1b q2 q2b q3 q3b vg1p vg1n vg1p vg1n cm1 cm1 x1p x1n int1
xint2 vdd vss vref vcm ib2 mode rst trim2 trim1 trim0 x1p x1n q0 q0b vg2p vg2n vg2p vg2n cm2 cm2 x2p x2n int2

* QUANTISER AND DELAY LINE
xcomp vdd vss x2p x2n clk dq dqb comparator
xdelay vdd vss clk rst_n dq q0 q0b bs q1b q2 q2b q3 q3b delay_line

* ESTIMATED WIRE LOADS BETWEEN BLOCKS
cwx1p x1p vss 50f
cwx1n x1n vss 50f
cwvcm vcm vss 100f

.ends cupfir
