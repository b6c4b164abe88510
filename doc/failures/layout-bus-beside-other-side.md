# Top-plate buses beside the other side's units

Seen: with the architecture's interleaved unit map (P and N units alternating along a row), every
column gap needed a TopMetal1 top-plate bus, and each bus ran beside units of the other side: the
extraction coupled topp onto N bottom-plate rims (and topn onto P rims), a negative weight on those
bits.
Cause: a TopMetal1 bus is 1.64 um wide with 1.64 um spacing; at a 12 um pitch it fits in a gap only
beside the units of both neighbouring columns.
Fix: single-sided columns (P N N P P N N P), P buses in gaps 0, 4 and 8, N buses in gaps 2 and 6, so a
bus runs only between units of its own side; each bit stays point-symmetric about the centre and
every unit sees the same mix (layout/pl_cdac.py prints it). The extraction's cross couplings
C(topp, bn_k) and C(topn, bp_k) are now 7.3 aF a unit for every bit, so they cancel in the steps
(array-alone DNL at 511/512 -0.002 to -0.003 LSB).
