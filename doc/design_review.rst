Design review cases taken into the design
=========================================

Cases from the second review of the plan (the project's issue 4, filed from a reading of the plan and
the specification). Each case that held for the plan is entered here, in the project's own words,
with what the design now does and the row that keeps it.

Case 1: the boosted sampler overstresses the gate oxide at the start of tracking
--------------------------------------------------------------------------------

At VDD = 1.32 V, with one sample at VINP = 0.05 V and the next input near 0.95 V, the top plate
returns to the old sample at c0 while the input has moved. A switch whose gate is boosted to
VIN + VDD from c0 would then hold about 2.2 V between its gate and the top-plate end until the top
plate follows. The plan's promise of "no oxide beyond VDD" held only once the top plate had caught
up, and no row looked at it.

The design: the sampler takes a second control, ``bst``, from the controller (c1 and c2). In c0 the
switch is a plain transmission gate (NMOS gate at VDD), which brings the top plate to the input; the
bootstrap starts only at c1. ``benches/sampler.sp`` samples the -1 dBFS near-Nyquist tone, whose
consecutive samples swing nearly rail to rail, and prints the boosted switch's largest gate-oxide
voltage as a share of VDD (row ``sampler_oxide``, at every corner, 1.32 V at ff_hot);
``benches/sampler_dc.sp`` runs the case above as a frame of its own (top plate at 0.05 V, next input
0.95 V, ff_hot): the top plate reaches 0.949 V by c1 and the gate-to-top-plate voltage peaks at
1.13 V.

Case 2: the capacitive offset trim loses its range at 1.08 V and -40 C
----------------------------------------------------------------------

A capacitive trim on the integrating nodes moves the input-referred offset by about
(dC / C) x Id / gm, so its step and its range follow the input pair's overdrive. With a plain
switched tail the overdrive at ss_cold is a fraction of that at tt: a range of 4.5 sigma at tt
shrinks to about 1.5 sigma there, and a part with a large offset that powers up cold ends the search
at the last code with offset left. The seeds ran only at tt, and nominal devices at the corners have
no offset, so no row would have seen it.

The design: the comparator's tail is a current source fed from a static reference, so the input pair
runs near weak inversion at every corner and the step changes by only 1.9 x from ss_cold to ff_hot;
the pair is six 5 um fingers a side, which brings the untrimmed sigma to about 2 mV at tt. Rows
``trim_step`` (the largest step at most 1.3 LSB) and ``trim_range`` (the smaller side of the range at
least 4.5 x 3.0 mV) hold at every corner; ``untrimmed_sigma_cold`` runs 30 mismatch seeds at ss_cold
and ``untrimmed_sigma`` the 30 seeds of the cal bench at tt, each holding the sigma within 3.0 mV.
