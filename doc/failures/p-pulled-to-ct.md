# M8's gate pulled to ct at turn-off put ct on low-voltage devices

Tried: a PMOS from ct to p (gate g) instead of MPU to VDD, to switch M8 off at once at the sampling
edge. Seen: p followed ct to 1.75 V at tt, so MPD (gate smpb = 0, bulk 0), MPC and M8 saw 1.75 V.
Cause: every device on p is referenced to VDD or cb; p may not go above VDD.
Fix: back to MPU (p to VDD, gate smpb); M8 stays on at the sampling edge until ct falls to about
VDD + |Vtp|, and the g pull-down (2u cascode) wins. ct and cb fall with g (next note).
