# power12 took 16.5 run-minutes against 16

**Seen:** the first whole run of power12 at tt (f48bb0c, 2026-12-24, run beside three other ngspice
runs on the 8 cores): the deck 975 s for 5.91 us of pl12_core (2.75 run-minutes a simulated
microsecond, the architecture's estimate 2.7), the post script 15 s (synthesis 12 s, replay 0.9 s,
OpenSTA 2.4 s): 990 s against the run-time budget's 16 minutes.

**Cause:** the bench's cost is its cycles: 12 before frame 0 (the reset synchroniser, the load state,
six writes, the start) and 153 of the eight frames and frame 8's c0, which the replay needs for the
last code.

**Fix:** open. What is left to cut is small: the release half a cycle after the first edge in place of
2.5 cycles (2 cycles, about 0.2 run-minutes) and the clock's start at 5 ns in place of 20. The load
itself cannot be shorter than its six writes, one a cycle.
