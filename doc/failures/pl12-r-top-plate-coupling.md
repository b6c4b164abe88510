# pl12_cdac: r's top-plate connections added coupling between the two top plates

Seen (extraction of pl12_cdac, top-plate capacitance other than the unit devices, against pl_cdac's
topp 37.94 fF and topn 31.22 fF, C(topp, topn) 1.78 fF):
- Attempt 1, both r units north of the topp trunk, r_N reached by a TopMetal2 strap from the topn
  trunk over the topp trunk: C(topp, topn) 2.64 fF, C(topn, vss) 19.19 fF against 18.10; topn in
  all 33.64 fF. C(topp, topn) counts twice in a charge run (the plates move apart), and topn is the
  side with the least margin to the core's Cp budget (76.3 of 80 fF at ff_hot, the 10-bit cp bench).
- Attempt 2, both r units in the band between the vss frame and the topp trunk, the trunk 1.3 um
  further north: C(topp, topn) 2.21 fF; r_N's plate sat 2.65 um below the topp trunk (TopMetal1 to
  TopMetal1 along its 6.3 um edge).

Cause: a top-plate wire of one side beside or across a plate or wire of the other (the rule of the
drawing in the paced-ladder architecture, section Layout of pl_cdac).

Fix (layout/pl_cdac.py, redundant() and TRUNK12): r_P and r_N in the band north of the frame, mirrored
about the centre; r_P's stub goes straight north onto the topp trunk, r_N's west onto a TopVia2 at the
end of the topn trunk, so no top-plate wire crosses the other side's; the topp trunk moves 2.8 um north
of pl_cdac's place. Extraction: C(topp, topn) 1.95 fF, topp 39.40 fF and topn 32.72 fF in all
(of which r's own plate-to-rim 0.46 and 0.41 fF). Variants measured on the way: r and the trunk both
1 um further from the frame (the same gap between them) 2.12 and 1.87 fF where 2.21 and 1.95; r_P
2 um further west (r_N mirrored) no change in C(topp, topn) and 0.16 fF more on topn. The gap between
r_N and the topp trunk is what counts; at 2.8 um the trunk's two TopMetal2 risers add 0.42 fF to
C(topp, vss) against 0.26 fF taken off C(topp, topn), which counts twice.

A first version of the fix drew the TopMetal2 end of the topn trunk 1.9 um tall (TM2.a, 2.0 um
minimum, three errors in the kit's deck): now 2 um wide down to the trunk's foot. DRC clean, LVS
matched.
