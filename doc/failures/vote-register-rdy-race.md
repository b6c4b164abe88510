# The vote register samples rdy at the edge that resets the comparator

Seen: in the routed controller, hold was missed by 0.16 ns at the slow corner and 0.10 ns at the fast
one, from rdy's fall to the vote register ones[0] (clocked at clk's fall), with rdy's fall taken at
clk's fall. The flow did not repair it: the resizer leaves paths that start at a clock source alone.
Cause: pl_ctrl.sv counts a vote when sen && rdy && cmp at clk's falling edge, the same edge whose strobe
fall resets the comparator and drops rdy. The vote holds only because rdy falls after strobe falls, and
strobe leaves later than clk's registers see their edge.
Fix: the SDC counts rdy's earliest fall from strobe's least delay after clk (0.3 ns), which it holds as
a constraint of its own (set_min_delay clk to strobe, met by 0.05 ns at the fast corner); the
comparator's own reset time is taken as zero. The vote paths' hold is then met by 0.13 ns (slow) and
0.20 ns (fast). The margin is thin and rests on the clock tree: a vote register that sampled rdy before
clk's fall (or a rdy held through the reset) would not depend on it. pl_ctrl.sv is left as it is.
