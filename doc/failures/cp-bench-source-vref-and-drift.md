# The cp bench took Cu from the source's VREF and read its floating plates in a common drift

Seen (design review): benches/cp.sp took Cu = q / (6 VREF) with the source's 1.0 V, while the bottom
plates swing between the reference pins, 3.8 to 4.6 mV less than 1 V apart (the strings' current
through the two 25 ohm sources). It also read the floating plates once, 45 ns after the
step, while both core plates were still moving down together.

Cause:
- Reference: 16 Cu came out 0.4 % low, which put +5.4 fF on every Cp (the core's and the array's,
  both sides). Ctot = q / |dv| was right, as the held and floating steps swing the same VREF'.
- Drift: the plates stand still before the step (0.00 to -0.02 uV/ns from t3 - 15 to t3 - 5 ns),
  and the array alone is still after it (0.01 uV/ns from t3 + 35 to t3 + 45 ns). The core's plates
  drift because the step moves them: the comparator's tail floats in reset and, with topp 0.36 V
  lower, discharges below threshold through the topp input devices. Its fall (0.444 to 0.314 V by
  45 ns at tt) drags both plates through the input devices' gate capacitance, by k_tail = 0.012 to
  0.017 V of common mode a volt of tail. Below threshold the discharge goes as the log of time: at
  tt 12 uV/ns at 40 ns, 4.7 at 105 ns, 1.7 at 295 ns. No later read settles it in a bench's time, so
  a change of timing could not fix it. The drift lengthens topp's step and shortens topn's. Read
  at 3, 45 and 300 ns, Cp came out 60.3 / 57.3, 55.9 / 61.9 and 52.5 / 65.7 fF (topp / topn) at
  tt, and 54.8 / 64.3, 49.2 / 70.9 and 47.3 / 73.4 fF at ff_hot. The mean of the sides stayed
  within 0.3 fF at tt (0.7 fF at ff_hot), but ff_hot's larger side grew from 64 to 73 fF. (These figures come from a
  copy of the deck run to t3 + 300 ns with the plates, pins and tail written out: ngspice on the
  netlists of build/cp_old_C, Cu at the pins, not committed.)

Fix (benches/cp.sp):
- VREF' at each step from v(vrefp) and v(vrefn) at the pins: a P bottom plate from v(vrefp)
  before the step to v(vrefn) after it, an N one the other way. Cu = |q| / (6 VREF'held) a side,
  Ctot = 6 Cu VREF'float / |dv|, and fullscale_v = g VREF'. The inputs meet the DAC's steps of
  VREF', so the full scale keeps the value that it had. Only g, gain_err_cp_pct and the Cp figures
  move.
- The plates are read at t3 - 15, t3 - 5, t3 + 10, t3 + 35 and t3 + 45 ns, and the drift a plate,
  of the common mode and of topp - topn is printed before and after the step. Each side's step at
  45 ns is read with the common mode that the tail's move since before the step gave taken out:
  k_tail is the common mode's move per volt of the tail between 35 and 45 ns, and cm_drift_mv is
  what comes out. topp - topn stays as read, so g and the full scale do not depend on this. The same
  step read at 10 ns gives Cp within 0.31 fF of the 45 ns read (chk_p_ff, chk_n_ff). On the
  300 ns copy above, it stays within 0.9 fF from 3 to 300 ns at every corner. What is left is the
  difference of the plates' drift (drift_diff_uvns, 2.65 uV/ns at ff_hot), which the conversion
  would see and which is left in.
- With the tail's move out, the comparator's and sampler's share is nearly the same on both sides
  (core minus array alone: 34.3 / 33.4 fF at tt, 33.9 / 32.7 at ss_cold, 35.9 / 34.0 at ff_hot). So
  the sides now differ by the array's own 6.6 fF and 1 to 2 fF more, and the larger side is topp at
  every corner.

Runs: old, `signoff sim signoff/paced_ladder.toml cp --corner C --out build/cp_old_C` at 0bc3977;
new, the same command with `--out build/cp_new_C` at 5761abe. Both on 2026-12-24, C = tt, ss_cold,
ff_hot, one at a time.

| | tt old | tt new | ss_cold old | ss_cold new | ff_hot old | ff_hot new |
|---|---|---|---|---|---|---|
| cu_core_ff | 81.07 | 81.41 | 89.45 | 89.79 | 72.91 | 73.25 |
| cp_core_p_ff / cp_core_n_ff | 61.22 / 67.32 | 62.60 / 55.07 | 66.44 / 61.49 | 62.47 / 54.48 | 54.52 / 76.25 | 64.13 / 55.63 |
| cp_core_max_ff (row core_cp, at most 80) | 67.32 | 62.60 | 66.44 | 62.47 | 76.25 | 64.13 |
| cp_array_p_ff / cp_array_n_ff | 33.71 / 27.12 | 28.30 / 21.68 | 34.03 / 27.23 | 28.53 / 21.73 | 33.56 / 27.02 | 28.20 / 21.62 |
| g_core | 0.9528 | 0.9568 | 0.9572 | 0.9609 | 0.9470 | 0.9514 |
| gain_err_cp_pct | 4.95 | 4.52 | 4.47 | 4.07 | 5.59 | 5.11 |
| fullscale_v (row core_fullscale, at least 0.94) | 0.95280 | 0.95280 | 0.95722 | 0.95722 | 0.94702 | 0.94702 |
| vrefp_pin_v / vrefn_pin_v | | 0.99792 / 0.00208 | | 0.99809 / 0.00191 | | 0.99770 / 0.00230 |
| vref_held_v, vref_float_v | | 0.99583 | | 0.99617 | | 0.99541 |
| drift before, topp / topn / cm (uV/ns) | | 0.00 / 0.00 / 0.00 | | 0.00 / 0.00 / 0.00 | | -0.02 / -0.02 / -0.02 |
| drift after, topp / topn / cm (uV/ns) | | -11.86 / -12.48 / -12.17 | | -5.30 / -5.28 / -5.29 | | -13.01 / -15.66 / -14.34 |
| drift after, topp - topn; array alone (uV/ns) | | 0.62; 0.01 / 0.01 | | -0.02; 0.00 / 0.00 | | 2.65; 0.01 / 0.02 |
| k_tail; cm_drift_mv | | 0.0137; -1.78 | | 0.0120; -0.37 | | 0.0165; -4.35 |
| chk_p_ff / chk_n_ff | | -0.07 / -0.04 | | 0.00 / 0.00 | | -0.31 / -0.21 |

Both rows are still met at every corner. The larger side's margin is now 15.9 fF at ff_hot, where
it was 3.7 fF. The full scale is unchanged.
