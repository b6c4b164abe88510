# Top-plate parasitic over the core's budget (unmet)

Seen: the cp bench (charge run on pl_core with the extracted array) gives 82.7 fF (tt) to 88.3 fF
(ff_hot) on the worse side against the architecture's 80 fF, and a full scale of 0.934 to 0.947 V
against at least 0.94 V (gain error from Cp 5.6 to 7.0 %). The array's own share is 55 fF on topp and
39 fF on topn; the sampler and the comparator in reset add about 28 to 40 fF.
Cause: three TopMetal1 buses serve topp (two of them beside the dummy columns, at vss) against two
for topn; the grounded Metal4 screens over the row gaps, which keep the top plates off the
bottom-plate tracks, add to both.
Attempt 1 (this drawing): single-sided columns with one bus per column gap; met the weight rows,
missed the budget as above.
Attempt 2 (tried in a copy, not kept): a TopMetal2 strap over each column's own units, with a
TopVia2 on every plate, in place of the TopMetal1 buses: DRC, LVS and the weight rows passed, but the
array's share went to 50 fF (topp) and 47 fF (topn), the core's worse side to 87 to 96 fF, and the
full scale to 0.933 to 0.946 V: no gain. The top plates' capacitance to vss is mostly their edges
over the grounded Metal4 screens in the row gaps, not the buses.
Not fixed. Left to try: narrower screens set back from the plates' edges (they keep the top plates
off the other bits' Metal3 tracks, so each needs its weight rows rechecked), and a smaller comparator
input in reset (its own budget item).
