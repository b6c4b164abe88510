# The dc deck stopped at 12 ns at ff with wcs passives: the comparator's output latch started metastable

Seen: with the converter decks at trapezoidal integration (dc-timestep-calibration-strobe-ff-wcs.md),
the dc bench at the crossing ff_wcs stopped with 'Timestep too small; time = 1.24351e-08 ... cause
unrecorded', before the first clock edge (make crossings on a clean clone of 6671447, 2026-12-24,
build/crossings); the other nine crossings ran through.
Traced (that run's deck to 13 ns, every node saved; build/dbg/ffw): the comparator's output latch,
a NAND set-reset pair (pl_comp's q and qb), sat at its metastable point, q = 0.63 V and qb = 0.64 V
at 1.32 V, and both swung by about 10 mV from one time point to the next, as did cmp and cmpn; nothing
else moved. The operating point, solved with the latch free, puts a cross-coupled pair at its
balanced solution; gear's damping had hidden it, trapezoidal integration (tried then, not kept) did
not damp it.
Cause: the deck's start. A chip's latch leaves that point within picoseconds on its own noise; the
deck gives it none.
Fix: the deck's start, as the comparator's own benches already do, whatever the integration method: `.ic` sets q low and qb at VDD
for the operating point (benches/dc.sp, power.sp and cal.sp), a state that the latch keeps until the
first decision. The same deck then runs through 100 ns (build/dbg/ffw), and the whole run at ff_wcs
gives its codes (doc/crossings.md, which names its run).
