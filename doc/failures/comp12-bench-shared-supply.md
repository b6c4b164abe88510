# comp12 read the noise copy's current as the comparator's, and the tail's drift as input load

**Seen.** The first comp12 deck printed a static current of 117 uA at tt and an input load in reset
of 90 fF (normal) and 100 fF (quiet) a side.

**Cause.** The noise copy of the input stage (fp and fn held at 0.15 V, tail switch on) drew its 113
uA from the comparator's vdd source. And the input charge after the differential step also held the
inputs' share of the floating tail's drift in reset, which differs between the settings (the quiet
decision ends later, so the tail starts its reset from another level).

**Fix.** The noise copy has its own supply (nvdd). Each setting's input charge is taken twice, with
and without the step, and the difference is the load: 32.7 fF (normal) and 32.9 fF (quiet) at tt.
