# .noise on the StrongARM read 91 nV/rtHz from a pair in triode

Seen: a first noise deck ran .noise on pl_comp itself with the strobe held high and both inputs at
0.5 V: 91 nV/rtHz referred to the differential input, about 25 times what the input pair's current
suggests. With the strobe at 0.55 to 0.7 V instead the density ran from 0.5 to 20 uV/rtHz.
Cause: a StrongARM has no steady operating point in evaluation. With the strobe high the DC solution
charges fp and fn to 1.13 V, so the tail node sits 8 mV above them and the input pair is in triode;
an intermediate strobe puts the tail switch and the reset devices half on. Neither is the integration
phase, where fp and fn rise from 0 with the pair in saturation.
Fix: benches/model/noise.sp copies pl_comp's input stage (bias, tail source, strobe switch, the six
fingers a side) with fp and fn held at 0.15 V by sources, and reads the differential drain current
through a current-controlled source: 10.1 nV/rtHz at tt. The noise is that density over 1 / (2 tint),
tint from the comparator deck's timing run (strobe to fp at 0.3 V). A first tint (36 ns) read the
crossing of the next strobe, because the measure's delay started after fp had crossed; it now counts
fp's second rise. The copy must follow design/pl_comp.spice by hand; the cross-coupled stage is left
out; the estimate (0.20 to 0.47 mV) is over the architecture's 0.25 mV (budget_comp_noise).
