# Offset sigma 5.3 mV at ff_hot from the kit's fixed L mismatch (v3)

**Seen.** v3 had each input device as one 30 um, 6-finger instance. Untrimmed sigma of vos_mv:
tt 2.77 mV (30 seeds), ss_cold 1.75 mV (10), ff_hot 5.27 mV (10). With mismatch left only on the
input pair (mm_ok=0 elsewhere) ff_hot still gave 3.6 mV, against 1.6 mV expected from Vt alone; with
mismatch only on the four latch devices, 1.0 mV.

**Cause.** The kit's mismatch card draws L once an instance with a fixed sigma of 2 nm (and W with
4 nm), not scaled by area: at L = 0.13 um that is a 1.5 % current error for each side however wide,
and it turns into offset through Id/gm, which is largest at ff_hot.

**Fix.** Each side of the pair is drawn as six 5 um finger instances (as the layout's six separate
gate stripes are), so the L draws average over six. Untrimmed sigma now: tt 1.98 mV (30 seeds), ss_cold 1.15 mV
(10), ff_hot 3.50 mV (10).
Under the pessimistic reading (one L draw for a whole side), the v3 figures above are
that bound; the range then is still >= 5.8 sigma at every corner. A longer L would cut the term for
real but raises the input load and the trim step at ff_hot.
