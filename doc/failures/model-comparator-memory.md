# The model's comparator had one trip point where the converter's moved with the word on the DAC

Seen: with the array's charge model (model-cp-definition.md) row model_agrees (dc.gap_lsb, at most
1 LSB) stayed at 1 LSB at tt and ff_hot: model codes 22 (transistors 23), 218, 414, 609, 805 (804),
1001 (1000) at tt and 19, 216, 413, 610, 807 (806), 1004 at ff_hot, each code apart the last
decision of its frame. Read against the top plates before each strobe, the converter's comparator
tripped between about -0.5 and +1.2 mV (at tt -0.48 mV gave 1 after a decision of 1, +0.95 mV gave
0 after a 0), where the model has one trip point (vt16 + trim terms, +0.02 mV at tt).

Traced, in a copy of benches/dc.sp at tt that also saves the top plates, the strobe and pl_comp's
fp, fn and tail (build/exp_dc_tt, not committed), at each of the 60 strobes of the six frames:
- the plates' common mode before the strobes lies at 0.498 to 0.508 V (0.498 to 0.509 V at
  ff_hot, build/exp_dc_ff);
- within the first 0.4 ns of a strobe (the strobe to fp at 0.3 V, the integration) both plates
  rise by 9.5 to 11.6 mV (decisions within 20 mV), and their difference moves with the frame, not with the previous decision:
  at bit 0 by +1.01, +0.67, +0.21, -0.47, -0.93, -1.26 mV at codes 23, 218, 414, 609, 804, 1000
  (all of frames 0 and 1 up by 0.3 to 1.2 mV, all of frames 4 and 5 down by 0.5 to 1.4 mV, after
  decisions of 1 and of 0 alike). The "previous decision" was the word's sign: the last decisions
  of the low codes follow 1s, those of the high codes 0s.

Cause: the comparator's kick on floating plates, returned differently to the two sides by the word
on the DAC; the comparator itself keeps no memory.
- pl_comp alone on ideal sources keeps nothing from one strobe to the next but its output latch:
  at the end of evaluation fp = fn = tail = 1.20 V after either decision, and the reset brings fp,
  fn, sp and sn within 1 mV of 0 V (a two-strobe deck, build/exp/mem2.sp, tt, not committed). Its trip point after
  a 1 and after a 0 (benches/model/comp.sp, strobe sequence): +0.022 / +0.022 mV at tt,
  -0.007 / -0.012 mV at ff_hot; at a common mode of 0.40 and 0.60 V: +0.022 / +0.017 mV at tt
  (kd, kcm below; `signoff sim signoff/paced_ladder.toml dc --corner C --out build/dc_C`,
  command.log). With both inputs floating on 1.36 pF, equal sides, a first decision and a DAC step
  in evaluation as the controller makes it, the second strobe's trip point did not move either
  (build/exp/mem3.sp, not committed; the 0.09 mV either way that it first showed was the deck's own DAC step,
  scaled without the comparator's input capacitance).
- The node that is not reset is `tail`: in the strobe's low phase it floats and leaks down through
  the input pair to 0.655 to 0.66 V (the same after a 1 or a 0); at the strobe it rises to VDD and
  the pair's channel forms, which lifts both plates by about 10 mV (13 fC a side). That kick is the
  StrongARM's, every strobe, and the same on both sides; a reset of the tail would not remove it
  (the channel still forms at the strobe), so there is no clean fix inside pl_comp. What turns it
  into a difference is the return path: the kick's charge flows through each side's array into the
  bit drivers and the strings, and what comes back depends on which bottom plates sit on VREFP and
  which on VREFN, i.e. on the word.
- Measured so in benches/model/kick.sp (pl_core, the plates held at 0.5 +- vt/2 then floating, the
  word on the bits and the strings, one strobe, tt): trip points -1.246, +0.238, +1.645 mV at words
  32, 512, 992, a straight line within 0.03 mV at 512; on ideal sources the same comparator trips at
  +0.020 mV. The +0.2 mV at 512 is the sides' unequal capacitance (Cp 83.6 against 68.0 fF) under
  the common kick. With the references' 25 ohm cut to 0.01 ohm the same deck gives -1.215, +0.238,
  +1.598 mV (build/exp/kick_tt_r0, not committed): the references carry 3 % of it, the rest comes
  back through the bit drivers and the strings inside the core.
- At ff_hot every decision of the instrumented copy of benches/dc.sp (build/exp_dc_ff, not committed)
  lies on the side of the kick deck's line that its decision says (for example +2.157 mV gave 1 at
  word 1004, where the line puts the trip at +2.03 mV; +1.237 mV gave 0 at word 807, line +1.33 mV).

