# ss_cold: the top plate lags vin at c1, the boosted gate overstresses it

Seen: vox_sw 1.128 V at ss_cold (VDD 1.08), at c1 of frames with vin near 0.7 V: the plain TG of c0
left the top plate 0.2 V below vin (both devices weak at mid-rail), and the boost put g at
vin + 0.94 VDD.
Cause: (1 - k) VDD, the oxide margin of the boost, was only 0.07 V; the c0 plain TG does not close
0.2 V at ss_cold in one cycle.
Fix: MBI weak (0.3u/0.5u) so cb, and with it g, rises over a few ns at c1 while the top plate catches
up through the switch; Cb 254 -> 122 fF (k 0.94 -> 0.87, margin 0.14 V). vox_sw now 1.081 V at
ss_cold (1 mV over VDD, at an edge). Cost: Ron variation x C 0.05 -> 0.10 ns at ss_cold (0.3 allowed).
