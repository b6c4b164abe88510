Design review table
===================

Each finding of the reviews: the failing case, its severity, the fix or the reason for none, and the
bench, row or test that covers it with its result. R1 to R10 are the design review of the
architecture's first version; C1 and C2 the two cases of the second review; L1 to L5 the layout and
model review (the paced-ladder design-review record). Rows are those of ``signoff/paced_ladder.toml``
and ``benches/blocks.toml`` (the project's own) or of the locked limits. T1 to T13 are the 12-bit plan's two reviews and behavioural checks; T7 has a 10-bit part (the calibration's run time) and a 12-bit one. The 12-bit rows are those of ``signoff/pl12.toml`` and its fragments in ``benches/pl12/`` (the project's own), at tt; where a 12-bit part is not built yet, the row says so and names its key in ``signoff/pending``. Results: the CI runs (``.ci/run``) on clean clones of commits f977625 and 3cc1f46 (2026-12-24, empty HOME: paced_ladder SIGNOFF PASS, 51 of 51 rows, pl_cdac SIGNOFF PASS, the same figures in both) and, for the 12-bit rows and the run times, of ff2601c (paced_ladder SIGNOFF PASS again, 51 of 51, with the comparator's quiet pin tied off), the drawn array simulated from its C-only extraction in every bench that holds it, except where a row names an earlier run (the sign-off run of 0a59a09 on the first drawing) or another run.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 28 34

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by, and its result
   * - R1
     - the N-side bottom-plate drivers could not reach VREFP
     - serious
     - every driver PMOS at VREFP and NMOS at VREFN; the N side takes ~b from a local inverter
     - bench ``cdac``, row ``cdac_plates`` (every plate within 0.1 LSB 25 ns after it switches, every
       corner): met, at most 0.0011 LSB (ff_hot), extracted array; rows ``dnl_*``
   * - R2
     - the transfer formula scaled the input by g
     - serious
     - formula corrected (only the DAC is scaled)
     - row ``model_agrees`` (the dc bench: transistors and the model with the same corner's block
       parameters on the six inputs, +-0.90 V included): met, 0 LSB at the three corners (f977625),
       at most 1 LSB at the ten crossings (``doc/crossings.md``); the model scales only the DAC (``rtl/pl_model.sv``), and ``tests/test_model.py``
       checks the ideal transfer
   * - R3
     - the trim search truncates; step and range budgets contradicted each other
     - serious
     - half-weight trim capacitor during calibration, so the search rounds; step, range and sigma
       budgets
     - rows ``trim_step``, ``trim_range`` (every corner), ``cal_offset`` (30 seeds),
       ``untrimmed_sigma``, ``untrimmed_sigma_cold``; the RTL bench's offsets in the top sixth of a
       step (row ``logic_bench``): met: trim step at most 1.97 mV (ff_hot) against 2.54, trim range at least 15.6 mV (ss_cold) against 13.5, trimmed offset within +-0.31 LSB over 30 seeds (7 votes a step, f977625), untrimmed sigma 2.33 mV (tt) and 1.27 mV (ss_cold) against 3, RTL bench (now around the model) 0 failed of 8316 checks
   * - R4
     - the main-string switches' resistance compresses the sub-string span
     - serious
     - budget 14 Ron_SM / (8 Rs) <= 0.2 LSB; SM gates sized for it at ss_cold
     - bench ``rstring``, row ``string_span`` (every corner): met, within -0.0077..0.0071 LSB against +-0.2
   * - R5
     - the sampler was budgeted for settling, not linearity, and is nearly off at ss_cold
     - serious
     - boosted transmission gate; Ron variation x C <= 0.3 ns
     - bench ``sampler`` (row ``sampler_sndr``, the sampled tone) and ``sampler_dc`` (rows
       ``sampler_ron_variation``, ``sampler_track_tau``); ``dc_line`` at ss_cold: met: tone SNDR at least 78.2 dB (ss_cold) against 66.7, Ron variation x C at most 0.127 ns against 0.3, track tau at most 1.35 ns; ``dc_line`` at most 0.70 LSB (ff_hot) against 2
   * - R6
     - the sampler's charge injection is a gain error, not only an offset
     - moderate
     - the gain budget counts injection; the model will take the sampler's transfer
     - bench ``dc`` prints the gain error at every corner, ``sampler_dc`` the injection's part:
       gain error of the six codes 4.3 % (ss_cold) to 5.3 % (ff_hot), offset error 0 to -0.17 LSB (f977625, the array's third drawing); the charge run's share from Cp alone is 4.1 to 5.1 % (L2); the model takes the sampler's
       transfer (a1 about -0.07 % at every corner) and gives the same 4.3 to 5.3 % (row ``model_agrees``)
   * - R7
     - the ready edge could clock the SAR register at any time
     - serious
     - rdy taken only in the ten decision high phases, once each; forced reset with a fallback bit;
       cmp valid before rdy
     - the RTL bench (late, missing and in-track answers; row ``logic_bench``, planted fault
       ``tests/faults/late_rdy_taken.patch``); rows ``comp_cmp_before_rdy``,
       ``comp_one_rdy_a_strobe``: met: cmp valid at least 0.081 ns before rdy (ff_hot), one rdy edge a strobe at every corner; the planted fault is caught
   * - R8
     - the first drdy after calibration carried no conversion
     - moderate
     - drdy low until the first conversion has finished; latency of one frame
     - the RTL bench (the first code); bench ``dc`` reads by the latency and checks drdy: met
   * - R9
     - the string's settling budget had no margin
     - moderate
     - tau <= 4.5 ns at ss_cold; 0.25 LSB split between string and array
     - row ``string_settle`` (every corner, extracted load): met, at most 0.57 mV (ss_cold) against 3.9 mV; at the corner crossings at most 0.69 mV (``doc/crossings.md``); the mid-tap tau budget is
       missed (pending)
   * - R10
     - the run-time budget covered one transient, not the suite
     - moderate
     - budgets for the whole-converter transient, the cal seeds and the suite
     - the CPU-minutes table below: with the calibration at 7 votes a step (T7) the suite took 209.5 run-minutes against the architecture's bar of 190 and a cal seed 2.67 against about 2.6 (CI of ff2601c, the table below, with the comparator's quiet pin tied off); the CIs of 3cc1f46 and f977625, with the same decks, took 204.5 and 185.1: the machine's speed between runs moves every bench by about 10 % (open in ``signoff/pending``: budget_runtime_suite, budget_runtime_cal_seed); the power bench 9.2 (9.4, 7.9) against the architecture's 7 (budget_runtime_power)
   * - C1
     - the boosted sampler overstressed the gate oxide at the start of tracking (about 2.2 V)
     - serious
     - ``bst`` from the controller: a plain transmission gate in c0, boosted from c1; the charge
       PMOS's gate on g, so g sits below VDD in c0; the bootstrapped cal switch is pre-charged as a
       plain gate for a cycle before its boost
     - rows ``sampler_oxide`` (the tone run) and ``sampler_cal_oxide`` (a calibration that starts at
       the rails), every corner: met: main switch at most 0.971 x VDD (ss_cold), cal switch at most 0.963 x VDD (ss_cold); at the corner crossings at most 0.953 and 0.949 (``doc/crossings.md``)
   * - C2
     - the capacitive trim lost its range at 1.08 V and -40 C
     - serious
     - current-source tail from a static reference; six 5 um fingers a side
     - rows ``trim_step``, ``trim_range`` (every corner), ``untrimmed_sigma_cold`` (30 seeds at
       ss_cold): met: range at least 15.6 mV at ss_cold (14.6 mV at the crossing ss with bcs passives) against 13.5; untrimmed sigma at ss_cold 1.27 mV against 3
   * - L1
     - the model's array equation ran the string backwards and halved the bits
     - serious
     - equation corrected in the architecture; ``rtl/pl_model.sv`` follows it
     - ``tests/test_model.py``: pl_ctrl with pl_model and ideal parameters gives the ideal code
       (512 + v / LSB - 0.5 at the step centre) at 60 inputs over +-0.99 V and a tenth of a step
       either side of 12 transitions, and a halved MSB weight or swapped strings fail it: passed;
       row ``model_agrees`` at every corner: met (at most 1 LSB)
   * - L2
     - Cp from the array alone misses the comparator's and the sampler's loads
     - serious
     - Cp from a charge run on pl_core with the extracted array
     - bench ``cp`` (rows ``core_cp``, ``core_fullscale``) gives Cp and the array's share: in the sign-off run Cp 82.7 fF (tt) to 88.3 fF (ff_hot) on the larger side against 80 fF, of which the array's wiring is 55 fF (topp) and 39 fF (topn); gain error 5.6 to 7.0 %, full scale +-0.934 V (ff_hot) to +-0.947 V (ss_cold): rows missed. The array's third drawing (two buses a side, none beside the dummies; screens only over the tracks; the buses out on TopMetal2) gives 67.3, 66.4 and 76.3 fF (tt, ss_cold, ff_hot), the array's share 33.7 / 27.1 fF, full scale +-0.947 to +-0.957 V: rows ``core_cp`` and ``core_fullscale`` met (``doc/failures/top-plate-parasitic-over-budget.md``, which names its runs). With Cu and the steps from the reference at the pins and the comparator tail's common drift taken out of each side's step (``doc/failures/cp-bench-source-vref-and-drift.md``), f977625 gives 62.6, 62.5 and 64.1 fF on the larger side, the array's share 28.3 / 21.7 fF at tt, full scale +-0.947 to +-0.957 V: met.
       The model's array comes from ``benches/model/array.sp``, held charge runs on pl_core with
       the extracted array, the sampler in hold and the comparator in reset, at the bench's corner:
       each side's bit charges, string step and top-plate charge against its voltage, solved a side
       (``doc/failures/model-cp-definition.md``); row ``model_agrees`` at +-0.90 V: met, at most 1 LSB; the
       model's gain error 5.55 to 6.85 % beside the transistors' 5.55 to 6.83 %
   * - L3
     - the unit map cancels gradients but not the neighbour coupling that the extraction adds
     - serious
     - single-sided columns, each bus between two columns of its own side; in the third drawing both halves of each step hold as many units of each column and row kind, and each column's tracks are counted from its bus side
       (``layout/pl_cdac.py`` prints the mix)
     - in the sign-off run (first drawing): ``dnl511_array`` -0.0029 to -0.0020 LSB against +-0.2 (SIGNOFF PASS), ``dnl_511`` -0.010 to 0.008 LSB, ``dnl_255`` at most 0.007, ``dnl_63`` 0.031 to 0.075 LSB against +-0.7; mismatch sigma of the 511/512 step 0.277 LSB over the 30 seeds, 0.256 over 300 (``doc/mismatch.md``).
       Third drawing (runs named in ``doc/failures/top-plate-parasitic-over-budget.md``): the cross couplings C(topp, bn_k) and C(topn, bp_k) balance at the three steps (README, Layout of pl_cdac); ``dnl511_array`` -0.00029 to -0.00026 LSB (SIGNOFF PASS); at tt the array alone -0.0003, -0.0001, +0.0005 LSB at 511/512, 255/256, 63/64; over the three corners ``dnl_511`` -0.008 to 0.009, ``dnl_255`` -0.008 to -0.004, ``dnl_63`` -0.007 to 0.030 LSB; sigma of the 511/512 step 0.277 LSB over the 30 seeds
   * - L4
     - the model's block runs broke the run-time budget
     - moderate
     - the dc bench runs the model at 28 MHz only; the trim table from seven points
     - the block decks (``benches/model/``: array, string, comparator with seven trip points, noise,
       sampler) take at most 1.68 CPU-minutes a corner with the model's run (bench ``sndr``, CPU-minutes
       table below) against 3; the dc bench at 42 MHz runs the transistor deck alone; row
       ``comp_superposition`` (codes 15 and 31 against the seven-point table): met, at most 0.27 mV
       against 0.98; the suite stays over its budget (R10)
   * - L5
     - a DC-transfer run cannot give the sampler's tracking error
     - moderate
     - tau0 and tau2 fitted to the sampled near-Nyquist tone
     - ``benches/model/sampler.sp`` samples 16 points of an 875 kHz tone at 0.891 V; tau0 and tau2 are
       fitted there (``measure.fit_tracking``, its tests in ``tests/test_measure.py``); row
       ``model_sampler_sndr``: the model's sampler gives the sampled tone's SNDR within 0.11 dB of the
       transistors' at every corner (against 1 dB): met
   * - T1
     - a string step of one LSB12 leaves up to half an LSB12 of DNL at every cap-region boundary
     - serious
     - the 12-bit strings resolve quarter steps (10 bits, 1024 codes) and the sum is rounded to 12 bits
     - pl12_rstring (``design/pl12_rstring.spice``); logic12's ramp with weight errors of +-1 % (case
       ``werr_ramp_np8``, row ``logic12_bench``): DNL -0.125 to +0.125 LSB12 over codes 1 to 4094 (8 points a code),
       no missing code, on the first 12-bit model; 20,556 checks, 0 failed (CI of ff2601c); DNL over the 30 array seeds not built yet (``pl12_dnl_seeds``)
   * - T2
     - the redundancy was one-sided: a cap decision that came out 1 too early left codes missing
     - serious
     - the string samples at 64 LSB12 and holds there until r is decided: each cap and r decision
       tolerates about +-63 LSB12 either way
     - ``rtl/pl12_ctrl.sv`` (the string at s = 256 until r is decided); logic12's cases ``off40p_np8``
       and ``off40n_np8`` (+-40 LSB12 on the normal setting only): no missing code (row
       ``logic12_bench``): met
   * - T3
     - a 0.12 mV comparator fits neither the half cycle nor the full scale
     - serious
     - quiet setting at 0.16 mV paid in time, no more input load
     - bench ``comp12``: noise estimate 0.141 mV tt, 0.080 ss_cold, 0.187 ff_hot (row ``comp12_noise``:
       open at ff_hot); decision for 0.1 mV 14.39 ns at ss_cold against 12 (``comp12_tdec``: open);
       input load in reset 32.9 fF with quiet on or off, 32.7 for the 10-bit cell by the same method
       (``comp12_cin``: open against 25, the quiet setting adds 0.2 fF); the sndr12 row not built yet
       (``pl12_sndr``)
   * - T4
     - the current budget missed 250 uA
     - serious
     - every register group clock-gated, the controller budgeted at 80 uA, the strings at 90
     - bench ``power12``: analog 108.2 uA (row ``power12_analog``: met against 151), the controller 376.4 uA from its synthesised netlist's gate-level activity (100 % of pins annotated; ``power12_ctrl``: open against 80), 484.6 uA in all (``power12_current``: open against 250; CI of ff2601c); strings 83.5 uA at tt (``string12_current``: met); the comparator
       20.4 uA at tt over a 12-bit frame (``comp12``, against 40); clock gating of pl12_ctrl not built
       yet (``pl12_flow``)
   * - T5
     - the run-time budget could not hold
     - serious
     - one pl12 transistor run with a single calibration; a short current deck from written-back factors
     - dc12 is the only deck that calibrates; power12 starts from written-back factors (pl12_ctrl's
       load state); the CPU-minutes table below: dc12 47.5 run-minutes against 35, power12 19.7 against 16, the 12-bit benches 120.5 against 65, both macros 330.1 against 250 (CI of ff2601c; open: budget_runtime_pl12)
   * - T6
     - half-LSB12 steps still broke the DNL row on some arrays
     - serious
     - the 10-bit string of quarter steps, 15 decisions in a frame of 19 cycles
     - ``rtl/pl12_ctrl.sv`` (frame of 19 cycles, 15 decisions); logic12's ramps (row ``logic12_bench``):
       as T1; 30 seeds not built yet (``pl12_dnl_seeds``)
   * - T7
     - the offset trim took 15 strobes a step (85 cycles): 83 % of the cal deck and half of every dc
       and power deck, and the 10-bit suite alone past its run-time budget
     - serious
     - 7 strobes a step and a majority of 4 (the architecture's timing gives the noise argument), the
       trim search a module of its own (``rtl/pl_offcal.sv``, NVOTE a parameter) that the 12-bit
       controller can take unchanged; its registers' clock gated off after the search
     - the RTL bench's vote cases at 7 votes (splits of 3 and 4 of 7 with the model's noise on, steps
       with no ready; 145 steps checked, 13 split; planted faults caught); rows ``cal_cycles_7votes``
       and ``cal_cycles_7votes_seeds`` (at most 48): 45 cycles at every corner and over the 30 seeds;
       ``cal_offset`` within +-0.31 LSB, as with 15 votes; the CPU-minutes table: cal 88.1 run-minutes
       for 33 runs (2.67 a seed), the suite 209.5 against 190 (CI of ff2601c; 204.5 and 185.1 in the CIs
       of 3cc1f46 and f977625, the same decks): open
   * - T7 (12-bit)
     - (12-bit part) the product's calibration in transistors would cost about 90 run-minutes
     - serious
     - NPAIRS a parameter of pl12_ctrl: 8 in the product, 1 in the transistor run
     - row ``logic12_cal_cycles``: 940 cycles at NPAIRS = 8 against 1024 (met); dc12 at NPAIRS = 1:
       170 cycles; NPAIRS = 1 since the hold droop over a pair at tt is about 0.02 LSB12
       (sampler_dc at tt, droop_rev 0.0020 LSB over 360 ns, times 4 and 786/360), below 0.05
   * - T8
     - a measured weight holds the comparator's kick as well as the capacitors
     - serious
     - the weight row's reference is the charge run's difference plus a kick deck's
     - bench ``dc12`` prints each weight's reference in its two parts (``dw_charge_*``, from the array
       alone in the same run, and ``dw_kick_*``, from ``benches/pl12/kick12.sp`` in the search's own
       configurations): in LSB12, charge part + kick part: r 128.97 + -0.14, b0 127.03 + -0.07, b1 127.11 + -0.07, b2 127.03 + -0.07, b3 127.03 + -0.07 (CI of ff2601c); the 12-bit model's kick per configuration not built yet
       (``pl12_model_params``)
   * - T9
     - the comparator's setting changed inside the string search, which has no redundancy
     - serious
     - every string decision and every calibration decision quiet, the cap and r decisions normal
     - ``rtl/pl12_ctrl.sv`` (quiet changes at clk's fall before c4 and c9); logic12's case ``set1_np8``
       (a setting offset of 1 LSB12 on every normal decision, weight errors of +-1 %): DNL -0.250 to 0.000 LSB12 (4 points a code), no missing code
       (row ``logic12_bench``); comp12's trim gain quiet against normal 0.953 at tt
       (``comp12_trim_gain``: met)
   * - T10
     - the code range had no margin at the bottom
     - serious
     - the string samples at 64 LSB12 and the output takes (s - 256) / 4
     - logic12's case ``msb_low_np8`` (b3's weight 1 % low): every code 0 to 4095 present (row
       ``logic12_bench``): met
   * - T11
     - the output's rounding constant put the middle transition half an LSB12 low
     - moderate
     - floor(raw + 1/8)
     - logic12's cases ``ideal_np8`` and ``ideal_np1``: every one of the 4096 codes at its input's
       centre exactly, and the 2047/2048 transition between -0.01 and +0.01 LSB12 (row
       ``logic12_bench``): met
   * - T12
     - the pl12 run cost was understated about twofold
     - serious
     - one set of gate drivers for the select lines that both strings share
     - ``design/pl12_rstring.spice``: 488 transistors for both strings (264 in the shared drivers);
       pl12_core about 680; the dc12 transient still costs about 6.5 run-minutes a simulated
       microsecond (the kick deck's 23 ns transients at 9 s each, and the dc12 run): dc12 47.5 run-minutes against 35, power12 19.7 against 16, the 12-bit benches 120.5 against 65, both macros 330.1 against 250 (CI of ff2601c; open: budget_runtime_pl12)
   * - T13
     - the weight row compared a quarter-step code with a reference off the grid
     - moderate
     - the codes go through the string's tap table of the same corner; s0 within one code of its
       prediction
     - row ``dc12_weights_grid`` (the tap table from ``benches/pl12/rstring12.sp`` run inside dc12):
       met: s0 against its prediction r +1, b0 +1, b1 +1, b2 +1, b3 +0 codes (largest 1, at most 1); s1 = 255, 255, 255, 255, 255, s0 = 771, 764, 764, 764, 763 (CI of ff2601c)

CPU-minutes of each bench (R10)
-------------------------------

Each run's time is the last write of its log less the write of its deck (one ngspice thread a run, 8
workers on 8 cores, so wall time stands for CPU time: run-minutes), summed over the runs of each
bench; the drawn array's own configuration (``signoff/pl_cdac.toml``: DRC, LVS, extraction, its row
and its planted fault) took 13 s in the same run and has no line. The architecture's budgets (section
Budgets) with the 7-vote calibration: a cal seed about 2.6 run-minutes, the 10-bit suite about 185,
its bar 190.

