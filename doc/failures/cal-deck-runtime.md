# Cal deck over its run-time budget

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
Attempt 6 (2026-12-24, one run folder a seed, decks from signoff sim's run at tt, 8 cores shared with
other work): where the points go. At gear, trtol 1 and 0.3 ns the deck took 147,000 Newton iterations
on 49,000 time points (38,600 accepted, 10,300 rejected by the truncation test, none by Newton:
itl4 = 40 changed nothing); loading the devices was 207 s of 252, and the string's 108 transistors,
static through calibration, are a third of the 303 loaded. In a cycle of calibration about 190 of 300
points sit at the clock's two edges (the strobe, the comparator's regeneration and reset, and the
restarts after each breakpoint and bridge event, down to 0.3 ps), the rest at the largest step.
Tried, against that setting (R), on seeds 5 and 14 unless named:
- trapezoidal integration (T): 0.79 of R's iterations, R's trim codes and trip points;
- trapezoidal, xtrtol 2: 0.70, the same; with 0.6 ns steps 0.63, the same on seeds 0, 5, 8, 14 and
  27, but seed 19 stopped with 'timestep too small' at 0.66 us, as a near-balanced decision began to
  regenerate after 150 ps steps of its integration (rejected);
- trapezoidal, xtrtol 3: 0.66, the same; with 0.6 ns steps 0.59, no stop on seeds 0, 5, 8, 14, 19
  and 27, but seed 14's trimmed trip point one ramp step off (0.2 against 0.6 mV) (rejected);
- trapezoidal, xtrtol 2, 0.6 ns and the controller's outputs 100 ps after its inputs (d_cosim delay):
  seed 14 stopped at 0.84 us (rejected);
- trapezoidal, xtrtol 7: seed 14 stopped at 1.45 us, seed 5 ended at trim 15 against 14 (rejected);
- gear with 0.6 ns steps alone: 0.94.
T then ran the 30 seeds and the three corners once (signoff sim signoff/paced_ladder.toml cal, build/calT,
old drawing: no stop, trimmed offsets within +-0.3072 LSB, untrimmed sigma 2.333 mV, 2.94 minutes a
run with five at a time), but in the sign-off run of the array's third drawing (CI of b4d472f) seed 14
stopped at 41 ns and ss_cold at 0.67 us with 'timestep too small': rejected. The deck is back at gear,
reltol 1e-4, trtol 1 and 0.3 ns (R), now without itl1 (cal-op-iterations.md). Not met: a seed takes
what it took before. Left to try: fewer events at the digital boundary (the clock into the controller
as a digital source rather than a bridged analog one: each bridged crossing and each output event
costs about ten time points).
Attempt 8: fewer cycles rather than a cheaper cycle. The offset trim takes 7 strobes a step in place
of 15 (the architecture's timing: 45 cycles in place of 85), the lever that the trace above points to,
since the cost follows the simulated cycles. In the CI run of f977625 (2026-12-24, 8 runs side by side
on 8 cores) the 33 cal runs took 82.3 run-minutes, 2.49 a seed (longest 2.82), against about 2.6; the
dc runs 55.4 and the whole suite 185.1 against its bar of 190. The trim codes and trip points over the
30 seeds kept their extremes and sigma (datasheet, section Calibration and reset).
The CI run of 3cc1f46 (the same decks, the same figures, the machine otherwise idle) counted 90.8
run-minutes for the cal runs (2.75 a seed) and 204.5 for the suite: every bench about 10 % longer than
in the CI of f977625. Against the bar of 190 the suite is met in one run and missed in the other, so
it stays open (signoff/pending: budget_runtime_suite, budget_runtime_cal_seed). Left to try: the string's
108 transistors are static through calibration and a third of the loaded devices (attempt 6 above).
