Design review table
===================

Each finding of the reviews: the failing case, its severity, the fix or the reason for none, and the
bench, row or test that covers it with its result. R1 to R10 are the design review of the
architecture's first version; C1 and C2 the two cases of the second review; L1 to L5 the layout and
model review (the paced-ladder design-review record). Rows are those of ``signoff/paced_ladder.toml``
and ``benches/blocks.toml`` (the project's own) or of the locked limits. Results: RESULTS_RUN.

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
       corner): R1_RESULT; rows ``dnl_*``
   * - R2
     - the transfer formula scaled the input by g
     - serious
     - formula corrected (only the DAC is scaled)
     - row ``model_agrees``: not built yet (the real-number model), pending
   * - R3
     - the trim search truncates; step and range budgets contradicted each other
     - serious
     - half-weight trim capacitor during calibration, so the search rounds; step, range and sigma
       budgets
     - rows ``trim_step``, ``trim_range`` (every corner), ``cal_offset`` (30 seeds),
       ``untrimmed_sigma``, ``untrimmed_sigma_cold``; the RTL bench's offsets in the top sixth of a
       step (row ``logic_bench``): R3_RESULT
   * - R4
     - the main-string switches' resistance compresses the sub-string span
     - serious
     - budget 14 Ron_SM / (8 Rs) <= 0.2 LSB; SM gates sized for it at ss_cold
     - bench ``rstring``, row ``string_span`` (every corner): R4_RESULT
   * - R5
     - the sampler was budgeted for settling, not linearity, and is nearly off at ss_cold
     - serious
     - boosted transmission gate; Ron variation x C <= 0.3 ns
     - bench ``sampler`` (row ``sampler_sndr``, the sampled tone) and ``sampler_dc`` (rows
       ``sampler_ron_variation``, ``sampler_track_tau``); ``dc_line`` at ss_cold: R5_RESULT
   * - R6
     - the sampler's charge injection is a gain error, not only an offset
     - moderate
     - the gain budget counts injection; the model will take the sampler's transfer
     - bench ``dc`` prints the gain error at every corner, ``sampler_dc`` the injection's part:
       R6_RESULT
   * - R7
     - the ready edge could clock the SAR register at any time
     - serious
     - rdy taken only in the ten decision high phases, once each; forced reset with a fallback bit;
       cmp valid before rdy
     - the RTL bench (late, missing and in-track answers; row ``logic_bench``, planted fault
       ``tests/faults/late_rdy_taken.patch``); rows ``comp_cmp_before_rdy``,
       ``comp_one_rdy_a_strobe``: R7_RESULT
   * - R8
     - the first drdy after calibration carried no conversion
     - moderate
     - drdy low until the first conversion has finished; latency of one frame
     - the RTL bench (the first code); bench ``dc`` reads by the latency and checks drdy: met
   * - R9
     - the string's settling budget had no margin
     - moderate
     - tau <= 4.5 ns at ss_cold; 0.25 LSB split between string and array
     - row ``string_settle`` (every corner, extracted load): R9_RESULT; the mid-tap tau budget is
       missed (pending)
   * - R10
     - the run-time budget covered one transient, not the suite
     - moderate
     - budgets for the whole-converter transient, the cal seeds and the suite
     - the CPU-minutes table below: R10_RESULT
   * - C1
     - the boosted sampler overstressed the gate oxide at the start of tracking (about 2.2 V)
     - serious
     - ``bst`` from the controller: a plain transmission gate in c0, boosted from c1; the charge
       PMOS's gate on g, so g sits below VDD in c0; the bootstrapped cal switch is pre-charged as a
       plain gate for a cycle before its boost
     - rows ``sampler_oxide`` (the tone run) and ``sampler_cal_oxide`` (a calibration that starts at
       the rails), every corner: C1_RESULT
   * - C2
     - the capacitive trim lost its range at 1.08 V and -40 C
     - serious
     - current-source tail from a static reference; six 5 um fingers a side
     - rows ``trim_step``, ``trim_range`` (every corner), ``untrimmed_sigma_cold`` (30 seeds at
       ss_cold): C2_RESULT
   * - L1
     - the model's array equation ran the string backwards and halved the bits
     - serious
     - equation corrected in the architecture
     - not built yet: the model and its pytest case with ideal parameters (pending)
   * - L2
     - Cp from the array alone misses the comparator's and the sampler's loads
     - serious
     - Cp from a charge run on pl_core with the extracted array
     - bench ``cp`` (rows ``core_cp``, ``core_fullscale``) gives Cp and the array's share: L2_RESULT;
       the model's use of it is not built yet
   * - L3
     - the unit map cancels gradients but not the neighbour coupling that the extraction adds
     - serious
     - single-sided columns with a bus in every other gap, each bit with the same neighbour mix
       (``layout/pl_cdac.py`` prints it)
     - the extraction's cross couplings C(topp, bn_k) and C(topn, bp_k): L3_COUPLING; row
       ``dnl511_array`` of ``signoff/pl_cdac.toml`` and rows ``dnl_*`` on the extraction: L3_RESULT
   * - L4
     - the model's block runs broke the run-time budget
     - moderate
     - the dc bench runs the model at 28 MHz only; the trim table from seven points
     - not built yet (the model); the CPU-minutes table below stands for the suite
   * - L5
     - a DC-transfer run cannot give the sampler's tracking error
     - moderate
     - tau0 and tau2 fitted to the sampled near-Nyquist tone
     - not built yet (the model); bench ``sampler`` already samples the tone (row
       ``sampler_sndr``)

CPU-minutes of each bench (R10)
-------------------------------

Each run's time is the last write of its log less the write of its deck (one ngspice thread a run, 8
workers on 8 cores, so wall time stands for CPU time), summed over the runs of each bench; the drawn
array's own configuration (``signoff/pl_cdac.toml``: DRC, LVS, extraction, its row and its planted
fault) is one line. Budgets: whole-converter transient at most 6 CPU-minutes, a cal seed at most 1,
the suite at most 150.

.. cpu-minutes: begin
.. cpu-minutes: end
