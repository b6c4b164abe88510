# The model's sampler read 3.6 dB worse than the sampled tone it was fitted to

Seen: with tau0 and tau2 fitted to the sampled tone of benches/model/sampler.sp, the model's sampler
gave the tone's SNDR 79.1 dB at tt against the transistors' 82.7 dB (4.6 dB at ff_hot); the fit left
54 uV rms. More samples (32, 64) did not help: 74.5 against 82 dB, 90 uV rms.
Cause: the fit took the sampling instants from the deck's echo, which prints five digits (10 to
100 ps at microseconds); at the tone's slope of 5.6 V/us that is up to 0.3 mV of error in vd, which the
least-squares fit partly took as tau2 distortion. The deck's own measure at those instants uses the
same rounded string, so its source check agreed with itself.
Fix: benches/model/params.py computes the instants from the deck's timing (tf0 + k tfr + 3 tclk +
0.05 ns), checks the printed ones within 0.1 ns, and checks the source's value at the printed instant.
The fit leaves 6 to 8 uV rms, and the model's sampler gives the sampled tone's SNDR within 0.11 dB of
the transistors' at every corner (row model_sampler_sndr).
