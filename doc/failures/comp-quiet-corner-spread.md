# The quiet setting cannot meet its noise at ff_hot and its decision time at ss_cold together

**Seen.** The first quiet setting (q = 9: a series NMOS switch a side onto a quiet node with 514 fF
fixed and the trim bank scaled by 9; the tail as in the normal setting) read, in bench comp12:
noise estimate 0.134 mV at tt, but 0.184 mV at ff_hot (against 0.16) and a quiet decision of 17.5 ns
at ss_cold for 0.1 mV (against 12); trim gain ratio quiet/normal 0.905 at tt.

**Cause.** The noise estimate needs an integration time tint of at least 2.0 ns at tt, 1.6 at
ss_cold and 2.4 at ff_hot (density over 1 / (2 tint), densities 10.1, 9.0 and 11.1 nV/rtHz), but
tint spreads 4.6 to 1 from ss_cold to ff_hot in the quiet setting (8.5 against 1.8 ns; 3.5 to 1 in
the normal one): the integration current is 57 uA at ss_cold (the tail has about 55 mV of
headroom), 161 uA at tt and 232 uA at ff_hot (the strobe's kick on vb lifts it above the static 135
uA for about 2 ns, the whole of a quiet integration there), and the cmim corners add 1.1 / 0.9. At
ss_cold the series switch also lets go only near VDD - Vtn, about 0.45 V, so fp climbs from 0.3 V to
the cross-coupled pair's threshold still loaded: 9 ns after tint against 3.5 in the normal setting.
The trim gain ratio: the quiet bank reaches fp through two switches and its off bits keep their
junctions, so it acts about 0.8 times its size against the fixed capacitor's 0.9.

**Tried.** The quiet bank at q = 10 against the fixed capacitor (ratio 1.00 at ss_cold, 1.07 at
ff_hot). Four times vb's decoupling switched in by quiet: tint at ff_hot 1.84 to 2.39 ns, noise
0.184 to 0.161 mV, no change at ss_cold (17.4 ns). Half the tail source switched off in quiet (30 of
60 um, fixed capacitor at 0.6): 0.148 mV at ff_hot, but no decision within the 17.9 ns high phase
at ss_cold. The whole quiet network at 0.7 (q = 7, 348 fF fixed) with the vb decoupling, kept as
the first cut: 0.141 mV at tt, 0.080 at ss_cold, decision 14.4 ns at ss_cold, trim gain ratio 0.95
at tt and 1.00 at ss_cold.

**Open.** A quiet capacitance that follows the corner as the noise does: ss_cold needs about 2
times fp's own load, ff_hot about 10. Left to try: a gate level for the series switches a few
hundred mV below VDD, so that they let go near 0.3 V at ss_cold and well above it at tt and ff_hot;
or two quiet groups, one on that weaker gate.
