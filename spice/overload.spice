.subckt reset_sync vdd vss clk request_n run

* CLOCK PHASE
xclock_fall clk_fall clk vdd vss sg13g2_inv_1

* RELEASE ON A FALLING EDGE
* A request is taken on the rising edge and passed on at the falling edge after it, so the loop
* starts half a period ahead of its first decision. Both stages clear at once when request_n falls.
xsample sampled sampled_b clk vdd request_n vdd vss sg13g2_dfrbp_1
xrelease run run_b clk_fall sampled request_n vdd vss sg13g2_dfrbp_1

cwire_run run vss 20f

.ends reset_sync


.subckt overload vdd vss clk rst_n bit previous overload_n

* CLOCK PHASE
xclock_fall clk_fall clk vdd vss sg13g2_inv_1

* EQUAL CONSECUTIVE BITS
* bit and previous are two consecutive decisions, both launched on the rising edge. In a run
* neither changes, so the counter clear never glitches low there.
xequal equal bit previous vdd vss sg13g2_xnor2_1

* COUNTER CLEAR
* Once the count reaches 16 the clear is held off, so the counter runs on to 32 and wraps. That
* gives an overload reset of 16 periods whatever the loop does meanwhile.
xhold clear equal count4 rst_n vdd vss sg13g2_o21ai_1
xclear clear_n clear vdd vss sg13g2_inv_1

* RIPPLE COUNTER OF FALLING EDGES
* A count of 16 is a run of 17 equal bits. The ideal loop's longest run at 0.8 of full scale is 13,
* and 14 at a gain of 1.03, the edge of the trimmed range.
xcount0 count0 count0_b clk_fall count0_b clear_n vdd vss sg13g2_dfrbp_1
xcount1 count1 count1_b count0_b count1_b clear_n vdd vss sg13g2_dfrbp_1
xcount2 count2 count2_b count1_b count2_b clear_n vdd vss sg13g2_dfrbp_1
xcount3 count3 count3_b count2_b count3_b clear_n vdd vss sg13g2_dfrbp_1

* OVERLOAD STAGE
* This stage is synchronous, because a clear of the ripple stages from a count of 8 or more makes
* count3_b rise, which would clock a rippled stage. It toggles on the falling edge after a count of
* 15. It keeps its count inverted and is cleared by rst_n alone, so rst_n leaves the count at 16 and
* the loop stays in reset for 16 more periods while both OTAs settle their common mode after the
* supply ramp.
xcarry carry count0 count1 count2 count3 vdd vss sg13g2_and4_1
xtoggle next overload_n carry vdd vss sg13g2_xor2_1
xcount4 overload_n count4 clk_fall next rst_n vdd vss sg13g2_dfrbp_1

cwire_overload overload_n vss 10f

.ends overload