.. cpu-minutes: begin

From the CI run (.ci/run) on a clean clone of commit ff2601c, 2026-12-24, empty HOME, 8 workers on 8 cores: signoff run signoff/paced_ladder.toml.

============  ====  ===========  =========
Bench         Runs  CPU-minutes  Longest
============  ====  ===========  =========
cal             33         88.1       3.11
dc               6         63.9      14.60
sndr             3         20.2       6.86
power            1          9.2       9.24
comp             3          6.4       2.21
comp_vos        33          5.8       0.23
sampler          3          3.9       1.37
dnl              3          3.7       1.27
sampler_dc       3          1.8       0.65
cdac_weights    30          1.7       0.08
flow             1          1.7       1.73
settle           3          1.6       0.55
cp               3          1.1       0.36
cdac             3          0.2       0.08
rstring          3          0.1       0.02
logic            1          0.0       0.01
whole suite    132        209.5
============  ====  ===========  =========

.. cpu-minutes: end

CPU-minutes of the 12-bit benches
---------------------------------

The same count for ``signoff/pl12.toml`` (its planted fault's rerun of logic12 included under logic12
when the run lists it) and ``signoff/pl12_cdac.toml``. The architecture's budgets (section The 12-bit
version, sign-off run time, finding T12): dc12 at most 35 run-minutes, power12 at most 16, the 12-bit
benches at most 65, both macros at most 250.

.. cpu-minutes-12: begin

From the same CI run of ff2601c: signoff run signoff/pl12.toml (its planted fault's rerun of logic12 not counted, as the 10-bit faults are not).

==============  ====  ===========  =========
Bench           Runs  CPU-minutes  Longest
==============  ====  ===========  =========
dc12               1         47.5      47.53
rstring12         31         23.9       0.89
power12            1         19.7      19.74
comp12             3         17.2       5.78
logic12            1          7.1       7.14
settle12           2          4.9       2.60
cdac12_weights     1          0.1       0.11
whole suite       40        120.5
==============  ====  ===========  =========

.. cpu-minutes-12: end
