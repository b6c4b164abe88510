# The clock tree builder padded rdy's tree with 146 delay buffers

Seen: the controller's first routed run missed setup by 3.9 ns at the slow corner, on the paths from
rdy into the vote register (ones, sampled at clk's fall): rdy reached the vote logic through 73 delay
buffers in a row, 8 ns, and strobe left 2.3 ns after clk through 12 more.
Cause: the stock clock_tree_synthesis balances latencies across the trees it builds (insertion delay
is on by default); it padded rdy's tree and strobe's gate to the latency of clk's registers, although
rdy and strobe have their own timing in the SDC.
Fix: -no_insertion_delay in CTS_ARGS (flow/config.mk). The delay buffers are gone, setup at the slow
corner is met by 0.47 ns and the flow takes one minute instead of two.
