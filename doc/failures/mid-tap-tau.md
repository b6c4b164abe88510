# Output tau over 4.5 ns at the middle sub tap (unmet, structural)

**Seen:** settle bench, stress step 0 -> 36 (onto t4, the middle of the sub string): tau_mid 5.3 ns at
tt, 6.1 ns at ss_cold (err30_mid 3.3 and 6.8 mV); zout: Rth 32.5 kohm (tt), 38.1 kohm (ss_cold) there.

**Cause:** at a mid sub tap the output sees two halves of the sub string in parallel, 2 Rs, plus the SL
switch. Rm/(8 Rs) <= 1/32 with 8 Rm = 24 kohm fixes Rs >= 12 kohm, so 2 Rs = 27 kohm at ss_cold (wcs)
and the 95 fF load alone gives 2.6 ns; the SL switch (Ron 9 to 15 kohm at mid-rail, ss_cold) and its
nine drains on out (about 55 fF) bring it to 6 ns. Sweeping the SL width (0.6/1.8 to 1.5/4.5 um) moves
tau by 0.1 ns: the product Ron x C of the switch is the floor.

**Not fixed:** no size change reaches 4.5 ns within the stated budgets. The locked row's step (0 -> 32,
a main tap) has tau 3.9 ns and err30 0.40 mV at ss_cold. Mid taps are reached only by 4-LSB SAR moves:
40 -> 36 (sub string moves one segment) leaves 0.92 mV (0.06 LSB) at 30 ns at ss_cold. Kept open: the budget is met on the locked
step only. Lowering Rs helps slowly: a trial with Rs = 9 kohm
(Rm/(8 Rs) = 1/24, l = 17.4 um) gave tau_mid 5.1 ns at ss_cold (err30_mid 2.9 mV), but the
main-boundary step error rose from 0.26 to 0.35 LSB (tt) and from 0.34 to 0.46 LSB (ss_cold); not kept.
