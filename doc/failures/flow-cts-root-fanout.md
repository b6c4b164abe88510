# The clock tree's root drove 16 buffers against a fanout limit of 8

Seen: one max fanout violation in the routed controller, clkbuf_0_clk_regs/X with fanout 16.
Cause: with 100 um between buffers the H-tree of clk's 63 registers put no buffer on its three upper
levels in a core of about 110 um, so the root drove all 16 leaf buffers; Liberty's fanout limit of 8
binds the clock tree too.
Fix: 50 um between buffers (-distance_between_buffers in CTS_ARGS), so that each level gets its own
buffers: no fanout violation. Leaf clusters stay at 8 sinks (-sink_clustering_size 8).
