# The q side delayed after g: M8's drain junction at vin + k VDD

Tried: the q side (MBI off, cb back to 0) about 1 ns after the sampling edge, so that the switch's
bulk cb stood still while g turned the switch off. Seen: vjx 1.78 V at tt: g at 0 while ct was still
at vin + k VDD, across M8's drain (p+ at g) and its n-well (ct).
Cause: a PMOS between ct and g cannot have a bulk within VDD of both while g = 0 and ct > VDD.
Fix: phb falls with s0 (smp) whatever bst does, and phbn0 turns MB0 on in step with smpn: cb and ct
fall while g falls. Cost: SNDR 92 -> 87 dB at tt (still 0.015 LSB rms of distortion), recovered to
91 dB once MBI was made weak (note ss-cold-top-lags-at-c1.md).