Fix: the model's comparator takes both, each from its own block run (rtl/pl_model.sv,
benches/model/params.py; README section The real-number model):
v_trip = vt16 + sum_j kt_j + half kh + d kd + kcm (vcm - 0.5) + [cal low] (kw0 + kw (W - 512) / 512),
d the latch's last decision, vcm the plates' common mode, W = 64 b + the string's code. kd and kcm
come from comp.sp (the comparator alone: near zero, kept so that the model reads as the comparator
does and shows it if a change of pl_comp gives it a memory), kw0 and kw from kick.sp by a straight
line through its three words. In calibration the plates sit on vmid, so the floating plates' term
is off there; the trim removes vt16 only. At ss_cold (1.08 V) the trip point rises with the common
mode above 0.5 V (+0.020 mV at 0.50 V, +0.330 mV at 0.60 V, +0.032 mV at 0.40 V: the pair's
headroom), so kcm there is a chord; over the plates' 0.498 to 0.509 V it moves the trip point by
less than 0.03 mV.

| | tt | ff_hot | ss_cold |
|---|---|---|---|
| trip after a 1 / after a 0 (comp.sp) | +0.022 / +0.022 mV | -0.007 / -0.012 mV | +0.022 / +0.022 mV |
| kd | 0 | +0.005 mV | 0 |
| trip at 0.40 / 0.60 V common mode | +0.022 / +0.017 mV | -0.007 / -0.012 mV | +0.032 / +0.330 mV |
| kcm | -0.024 mV/V | -0.024 mV/V | +1.49 mV/V |
| trip at words 32 / 512 / 992 (kick.sp) | -1.246 / +0.238 / +1.645 mV | -1.543 / +0.270 / +1.965 mV | -0.184 / +0.160 / +0.488 mV |
| kw0, kw | 0.193, 1.542 mV | 0.250, 1.871 mV | 0.135, 0.358 mV |
| gap_lsb before | 1 | 1 | 0 |
| gap_lsb after | 0 | 1 | 0 (model side only, see below) |
| model codes after (transistors) | 23, 218, 414, 609, 804, 1000 | 19, 216, 413, 610, 806, 1003 (1004) | 25, 220, 414, 609, 803, 998 |

Runs: `signoff sim signoff/paced_ladder.toml dc --corner C --out build/dc_C` for tt and ff_hot (kd,
kcm, kw0, kw in params.par; vt_after1_mv, vt_after0_mv, vt_cm40_mv, vt_cm60_mv, vk32_mv, vk512_mv,
vk992_mv, kick_lin_err_mv in command.log). At ss_cold the same command's transistor deck stopped at
4.45 us with 'Timestep too small' (build/dc_ss_cold, a decision of the third conversion; none of
this change touches that deck), so the row has no ss_cold figure from this tree; the ss_cold column
comes from the same block runs and model run as benches/model/dc.py makes them, on that run's header
and cells (build/exp/model_ss_cold, not committed), against the transistor codes of the run before
this change (model-cp-definition.md), which the same deck gives at 42 MHz in build/dc_ss_cold too.
`signoff sim signoff/paced_ladder.toml sndr --corner tt --out build/sndr_tt`: sndr 59.40 dB,
model_sampler_sndr 0.10 dB, both met.

Not fixed here: ff_hot's sixth code. At its bit-2 decision (word 1004) the transistors' plates stood
at +2.157 mV and decided 1, the model's at +1.750 mV against its trip of +2.033 mV and decided 0
(the model with a print at each strobe, build/exp/mdbg, not committed): the comparator's part now
agrees, and the model's plates run 0.32 to 0.41 mV (0.16 to 0.21 LSB) below the transistors' at bits 5
to 2 of that +0.90 V frame (words 992, 1008, 1000, 1004), the array's error after the MSB leaves the charge
table's end (model-cp-definition.md: within 0.32 LSB at ff_hot).
