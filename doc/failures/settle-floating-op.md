# The settle bench's operating point had floating top plates

Seen: at the crossing fs, 1.08 V, -40 C (make crossings) the settle bench's operating point failed
(gmin and source stepping, then the transient start: "trouble with node vdd"), so the run gave no
figure.
Cause: as in the dnl bench before it, the deck started with smp and cal low, so both top plates
hung on capacitors and off switches at t = 0; the bootstrapped cal switch added more floating nodes.
Fix: cal holds the top plates on vmid for the first 5 ns (the track starts at 10 ns). The crossing
now gives 0.17 mV.
