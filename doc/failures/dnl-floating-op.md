# The dnl bench's operating point had floating top plates

**Seen:** signoff noted for bench dnl that the operating point converged only by ngspice's
transient fallback (gmin and source stepping failed).

**Cause:** the deck starts with smp and cal low, so both top plates are connected only through
capacitors and off switches at t = 0.

**Fix:** cal holds the top plates on vmid for the first 5 ns (the first track starts at 10 ns); the
operating point now converges by gmin stepping, and the DNL figures moved by under 0.001 LSB.
