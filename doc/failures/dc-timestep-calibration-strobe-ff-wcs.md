# The dc deck stopped at ff with wcs passives: 'timestep too small' at a calibration strobe

Seen: the whole-converter dc bench at the crossing ff_wcs (ff, 1.32 V, 85 C, wcs resistors and
capacitors) stopped with 'Timestep too small; time = 4.85541e-07 ... cause unrecorded', in
calibration, and the log held vmax warnings of the string's rppd resistors.
Traced (the deck of that run, its start and its end moved to 0.5 us, every node saved; build/dbg/ffold,
2026-12-24): the stop comes 0.6 ns after a calibration strobe's rise, while the comparator's
integration nodes fp and fn rise from 0.26 to 0.88 V and rdy is still low: a decision near its trip
point, as calibration makes every decision by design (the trim search brings the comparator to its
trip point). 'Cause unrecorded': ngspice recorded no node as failing Newton's test while the step
was cut to 4e-22 s. The vmax warnings of both strings' rppd resistors come only
during those cuts (the first after the last accepted point, 4.849e-7 s), for Newton's trial
voltages; at the accepted points the strings' nodes sit between 0 and 1 V, within 6 mV of their
steady values. It is the numerical event of
comp-timestep-near-metastable.md, in a decision that landed close enough to metastability. The event needs the looser truncation
test that the dc deck runs for its run time (xtrtol 7, doc/solver-tolerance.md): the same deck, old
start and all, with xtrtol left at its default (trtol 1 with XSPICE devices) ran through 0.5 us
(build/dbg/ffold1). The cal deck at xtrtol 7 stopped the same way on four of 30 seeds
(cal-deck-runtime.md, attempt 5).
Which decision lands there depends on the state the deck carries into calibration. The old start
(the controller's outputs at 0 until its first clock edge, dc-no-op-controller-outputs-at-zero.md)
solved the operating point with cal low; the same deck with the defined start (cal high from t = 0)
differs at 0.48 us in the charge of the sampler's boosted cal-switch gate kt (1.74 V against 1.69 V)
and so in the comparator's states from the first strobes on.
First fix: the deck's defined start. With it the run passed calibration (trim 16 after 85 cycles) and
gave its six codes: 25, 220, 414, 608, 803, 998, inl 0.59 LSB (signoff sim sweeps/crossings.toml dc
--corner ff_wcs,sf_1v32_hot, 2026-12-24, build/xdc_ff).
Seen again: with the array's third drawing, whose top plates are more nearly balanced, four of the six
runs of the dc bench in the sign-off configuration (tt, ss_cold and ff_hot at 28 MHz, tt at 42 MHz)
stopped the same way, in calibration or in a conversion, each at a near-balanced decision (signoff sim
signoff/paced_ladder.toml dc, 2026-12-24, build/dcM). The start had only moved which decisions landed
close to the trip point; the cause is the deck's truncation test.
Fix: the dc and power decks' truncation test back at ngspice's trtol for decks with XSPICE devices
(1, xtrtol no longer set to 7), a tighter setting, not a looser one, gear as before (the cal deck's
setting, which ran its 33 runs without a stop in the CI of 18fa264). Trapezoidal integration at trtol
1, tried to win back run time, passed the six runs once (signoff sim signoff/paced_ladder.toml dc
power, 2026-12-24, build/dcT) but stopped the ss_cold 42 MHz run in the CI of b4d472f: not kept. The
cost: the dc and power runs take about 1.5 times as long (budget rows in signoff/pending).
