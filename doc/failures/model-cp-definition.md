# The model's array took its weights from floating steps, one set for both sides

Seen: row model_agrees (dc.gap_lsb, at most 1 LSB) sat at its limit: the model's codes against the
transistors' on the six DC inputs were 23/23, 218/218, 413/414, 609/609, 805/804, 1000/1000 at tt
and 19/19, 215/216, 413/413, 610/610, 807/806, 1003/1004 at ff_hot (gap 1 LSB each), 0 at ss_cold
(`signoff sim signoff/paced_ladder.toml dc --corner C` on the tree before this change, outputs
build/before_dc_C). The model's Cp, 16 Cu from the held MSB against the floating MSB step, read
85.3 fF (tt), 101.5 fF (ff_hot) and 87.2 fF (ss_cold) in the same runs, where the cp bench gives
82.7 fF on topp and 79.3 fF on topn at tt (`signoff sim signoff/paced_ladder.toml cp --corner tt`,
build/cp_tt). The model's record of every code put -0.41 LSB of DNL at code 511 at ff_hot
(doc/linearity.md), the dnl bench +0.008 LSB (the datasheet's sign-off run, bench dnl).

Cause: three, of which the first two are the model's definition and the third its measurement.
- The top plate's charge is not linear in its voltage (the comparator's PMOS inputs in reset and
  the sampler's junctions), and the sides differ: at tt the held sweep below gives Cp 83.6 fF on
  topp and 68.0 fF on topn at 0.5 V. The model took w_k = C_k / (C_side + Cp) from floating steps of
  about 0.47 V (the MSB moves topp up, the other bits down), so each weight carried a Cp averaged
  over a range that the conversion does not see at that bit, and one set of weights for both sides.
  At ff_hot this put the 511/512 step 0.46 LSB short.
- The sampled value sits on each plate as vcm +- vs/2, so where a side's charge curve bends its
  steps differ from the other side's; topp - topn alone cannot carry that.
- `meas tran integ` over the saved points of the hold source's current misses charge: 0.4 to 0.7 %
  of a bit's held charge and 4 % of a step of the top plate's own source (a trapezoid over gear's
  narrow current spikes). A first held sweep by integ read Cp 27 fF at 0.5 V, against 83.6 fF by the
  meters below (and 85 fF from the floating steps).

Why the cp bench's sides swap between corners: it reads the floating plates 45 ns after its step,
and by then both have drifted down together (a common-mode leak): topp 0.14867 V at 3 ns to
0.14756 V at 45 ns and topn 0.85462 to 0.85344 V at tt, 0.14959 to 0.14797 V and 0.85057 to
0.84871 V at ff_hot (a copy of the cp deck of build/cp_tt and build/cp_ff_hot with the plates also
read 3 and 10 ns after the step). The drift lengthens topp's step and shortens topn's, so topp's Cp
reads low and topn's high, the more so where it is hot: 82.7 / 79.3 fF at tt, 75.9 / 88.3 fF at
ff_hot. Read at 3 ns, the steps lie within 0.6 mV of the charge model's. The conversion does not see
a common-mode drift, so the model takes none. The cp bench also integrates the hold current as above
(qcp 484.7 fC against 488.7 fC by a meter at tt, under 1 fF on its Cp) and takes Cu
with the source's 1.0 V rather than the 0.996 V at the array's pins (+5 fF on either side's Cp).

Fix: an exact charge model a side (rtl/pl_model.sv, README section The real-number model):
F_p(topp) = F_p(vcm + vs/2) - VREF' sum_k cb_p[k] (b_k - s_k) + cx_p (x_P - tap_p(0)), and the
same for N with the sign of the bits' term turned, each solved through the piecewise-linear F.
benches/model/array.sp gives each side's parameters from held runs with charge meters (the hold
source's current copied into 1 pF): cb_p, cb_n per bit, cx_p, cx_n from the strings' step 0 -> 32,
and qt_p, qt_n, the plate's charge at 0.05 + 0.05 i V, from a held staircase topp = 0.5 + x,
topn = 0.5 - x with the core in its conversion state. The floating steps stay as a cross-check:
the charge model gives them within 0.07 LSB at tt and 0.03 LSB at ff_hot (0.16 LSB for the MSB step
into the sweep's end, topp 0.97 V) (float_err in the dc runs below). dc.py runs the model's six
inputs with its noise off (the deck has none).

| | tt | ff_hot | ss_cold |
|---|---|---|---|
| gap_lsb before | 1 | 1 | 0 |
| gap_lsb after | 1 | 1 | 0 |
| model codes after (transistors) | 22 (23), 218, 414, 609, 805 (804), 1001 (1000) | 19, 216, 413, 610, 807 (806), 1004 | 25, 220, 414, 609, 803, 998 |
| the model's Cp at 0.5 V, topp / topn | 83.6 / 68.0 fF | 82.4 / 71.0 fF | 83.0 / 67.4 fF |
| the same by the cp bench's formula (bits 2 and 1 from 0.5 V) | 90.0 / 73.1 fF | 89.1 / 76.7 fF | 89.4 / 72.3 fF |
| cp bench, topp / topn (build/cp_C) | 82.7 / 79.3 fF | 75.9 / 88.3 fF | 88.2 / 73.6 fF |
| the model's gain error (transistors') | 6.20 % (6.00 %) | 6.88 % (6.83 %) | 5.55 % (5.55 %) |

Runs after: `signoff sim signoff/paced_ladder.toml dc --corner C --out build/dc_C` (cp_p_ff,
cp_n_ff, cp_step_p_ff, cp_step_n_ff, float_err*_lsb in its command.log) and
`signoff sim signoff/paced_ladder.toml cp --corner C --out build/cp_C`. The array's own wiring share
stays 55 / 39 fF in the same cp runs; the rest of each side's Cp is the sampler's and the
comparator's, and it is the part that bends with the plate's voltage.

What the array now does, decision by decision: a copy of benches/dc.sp that also saves the top
plates and the core's inputs (not committed), at tt and ff_hot, against the charge model started
from the transistors' own top plates 3 ns after each sampling instant: the model's topp - topn
before every strobe lies within 0.12 LSB of the transistors' at tt (the old weights 0.19 LSB) and
within 0.32 LSB at ff_hot (the old 0.52 LSB), the largest in the +-0.90 V frames after the MSB
leaves the table's end (at 0.05 V and ff_hot the plate also feeds a slow node: 1.4 fC more between
9.5 ns and 150 ns on one level). The 511/512 step at ff_hot, from a fine DC sweep of the model with
its noise off (1201 inputs over +-3 LSB): 0.935 LSB of input against a mean step of 0.906 (DNL
+0.03; the old parameters 0.485, DNL -0.46).

Not fixed here: each remaining code apart is the last decision of its frame, where the transistors'
comparator in the converter trips between -0.5 and +1.2 mV: at tt -0.48 mV gave 1 after a 1, while
+0.95 mV and +0.42 mV gave 0 after a 0; at ff_hot +1.24 mV gave 0. The trip follows the previous
decision and the top plates' common mode, which by the last decision sits 1.5 to 7 mV above the
charge model's (charge that both plates gain during the decisions, not traced here); the model's
comparator has one trip point (vt16 = +0.02 mV at tt, from pl_comp alone on ideal sources at 0.5 V). That is the comparator's
part of the model, not the array's.
Traced and fixed in model-comparator-memory.md: the comparator keeps no memory of its decision; the
trip point moves with the word on the DAC (the comparator's kick on the floating plates, returned
differently to the two sides), and the plates' common-mode rise at the strobe is that kick.
