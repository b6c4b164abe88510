# Solver tolerance of the dc, cal and power decks

The three long decks had run with reltol 1e-3 and xtrtol 7 (the XSPICE bridges' truncation-error
factor back at 7). Each was run once more against a reference at reltol 1e-4 with the 0.1 ns step, at
the three sign-off corners (power at tt, where its row is), outside CI. The sources were those of
this commit apart from the decks' options line; all runs on 2026-12-23 with `signoff sim`, no
mismatch (`--samples 0`), several runs side by side on the 8 cores (run times are per run, under that
load, and compare only roughly).

| Run | Decks | Folder |
|---|---|---|
| A: the old setting | reltol 1e-3, xtrtol 7, step at most 0.1 ns | `signoff sim signoff/paced_ladder.toml dc power --samples 0` (build/me/ref1e3) |
| R: the reference | reltol 1e-4, step at most 0.1 ns | `make solver` (build/solver/run) |
| B: the new dc setting | reltol 1e-4, xtrtol 7, step at most 0.3 ns | `signoff sim` on a copy of `sweeps/solver.toml` that names the decks B and C (build/solver2/run) |
| C: a variant | reltol 1e-4, step at most 0.3 ns | the same run |

## dc: the six codes (-0.9, -0.54, -0.18, +0.18, +0.54, +0.9 V) and the trim code

| Corner | Run | Trim | Codes | inl_lsb | Gain error | Run time |
|---|---|---|---|---|---|---|
| tt | A | 16 | 23 218 414 609 804 1000 | 0.3905 | 5.996 % | 471 s |
| tt | R | 16 | 23 218 414 609 804 1000 | 0.3905 | 5.996 % | 950 s |
| tt | B | 16 | 23 218 414 609 804 1000 | 0.3905 | 5.996 % | 368 s |
| tt | C | 16 | 23 218 414 609 804 1000 | 0.3905 | 5.996 % | 548 s |
| ss_cold | A | 16 | 25 220 414 609 803 998 | 0.3143 | 5.546 % | 475 s |
| ss_cold | R | 16 | 25 220 414 609 803 998 | 0.3143 | 5.546 % | 984 s |
| ss_cold | B | 16 | 25 220 414 609 803 998 | 0.3143 | 5.546 % | 385 s |
| ss_cold | C | 16 | 25 220 414 609 803 998 | 0.3143 | 5.546 % | 563 s |
| ff_hot | A | 16 | 19 216 413 **609** 806 **1003** | 0.3714 | 6.740 % | 487 s |
| ff_hot | R | 16 | 19 216 413 610 806 1004 | 0.7048 | 6.833 % | 1008 s |
| ff_hot | B | 16 | 19 216 413 610 806 1004 | 0.7048 | 6.833 % | 386 s |
| ff_hot | C | 16 | 19 216 413 610 806 1004 | 0.7048 | 6.833 % | 543 s |

reltol 1e-3 moved two codes at ff_hot by one (bold), so it is not kept for the dc deck. Setting B
matches the reference in every code and the trim code at every corner and is the fastest, so the dc
deck now runs with it. The stretch row's runs at 42 MHz use the same deck.

## power: the current at 2 MS/s, tt

| Run | i_analog_ua | i_ctrl_ua | i_total_ua | Run time |
|---|---|---|---|---|
| A | 99.770 | 88.183 | 187.953 | 603 s |
| R | 99.754 | 88.175 | 187.929 | 1161 s |

The current differs by 0.024 uA (0.013 %); the power deck prints no codes. It keeps reltol 1e-3 with
xtrtol 7.

## cal: the trim code and the trimmed offset

The cal deck already runs at reltol 1e-4 (step at most 0.3 ns), because reltol 1e-3 stopped with
'timestep too small' near a trip point on one seed in 30 (doc/failures/cal-deck-runtime.md); with
the 0.3 ns step it gave the trip points and trim code of reltol 1e-4 at 0.1 ns on the seed compared
there (seed 19). So no faster setting is kept for it, and it was not run again here. Not run: the cal
deck at reltol 1e-4 and 0.1 ns for all 30 seeds and the three corners.

Later (2026-12-24): trapezoidal integration at reltol 1e-4 and 0.3 ns gave the same figures on the
30 seeds at tt with the old drawing (build/calT), but stopped two of the 33 runs in the sign-off run
of the array's third drawing; the deck stays at gear (doc/failures/cal-deck-runtime.md, attempt 6).

## Later: the dc and power decks at trtol 1

With the array's third drawing, four of the six dc runs of the sign-off configuration stopped with
'timestep too small' at decisions near the comparator's trip point under xtrtol 7
(doc/failures/dc-timestep-calibration-strobe-ff-wcs.md). Both decks now run without xtrtol (trtol 1,
ngspice's setting for decks with XSPICE devices), gear as before: dc at reltol 1e-4 with steps of at
most 0.3 ns, power at reltol 1e-3. Trapezoidal integration at trtol 1 passed the six dc runs and the
power run once (build/dcT; the two dc runs that had passed under xtrtol 7, ss_cold and ff_hot at 42
MHz, gave the same codes) but stopped the ss_cold 42 MHz run in the sign-off run of b4d472f, so gear
stays. The reference runs of the
table above (gear, reltol 1e-4, 0.1 ns) were not repeated with the new drawing.
