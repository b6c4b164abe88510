# The boosted gate at exactly VDD over its well in c0

Seen: sampler_oxide 1.0012 to 1.0018 x VDD over the tone run, every corner: |g - cb| of the main NMOS
1.3215 V at ff_hot (VDD 1.32) about 1 ns after c0's edge.
Cause: in c0 the charge switch MC (gate q = 0) kept ct, and through M8 g, at VDD while MB0 held cb at
0, so g - cb was VDD with no margin at all; any edge kick of a few mV put it over.
Attempts and figures: (1) the kick sources of c0 and c1 (drive order of smpb/smpn, phb/phbn) had been
reordered before (boosted-nodes-kicked-at-c0-c1.md): 1.0018 x VDD left; (2) MC's gate moved from q to
g, as in the usual bootstrap: MC is off from c0, so g in c0 is ct shared with g's own load, about
0.93 VDD: 0.917 x VDD at ff_hot, 0.971 at ss_cold, but Ron variation x C 0.31 ns at ss_cold with a
1u switch (the boost is lower by the shared charge); (3) kept (2) with Cb 122 -> 182 fF, which puts
the boost back near its old level: 0.13 ns, oxide 0.917 (ff_hot) and 0.971 (ss_cold) x VDD.
