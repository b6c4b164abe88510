# Bench: a fast input step during boost overstresses the switch

Seen: vox_sw 1.40 V at tt in the first sampler_dc deck, which stepped the input by 0.45 V (0.1 ns
edge) 10 ns into boost to measure the track tau.
Cause: g follows vin at once (cb through MBI) while the top plate follows with tau 0.6 ns, so
g - top = k VDD + the step until the top catches up; the margin is (1 - k) VDD, about 0.15 V.
Fix (bench): inputs change in hold, and the tau-against-level steps are 50 mV with a 0.5 ns ramp.
The converter's benches change DC inputs in hold (benches/dc.sp: two cycles after the sampling
instant); the near-Nyquist tone (2.7 mV/ns at most) is harmless.
