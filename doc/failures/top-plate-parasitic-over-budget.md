# Top-plate parasitic over the core's budget (fixed in attempt 3)

Seen: the cp bench (charge run on pl_core with the extracted array) gave 82.7 fF (tt) to 88.3 fF
(ff_hot) on the worse side against the architecture's 80 fF, and a full scale of 0.934 to 0.947 V
against at least 0.94 V (gain error from Cp 5.6 to 7.0 %). The array's own share was 55 fF on topp and
39 fF on topn; the sampler and the comparator in reset added about 28 to 40 fF.
Cause: three TopMetal1 buses served topp (two of them beside the dummy columns, at vss) against two
for topn; the grounded Metal4 screens over the whole of each row gap added to both.

Attempt 1 (columns P N N P P N N P, P buses in column gaps 0, 4 and 8, N in 2 and 6): met the weight
rows, missed the budget as above.
Attempt 2 (tried in a copy, not kept): a TopMetal2 strap over each column's own units, with a
TopVia2 on every plate, in place of the TopMetal1 buses: DRC, LVS and the weight rows passed, but the
array's share went to 50 fF (topp) and 47 fF (topn), the core's worse side to 87 to 96 fF and the
full scale to 0.933 to 0.946 V: no gain.
Attempt 3 (layout/pl_cdac.py as it stands):
- columns P P N N N N P P: two buses a side (P in gaps 1 and 7, N in 3 and 5), none beside the
  dummies; a P column faces an N column across two gaps instead of four, so C(topp, topn), which
  counts twice in the charge run (the plates move apart), halves to 1.78 fF. The new map keeps each
  bit point-symmetric and puts as many units of each column and row kind in both halves of the
  511/512, 255/256 and 63/64 steps (x^2 and y^2 cancel at the three, xy at 511/512);
- each column's tracks counted from its bus side: counted from the left edge in every column, the
  bit-2 units coupled 17 aF a unit less to their own top plate than the rest (cdac_weights at tt on
  that interim drawing: -0.106 LSB at 255/256 on the array alone);
- Metal4 screens only over the tracks where they cross a row gap (0.8 um strips on a 0.2 um spine),
  none in the gap under the north dummy row, which no track crosses: 1.4 fF a side more than no
  screens at all (cp at tt on interim drawings), and the top plates' couplings to the bottom plates
  did not move;
- the buses stop at the lowest row's stubs and leave the core on TopMetal2 through a TopVia2 beside
  the top core row (a TopMetal1 bus ran 2 um from two dummies' top plates in the north dummy row);
  topp goes down a second TopVia2 onto its TopMetal1 trunk.

Runs (2026-12-24, 15c29fe with this drawing): `signoff sim signoff/paced_ladder.toml BENCH --corner
C` for cp, cdac_weights (30 seeds, and `--samples 0`), cdac, dnl, dc, sndr and cal (`--samples 0`);
`signoff run signoff/pl_cdac.toml`.

| cp bench | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| Cp, topp / topn (fF) | 61.2 / 67.3 | 66.4 / 61.5 | 54.5 / 76.3 | at most 80 (larger side) |
| array's own share, topp / topn (fF) | 33.7 / 27.1 | 34.0 / 27.2 | 33.6 / 27.0 | |
| full scale g x VREF (V) | 0.953 | 0.957 | 0.947 | at least 0.94 |

Rows core_cp and core_fullscale: met at the three corners (3.7 fF left on topn at ff_hot).
pl_cdac.toml: SIGNOFF PASS (DRC, LVS, dnl511_array -0.0003 LSB at the three corners, the planted
fault caught). Array alone at tt, nominal devices: -0.0003, -0.0001, +0.0005 LSB at 511/512,
255/256, 63/64 (attempt 1: -0.002, +0.009, +0.043); over its 30 seeds sigma 0.277, 0.145, 0.096 LSB
against 0.30, 0.21, 0.11. cdac_plates 5e-5 LSB at tt. dnl over the three corners: dnl_511 -0.008 to
+0.009, dnl_255 -0.008 to -0.004, dnl_63 -0.007 to +0.030 LSB. Whole converter: dc at ff_hot codes
26 220 415 608 802 997, inl 0.72 LSB, gain error 5.31 % (6.83 % before), model within 1 LSB; sndr
at tt 59.41 dB; cal at tt (no seeds) 85 cycles, done before the ramp.
Open: the dc deck stopped with "Timestep too small" in two of its six runs on this drawing, tt at
28 MHz (2.664 us) and ss_cold at 42 MHz (3.07 us); copies of those decks (ngspice) with steps of at
most 0.2 ns in place of 0.3: tt runs through (trim code 16, codes 29 222 415 608 801 994, those of
its 42 MHz run), ss_cold stops at 0.31 us. The two stops looked at (tt, and ss_cold at 0.2 ns) are
1 and 3.5 ns into a comparator evaluation with the top plates 0.4 and 0.01 mV apart (calibration),
near a metastable decision as in comp-timestep-near-metastable.md; the first drawing's netlist in
the same ss_cold 42 MHz deck runs through at both steps. Not traced further.

Where the rest sits: the cp deck with the comparator's instance left out (a copy, ngspice on the
same runs' netlists) gives the array plus 2.4 to 2.5 fF a side, the sampler in hold. The comparator
in reset takes 25.0 / 37.8 fF (topp / topn) at tt, 29.9 / 31.8 at ss_cold, 18.5 / 46.9 at ff_hot.
Its tail floats in reset: as topp falls 0.36 V and topn rises, the topp device keeps conducting into
its reset drain and the tail follows topp down (0.44 to 0.31 V at tt, 0.43 to 0.17 V at ff_hot, 0.50
to 0.47 V at ss_cold), so the topn device's gate moves against its own source and n-well. Hence the
larger side swaps between corners. The comparator's input load stays over its own budget (about
20 fF a side; signoff/pending); the core's rows are met without touching it.
