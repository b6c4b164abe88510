# The sign-off suite ends with the power bench, past 30 minutes

Seen: .ci/run on a clean clone of caa3b04 passed in 1827 s, 27 s over the 30 minutes of wall time
that the architecture's run-time budget allows on 8 cores; the paced_ladder spec check took 1809 s
(1640 s in the sign-off run of 0a59a09 on the same machine, whose cal runs took 3.6 to 4 minutes
against 4.2 to 4.7 here).
Cause: signoff started the runs in the order of the locked rows (dnl, settle, dc, cal at every corner,
the 30 cal seeds, sndr, then the power bench of the row current). The power bench's single run (7.6
minutes, then the controller's flow in its post script, 1.3 minutes) started 21.2 minutes in, when the
last cal seeds were dispatched, and ended the suite; the 42 MHz dc runs (5 minutes each) started with it.
Attempt: the power bench and a row of its own (current_analog) in a file included ahead of the locked
limits, so that the row would come first (commit 4efec30). The runs started in the same order (dc and
cal first), so the order follows the locked rows whatever the include order; reverted, the row kept.
Not fixed: the wall time rests on the cal seeds' 124 to 142 CPU-minutes (budget_runtime_cal_seed).
