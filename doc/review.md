# Design review: where each finding is covered

The findings R1 to R10 are those of the design review of the architecture's first version (the
project's shared design-review.md). For each: the bench, row or test that covers it, its result, or
the issue that will cover it. Rows are those of `signoff/paced_ladder.toml` (locked rows from the
specification, section 2, and the project's own). Results come from `signoff run
signoff/paced_ladder.toml` by `.ci/run` on a clean clone of commit 9795e9a (2026-12-23, schematic
netlists; the run named in the README's table of results), and from `make rtl-test`.

| Finding | Covered by | Result |
|---|---|---|
| R1 N-side drivers could not reach the references | bench `cdac` (row `cdac_plates`: every P and N bottom plate within 0.1 LSB of its reference 25 ns after switching, every corner); rows `dnl_63`, `dnl_255`, `dnl_511` | met: worst plate 0.0011 LSB (ff_hot); DNL within -0.008 to +0.057 LSB at the three transitions and corners |
| R2 the transfer formula scaled the input by g | row `model_agrees` | the model is not built yet (issue 3 of the plan); pending |
| R3 the trim search truncates; step and range budgets | rows `trim_step`, `trim_range` (every corner), `cal_offset` (30 seeds at tt), `untrimmed_sigma` and `untrimmed_sigma_cold` (30 seeds each); the RTL bench's offsets in the top sixth of a trim step (`make rtl-test`, row `controller_bench`) | met: largest step 1.97 mV (ff_hot), smaller side of the range 15.6 mV (ss_cold), trimmed offset within +-0.46 LSB over the 30 seeds, untrimmed sigma 1.87 mV (tt) and 1.27 mV (ss_cold); RTL bench: every offset ends within half a step |
| R4 SM switch resistance compresses the sub-string span | bench `rstring` (row `string_span`, every corner; it also prints the largest boundary step); rows `dnl_*` | met: span error within +-0.008 LSB; boundary steps 0.26 to 0.34 LSB long (printed, not a row) |
| R5 the sampler was budgeted for settling, not linearity | bench `sampler` (row `sampler_sndr`: the sampled near-Nyquist tone, every corner); bench `sampler_dc` (rows `sampler_ron_variation`, `sampler_track_tau`); `dc_line` at ss_cold | met: sampled-tone SNDR 88.9 dB at worst (ss_cold), Ron variation x C 0.10 ns, track tau 0.83 ns; dc_line 0.43 LSB at ss_cold |
| R6 charge injection is a gain error | bench `dc` prints gain and offset error beside `dc_line` at every corner; `sampler_dc` prints the injection's odd part as a gain error; `model_agrees` | gain error +4.9 % (ss_cold) to +6.0 % (ff_hot), injection's part -0.10 %; the model is pending |
| R7 the ready edge could clock the SAR register at any time | RTL bench: a comparator that answers late, never, or during track, and the next code (row `controller_bench`, with the planted fault `tests/faults/late_rdy_taken.patch`); rows `comp_cmp_before_rdy` and `comp_one_rdy_a_strobe` (every corner) | met: RTL bench 324 checks pass, the planted fault is caught; decision leads rdy by 0.081 ns at worst (ff_hot); one rdy edge a strobe |
| R8 the first drdy after calibration carried no conversion | RTL bench: drdy low through frame 0 and the first code is frame 0's; bench `dc` reads the codes by the stated latency and checks that drdy is high where it reads | met (RTL bench; dc at every corner) |
| R9 the string's settling budget had no margin | row `string_settle` (every corner); `dc_line` at ss_cold | met on the schematic: 0.37 mV at ss_cold; the extracted load waits for the drawn array (pending); the mid-tap tau budget is missed (pending) |
| R10 the run-time budget covered one transient, not the suite | the CPU-minutes of each bench, below | suite 166 CPU-minutes (within 200); dc 5.9 a run (within 6); power 8.0 and the cal deck 3.2 a seed are over their budgets (pending) |

## CPU-minutes of each bench (R10)

From the run of commit 9795e9a: each run folder's simulation time (one ngspice thread a run, 8
workers, nothing else running), summed over the runs of the bench. The later run of 637e89c, with
another simulation beside it, took 174 CPU-minutes and 24 minutes of wall time.

| Bench | Runs | CPU-minutes | a run |
|---|---|---|---|
| cal | 33 (30 seeds at tt, three corners) | 106.7 | 3.23 |
| dc | 6 (three corners at 28 and 42 MHz) | 35.3 | 5.88 |
| power | 1 | 8.0 | 7.99 |
| comp_vos | 33 (30 seeds at ss_cold, three corners) | 4.6 | 0.14 |
| sampler | 3 | 3.2 | 1.06 |
| comp | 3 | 3.2 | 1.06 |
| dnl | 3 | 3.1 | 1.03 |
| settle | 3 | 1.1 | 0.38 |
| sampler_dc | 3 | 1.1 | 0.37 |
| cdac | 3 | 0.1 | 0.03 |
| rstring | 3 | 0.1 | 0.02 |
| logic (RTL bench) | 1 | under 0.1 | |
| whole suite | | 166 | 22 minutes of wall time on 8 cores |
