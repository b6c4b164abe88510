# The dc deck stopped at sf, 1.32 V, 85 C: 'timestep too small' in the fourth conversion

Seen: the whole-converter dc bench at the crossing sf_1v32_hot stopped with 'Timestep too small;
time = 5.05706e-06 ... cause unrecorded', in the fourth conversion after calibration.
Traced (the deck of that run to 5.1 us with the strings' sub nodes, their selects, the top plates and
the controller's signals saved; build/dbg/sfold, 2026-12-24): the stop comes 0.85 ns after a strobe's
rise in a bit decision of that conversion, with the top plates 1 to 2 mV apart (0.520 / 0.522 V): a
decision near its trip point, rdy still low. The strings were settled (main taps 4 and 5 closed, no
select had changed for 30 ns, sub nodes at their steady values), so the sub string was not floating
at the stop; a sub string floats for about 0.2 ns only when the SAR code moves the main tap by two
or more segments (the main-tap switches break before they make), and no such move was near it.
Cause: the numerical event of comp-timestep-near-metastable.md (no node recorded as failing Newton's
test; at ff_wcs the same event needed the dc deck's xtrtol 7,
dc-timestep-calibration-strobe-ff-wcs.md), in a decision whose input the deck's start had left close
to the trip point: the
start changes the charge that the sampler's boosted cal-switch gate carries through calibration
(dc-timestep-calibration-strobe-ff-wcs.md), so the residues differ by fractions of a millivolt.
First fix: the deck's defined start (dc-no-op-controller-outputs-at-zero.md); with it the run gave its
six codes: 23, 218, 414, 609, 804, 1000, inl 0.39 LSB (signoff sim sweeps/crossings.toml dc --corner
ff_wcs,sf_1v32_hot, 2026-12-24, build/xdc_ff).
Fix: the same event stopped four sign-off runs with the array's third drawing, and the dc deck's
truncation test is now back at trtol 1
(dc-timestep-calibration-strobe-ff-wcs.md). No tolerance was loosened.
