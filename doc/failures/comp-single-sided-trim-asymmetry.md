# Single-sided trim bank: lopsided, non-uniform range (v1)

**Seen.** v1 switched binary cmim units (16, 8, 4, 2, 1 x 2.13 fF) on fn only, with a fixed
replica of code 16 on fp. At tt: range -76 mV (code 0) against +39 mV (code 31).

**Cause.** The trip point follows about n Ut ln(C_fn / C_fp); with the bank dominating the node
capacitance, removing 16 units halves C_fn while adding 15 raises it by a third. The steps near
code 0 are also twice those near code 31, so the largest step would sit far from the centre.

**Fix.** Complementary banks: fn takes t, fp takes 31 - t, so fn - fp is antisymmetric about the
centre and the ends are symmetric (tt: -27.1 / +25.4 mV). To keep one code step at 2.13 fF
(the minimum cmim) rather than twice that, each unit is A from the node to x, B = A from x to vss
and a switch from x to vss: on it is A, off A/2, so a unit steps its node by A/2. A fixed unit
(on at fp, off at fn) centres the code at 16, and the half-step unit on fp adds C0/2.
