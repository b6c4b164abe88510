# Output TGs closed together for an instant

**Seen:** settle bench, step 0 -> 36 (SL0 opens, SL4 closes): the gate-crossing margin break_sl_ns
was +0.014 ns at tt and -0.016 ns at ss_cold, so two sub taps could be shorted through out.

**Cause:** the SL drivers were scaled down from the SM drivers, but their load (a 4.5 um PMOS gate)
is so small that the "weak" closing devices (0.3/0.5 um) were still about as fast as the opening path
through two stages.

**Fix:** closing devices made weaker (inv1 pull-down and inv2 pull-up 0.3 um / 1.0 um), opening devices
stronger (inv1 pull-up 2 um, inv2 pull-down 1.5 um). Margin now +0.15 to +0.17 ns at all three corners,
closing 0.3 to 0.45 ns after the line edge.
