# A weak cb pull-down let cb float and be dragged to -0.48 V

Tried: MB0 long and weak (0.3u/2u) so that cb would fall slowly after boost and not kick g or q.
Seen: at the sampling edge cb went to -0.48 V, p and pq with it; MB0's gate saw 1.69 V.
Cause: bst falls 30 ps after smp, so q fell (MBI off) at once; cb floated while the g and q
pull-downs drained ct through M8/M8Q, and Cb carried cb down with ct; MPC/MPQC kept p/pq at cb,
so M8/M8Q stayed on: a runaway.
Fix: cb is driven at every moment: MB0 firm (2u) and switched on with the sampling edge.
