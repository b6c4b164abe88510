# "Timestep too small" in one bisection trial near the trip point

**Seen.** 30-seed run at tt, seed 14: one of ~2300 trials (code 16, input 3 uV from the trip point,
decision at ~1 ns) stopped at 3.1 ns with "Timestep too small ... node xdut.clkb"; signoff counts
the run as failed, and the bisection took that trial as outp = 0 (error <= 0.02 mV here).

**Cause.** A numerical event in a near-metastable resolution (gear, reltol 1e-4, 0.1 ns maximum
step); gmin and maxord did not move it, a 0.05 ns or 0.2 ns maximum step did.

**Fix.** The benches step at 0.05 ns and print nfail (trials whose transient ended early), which
must be 0; benches/comp.sp prints it and a row of the configuration holds it at 0.
