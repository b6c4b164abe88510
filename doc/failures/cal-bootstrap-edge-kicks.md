# Edge kicks on the cal bootstrap's nodes

Seen: first cut of the cal bootstrap, ff_hot: at cal's rise pk overshot to 1.38 V (calb's edge through
MKPU's and MKPD's gate-drain overlap before MKPD conducts), and gk took its charge from kt so fast that
kbot, held by a 0.5u MK0, dipped to -0.086 V: MK0's gate to kbot 1.41 V, kt - gk 1.40 V (1.065 VDD).
At ss_cold, cal's fall kicked pk below kbot (MKPD has Vgs 0.58 V there) while kt was still boosted:
kt - pk 1.19 V (1.10 VDD).
Tried: a long-channel I7 (slow calb): calb itself kicked to -0.23 V by caln through the larger Miller
capacitance (1.17 VDD); a weak MKPD and a weak caln2 pull-down: pk to 1.48 V (1.12 VDD); a MOS
capacitor on pk: its charge lifted kbot at cal's rise, kt - gk 1.41 V.
Fix: MK0 1u; MKPE (gate on the cal port, two stages ahead of calb) pulls pk down as calb starts to
rise; MKPC (gate gk) holds pk at kbot while gk is boosted; cbst taken from caln2 so kbot falls just after
gk's pull-down starts. The bootstrap's own nodes now stay within 1.046 VDD (ff_hot), 1.047 VDD (tt)
and 1.040 VDD (ss_cold) at the edges; what is left over VDD is the inverters' own overshoot on 0.1 ns bench edges,
as in the track drivers. The cal switch's gate stays within 0.97 VDD.
