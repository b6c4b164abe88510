# Design review: where each finding is covered

The findings R1 to R10 are those of the design review of the architecture's first version (the
project's shared design-review.md). For each: the bench, row or test that covers it, its result, or
the issue that will cover it. Rows are those of `signoff/paced_ladder.toml` (locked rows from the
specification, section 2, and the project's own). Results name their run; "not run" means that the
item has not been simulated yet.

| Finding | Covered by | Result |
|---|---|---|
| R1 N-side drivers could not reach the references | bench `cdac` (row `cdac_plates`: every P and N bottom plate within 0.1 LSB of its reference 25 ns after switching, every corner); rows `dnl_63`, `dnl_255`, `dnl_511` | see the table of results below |
| R2 the transfer formula scaled the input by g | row `model_agrees` | model not built yet (issue 3); pending |
| R3 the trim search truncates; step and range budgets | rows `trim_step`, `trim_range` (every corner), `cal_offset` (30 seeds at tt); the RTL bench's offsets in the top sixth of a step (`make rtl-test`) | RTL bench: every offset ends within half a step (`make rtl-test`, 324 checks pass) |
| R4 SM switch resistance compresses the sub-string span | bench `rstring` (row `string_span`, every corner; it also prints the largest boundary step); rows `dnl_*` | see below |
| R5 the sampler was budgeted for settling, not linearity | bench `sampler` (row `sampler_sndr`: the sampled near-Nyquist tone, every corner); bench `sampler_dc` (rows `sampler_ron_variation`, `sampler_track_tau`); `dc_line` at ss_cold | see below |
| R6 charge injection is a gain error | bench `dc` prints gain and offset error beside `dc_line` at every corner; `sampler_dc` prints the injection's odd part as a gain error; `model_agrees` | gain printed; model pending |
| R7 the ready edge could clock the SAR register at any time | RTL bench: a comparator that answers late, never, or during track, and the next code (`make rtl-test`); rows `comp_cmp_before_rdy` and `comp_one_rdy_a_strobe` (every corner) | RTL bench passes |
| R8 the first drdy after calibration carried no conversion | RTL bench: drdy low through frame 0 and the first code is frame 0's; bench `dc` reads the codes by the stated latency and checks drdy high where it reads | RTL bench passes |
| R9 the string's settling budget had no margin | row `string_settle` (every corner); `dc_line` at ss_cold | see below; the extracted load waits for the drawn array (pending) |
| R10 the run-time budget covered one transient, not the suite | the CPU-minutes of each bench, below, from the run named there | see below |

## CPU-minutes of each bench (R10)

Filled from the run named at the end of this page.
