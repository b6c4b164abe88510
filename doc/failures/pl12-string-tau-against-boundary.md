# The 12-bit string's main-tap tau against its main-boundary error

**Seen:** settle12 at tt, first cut of pl12_rstring with main-tap switches of 8u/24u (transmission
gates), 16u PMOS and 3u NMOS (single devices): tau 5.97 ns and err30 2.54 mV after the code 0 to 512
step, against 3.4 ns (ss_cold) and 0.98 mV; 4.4 mV at ss_cold. rstring12 gave a main-boundary DNL
of 0.44 steps (0.11 LSB12) at tt and 0.82 steps (0.206 LSB12) at ss_cold with the same switches.

**Cause:** the sub string's end nodes t0 and t32 move with the code (0.5 V on the half-reference
step), and each carries the junctions and overlaps of the 16 or 17 main-tap switches that share it
(an off 8u/24u gate is 20.6 fF, an on one 43.5 fF, by an AC run; the P string's t0 about 720 fF at
100 MHz, with the main string's node capacitance behind the on switch). They are charged from the
main node, whose source resistance is 8 Rm = 6 kohm at n16 with 32 Rm fixed by the 90 uA budget. The
output follows t0 within a few microvolts (waveform of the first run), so t0 and t32 set the tail.
The switch widths that lower that capacitance raise Ron_SM, and the boundary error grows as
31 Rm / (32 Rs) + 2 Ron_SM / Rs steps.

**Fix (partial):** every main-tap switch halved (4u/12u, 8u PMOS, 1.5u NMOS): tau 3.97 ns and err30
0.24 mV at tt, DNL 0.72 steps (0.18 LSB12) at tt. The settle and DNL rows hold at tt; the tau budget
(3.4 ns at ss_cold) and the DNL budget at ss_cold do not (figures in the report of this cut).

**Left to try:** the t-side junctions on shared inner diffusions (an even finger count with t0/t32 on
the inner drains halves their junction part); a larger Rs with a larger SL16 (Rs sets the mid-tap
tau, 7.6 ns at tt with Rs = 4 kohm, so a 16-step move leaves 1.86 mV at 19 ns); the sub string's end
nodes split per main-node parity group so that fewer off switches hang on each.
