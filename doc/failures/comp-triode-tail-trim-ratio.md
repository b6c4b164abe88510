# Trim step spread 3.7x over the corners with a switch tail (v1)

**Seen.** v1 had a plain PMOS switch as the StrongARM tail (gate = inverted strobe, in triode).
Trim step k (code 15 to 17, mV): ss_cold 1.30, tt 3.29, ff_hot 4.79; range at code 0/31 against 16:
ss_cold -31/+15, ff_hot below -80/+58; decision at ss_cold 6.3 ns for 1 mV.

**Cause.** A capacitive trim moves the trip point by about (Id/gm) dC/C. With a triode tail the
input pair's current is set by the headroom VDD - 0.5 V - Vsg: at ff_hot (1.32 V) the pair is in
strong inversion (Id/gm near 0.25 V at the start of the evaluation), at ss_cold (1.08 V) it is
deep in weak inversion (about 35 mV) and starved, hence both the spread and the slow decision.

**Fix.** Tail = static mirror in weak inversion (2.2 uA from a 10 um long NMOS with its gate at
VDD, which varies only about +-15 % over the corners; 60:1 into a 60 um, L = 0.3 um source that
stays a current source down to ~3 Ut of drop) with the strobe switch in series; input pair 30 um
in fingers. The pair now runs near weak inversion at every corner: k = 1.04 / 1.69 / 1.98 mV at
ss_cold / tt / ff_hot (ratio 1.9), decision 4.2 ns at ss_cold (final cut).
