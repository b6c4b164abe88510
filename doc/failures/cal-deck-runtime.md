# Cal deck over its run-time budget (unmet)

Seen: the cal deck took 3.2 CPU-minutes a seed (architecture budget 1), 107 of the suite's 166.
Attempt 1: shorter ramps (24 to 16 strobes untrimmed at 1.5 mV, 30 to 16 trimmed at 0.3 mV) and no
idle time before the first ramp or after calibration: 2.4 to 2.6 CPU-minutes a seed at tt.
Attempt 2: a larger largest time step (0.5 ns and 0.2 ns in place of 0.1 ns) with reltol 1e-3: 1.1
to 1.6 minutes, but the trip points moved by up to 6 mV (seed 19: untrimmed 5.25 mV against 2.25,
trimmed -2.25 mV against 0.75) and the trim code by 1 to 7: rejected. With reltol 1e-4 and 0.3 ns
the figures matched the reference (reltol 1e-4 at 0.1 ns), in 2.5 minutes for a run alone.
reltol 1e-3 at 0.1 ns also stopped with 'timestep too small' near a trip point on one seed in 30
(seed 13, then seed 20 after the ramps changed), which reltol 1e-4 at 0.3 ns passed.
Attempt 3: the KLU solver in place of Sparse: 147 s against 149 s, no gain.
Attempt 4: reltol 1e-4 with a largest step of 0.3 ns (and 12 strobes a ramp) for all 33 runs, 8 at a
time on 8 cores (2026-12-23, signoff sim signoff/paced_ladder.toml cal): 4.0 to 4.8 minutes a run,
121 CPU-minutes in all; five seeds needed more Newton iterations for the operating point
(doc/failures/cal-op-iterations.md). A run alone is about 1.7 times faster than eight side by side
on this machine, so the budget counts the machine's sharing as well. The deck now runs so; in the
CI run of 18fa264 the 33 runs took 142.3 CPU-minutes (4.3 a run).
Attempt 5: xtrtol 7 beside reltol 1e-4 (as the dc deck runs), 33 runs (2026-12-23, signoff sim
signoff/paced_ladder.toml cal, build/me/calx): 88 CPU-minutes, but four seeds (5, 8, 14, 27) stopped
with 'timestep too small' and five others moved a trip point by one ramp step (the trimmed one by
0.4 mV, or the untrimmed one by 2 mV) against the CI run, with the same trim codes: rejected.
Cause: the deck is about 45,000 time points of 0.1 ns over 3.9 us (calibration alone is 3.0 us), at
about 3.3 ms a point for some 250 PSP transistors; the comparator near its trip point needs the small
step.
