# The dc deck's loose tolerance moved two codes at ff_hot

Seen: against a reference at reltol 1e-4 with the 0.1 ns step, the dc deck at reltol 1e-3 (xtrtol 7)
gave codes 609 and 1003 at ff_hot for the +0.18 V and +0.90 V inputs, where the reference gave 610 and
1004 (inl_lsb 0.37 against 0.70); tt and ss_cold matched in every code and the trim code.
Cause (inferred, not traced to a node): at reltol 1e-3 the solver's error on the top plates near a decision is a fraction of an LSB,
enough to tip a decision that lies close to a transition.
Fix: the dc deck runs reltol 1e-4 with xtrtol 7 and steps of at most 0.3 ns, which gives every code
and the trim code of the reference at the three corners, in less time than reltol 1e-3 at 0.1 ns
(doc/solver-tolerance.md).
