# The clock tree builder padded rdy's tree with 146 delay buffers

Seen: the controller's first routed run missed setup by 3.9 ns at the slow corner, on the paths from
rdy into the vote register of that design (a count of the calibration's votes sampled at clk's
fall): rdy reached the vote logic through 73 delay buffers in a row, 8 ns, and strobe left 2.3 ns after
clk through 12 more.
Cause: the stock clock_tree_synthesis balances latencies across the trees it builds (insertion delay
is on by default); it padded rdy's tree and strobe's gate to the latency of clk's registers, although
rdy and strobe have their own timing in the SDC.
Fix: -no_insertion_delay in CTS_ARGS (flow/config.mk). The delay buffers are gone, setup at the slow
corner is met by 0.47 ns and the flow takes one minute instead of two.

Since then the vote register has moved into rdy's own domain: the offset trim (`rtl/pl_offcal.sv`)
counts each vote at the rising edge of vclk = rdy & clk & vwin, as the SAR register's bits count at
rclk = rdy & clk & win (doc/failures/vote-register-rdy-race.md), and pl_ctrl.sdc finds that net as
u_offcal.vclk in the flattened netlist. rdy's tree is built with the same -no_insertion_delay.
