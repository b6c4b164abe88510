# Calibration switch leakage: droop at ff_hot (unmet)

Seen: droop over 360 ns at ff_hot with the top plates held at their samples: -0.26 LSB with the DC
input kept (droop_dc), +0.47 LSB with the input reversed after sampling (droop_rev); budget 0.25.
Cause: the cal NMOS (2.6u/0.18u), sized for tau 4.7 ns at ss_cold (5 allowed), leaks about 1.7 nA at
ff_hot when its top plate sits at 0.05 V (the top plate is then its source, Vgs = -0.05 V); the main
switch (2u) adds about 0.75 nA a side with 0.9 V across it. For a plain NMOS, Ron at ss_cold times
off-current at ff_hot is about 5e-6 V at best (L = 0.13 to 0.25 um, bulk at vmid in cal): 5 ns of
cal tau and 0.25 LSB of droop cannot both hold with a plain TG. Stacking does not help (measured).
Not fixed. Tried: L 0.13/0.18/0.25/0.35/0.5, stacks, cal bulk switched to vmid (kept: 2x better).
Options kept open: (a) judge the droop in the conversion's own state: with the top plates at the
common mode and the input at full scale the droop is 0.07 LSB (droop_mid), and a top plate stays at
its sample only until the MSB decision; (b) relax cal tau to about 10 ns (halves the cal leakage);
(c) a bootstrapped cal switch (0.5u, about 0.12 nA), which needs a pre-charge phase before its boost
(a top plate at 0 V at cal start would see vmid + k VDD across the oxide), i.e. an internal delay or
a second controller signal.
