# Main switch leakage with the input reversed

Seen: with the bootstrapped cal switch in place, droop_rev at ff_hot would still have been about
0.25 LSB: each main NMOS (2u) leaks 0.88 nA with its top at 0.05 V and its input at 0.95 V.
Cause: off-current in the hold state (gate 0, bulk cb = 0, Vgs = -0.05 V against the top plate) grows
with width and with 0.9 V of drain bias; a longer channel leaks more in this kit, not less.
Fix: MN 2u -> 1.3u (0.5 nA): droop_rev +0.16 LSB at ff_hot. Cost: at 1u, with MC's gate moved to g
(g-at-vdd-in-c0.md), Ron variation x C rose to 0.31 ns at ss_cold (0.3 allowed). Tried 1.5u/1.3u with
the old Cb (0.22/0.25 ns), a 1u main PMOS (no gain); kept 1.3u with Cb 122 -> 182 fF (11u square):
0.13 ns at ss_cold, track tau 1.35 ns, tone SNDR 78.2 dB at ss_cold.
