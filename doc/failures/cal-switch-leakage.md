# Calibration switch leakage: droop at ff_hot

Seen: droop over 360 ns at ff_hot with the top plates held at their samples: -0.26 LSB with the DC
input kept (droop_dc), +0.47 LSB with the input reversed after sampling (droop_rev); budget 0.25.
Cause: the cal NMOS (2.6u/0.18u), sized for tau 4.7 ns at ss_cold (5 allowed), leaks about 1.7 nA at
ff_hot when its top plate sits at 0.05 V (the top plate is then its source, Vgs = -0.05 V); the main
switch (2u) adds about 0.75 nA a side with 0.9 V across it. For a plain NMOS, Ron at ss_cold times
off-current at ff_hot is about 5e-6 V at best: 5 ns of cal tau and 0.25 LSB of droop cannot both hold
with a plain TG. Tried: L 0.13/0.18/0.25/0.35/0.5, stacks, cal bulk switched to vmid (kept).
Fix: a bootstrapped cal switch. Each side's cal NMOS is 0.7u/0.13u (the shortest L leaks least in this
kit: 0.17 nA at ff_hot against 1.7 nA), its gate gk driven from one bootstrap capacitor (96 fF) shared
by both sides, since both sources are vmid. The controller gives a pre-charge cycle: bst low for the
first cycle of calibration, so gk = kt (charged to VDD) makes a plain TG that brings a top plate from
0.05..0.95 V to within about 0.1 V of vmid (0.42 V at ss_cold from 0.05 V, with the well at vmid);
then bst high moves the capacitor's bottom plate kbot from 0 to vmid through a weak NMOS, so gk rises
over a few ns to about vmid + 0.92 VDD and the top catches up first. The cal switch's gate to a top
plate stays within 0.97 VDD (ss_cold) in a calibration that starts with the tops at 0.05 / 0.95 V.
gk is pulled down through a cascode on caln2 (cal alone), so the switch opens on cal's fall whatever
bst does, and kbot falls with it. Cal tau at ss_cold 2.2 ns; droop_dc -0.035 LSB, droop_rev +0.16 LSB
at ff_hot (the main switch's width was cut as well: main-switch-leakage-reversed.md).
