.subckt delay_line vdd vss clk rst_n d q0 q0b q1 q1b q2 q2b q3 q3b

* CLOCK PHASES
xclock_fall clk_fall clk vdd vss sg13g2_inv_2
xclock_rise clk_rise clk vdd vss sg13g2_buf_2

* FLIP-FLOPS
xff0 tap0 tap0b clk_fall d rst_n vdd vss sg13g2_dfrbp_1
xff1 tap1 tap1b clk_rise tap0 rst_n vdd vss sg13g2_dfrbp_1
xff2 tap2 tap2b clk_fall tap1 rst_n vdd vss sg13g2_dfrbp_1
xff3 tap3 tap3b clk_rise tap2 rst_n vdd vss sg13g2_dfrbp_1

* TAP BUFFERS
* Q and Q_N go through equal buffers. Inside the flip-flop Q comes one inverter after Q_N, so a
* rising q trails the falling qb (62 ps at typ in the comp_delay testbench, schematic).
xbuffer_q0 q0 tap0 vdd vss sg13g2_buf_4
xbuffer_q0b q0b tap0b vdd vss sg13g2_buf_4
xbuffer_q1 q1 tap1 vdd vss sg13g2_buf_4
xbuffer_q1b q1b tap1b vdd vss sg13g2_buf_4
xbuffer_q2 q2 tap2 vdd vss sg13g2_buf_2
xbuffer_q2b q2b tap2b vdd vss sg13g2_buf_2
xbuffer_q3 q3 tap3 vdd vss sg13g2_buf_2
xbuffer_q3b q3b tap3b vdd vss sg13g2_buf_2

* ESTIMATED WIRE LOADS
* Plain capacitors stand for routing that is not drawn yet. They are wire estimates only and go
* when the block is extracted.
cwire_d d vss 20f
cwire_clk_fall clk_fall vss 15f
cwire_clk_rise clk_rise vss 15f
cwire_q0 q0 vss 40f
cwire_q0b q0b vss 40f
cwire_q1 q1 vss 30f
cwire_q1b q1b vss 30f
cwire_q2 q2 vss 20f
cwire_q2b q2b vss 20f
cwire_q3 q3 vss 20f
cwire_q3b q3b vss 20f

.ends
