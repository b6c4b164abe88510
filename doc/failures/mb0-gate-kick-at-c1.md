# MB0's gate edge kicked cb below ground at c1

Seen: vox 1.396 V at ff_hot (VDD 1.32) at c1: cb at -74 mV, so p and MPU, MGC's gate to bulk, saw
VDD + 76 mV.
Cause: MB0 (2u, for the sampling edge) turned off at c1 with a sharp gate edge while MBI, now weak,
had not yet taken cb: the gate-drain coupling pulled the floating cb down.
Fix: MB0 has its own driver I9: strong PMOS (fast rise with the sampling edge), long weak NMOS
(slow fall at c1).
