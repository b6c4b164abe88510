# Boosted nodes kicked below ground at c0 and c1

Seen: vox_max 1.36 V at tt (VDD 1.2): at c0 g fell to -0.16 V, at c1 q to -0.09 V, so M8/MC/M8Q saw
up to 1.36 V gate to drain.
Cause: the pull-down (MGD, MQD) let go of g (q) in the same instant as p (pq) fell; p's 1.2 V swing
coupled through M8's gate into the floating g before M8 conducted, and MGD's own gate edge kicked xg.
Fix: smpb (smp's polarity) now moves one stage before smpn, and phb = NOR(bstn, s0) one stage before
phbn, so p (pq) is already low and M8 (M8Q) on when the pull-down lets go; I2's NMOS is weak (0.5u)
so smpn falls late at c0. Left then: edge kicks of up to 6 % of VDD for about 100 ps; row sampler_oxide was met later by
keeping g below VDD in c0 (g-at-vdd-in-c0.md).
