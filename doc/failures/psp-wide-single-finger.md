# Wide single-finger MOS misread by the PSP card

**Seen:** first rstring run at ss_cold: the boundary step after main segment 2 was 0.69 LSB, and the
SM TG at 0.63 V read 4.2 kohm where the per-width characterisation (W = 10 um) promised about 1 kohm.

**Cause:** a single PMOS finger of W = 30 um (L = 0.3 um) conducts about ten times less than three
10 um fingers (37.8 kohm against 1.18 kohm at 0.627 V, ss_cold; 6.6 kohm against 0.88 kohm at tt).
The NMOS at 30 um errs the other way (0.69 against 1.43 kohm). The sg13_lv model card is not valid
for single fingers wider than about 15 um; 5 and 10 um fingers scale correctly.

**Fix:** every device is drawn with fingers of at most 5 um (`ng`), as=ad=W*0.29u, ps=pd=2*(W/ng+0.29u)*ng in design/pl_rstring.spice. Worst-case span and boundary figures returned to 0.007 and 0.34 LSB at ss_cold.
The other blocks keep to the same rule (pl_cdac's drivers use fingers of 2 um).

**Seen again in pl_comp:** a 30 um single-finger PMOS tail passed 4.6 uA where ten 3 um fingers passed
119 uA. Same fix there: fingers of at most 5 um (the tail is 12 fingers, the input pair 6 a side).
