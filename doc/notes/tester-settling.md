# The tester's settling rule was explained wrongly

The README said that the tester must apply the level within six clk periods less 120 ns because the detector and the synchronizer need the two periods between six and eight. The sequencer testbench found that pass holds up to eight periods less 120 ns (39.9 ns at 20 ns clk, 280.0 ns at 50 ns, 1399.9 ns at 190 ns).

Cause: cmp enters the synchronizer on the eighth edge after level changes, and its two stages come after that edge, so they take none of the tester's time.

Fix: the RTL is unchanged. The README and the datasheet keep six periods less 120 ns as the tester rule and say that it holds two periods in hand, and the testbench's late-tone checks hold both figures.
