# paced-ladder datasheet

A 10-bit, 2 MS/s differential successive-approximation ADC macro for the general-purpose analog input
of a microcontroller on IHP SG13G2 (sg13_lv devices). This page is a guide for placing the macro and
driving it; the figures table says, for every figure, which view it comes from and which run made it.

## Sources of the figures

Every figure names its source:

- **schematic**: a transistor simulation of the hand-written SPICE blocks (pl_sampler, pl_rstring,
  pl_comp, pl_core);
- **extracted**: the same, with the drawn capacitor array pl_cdac simulated from its C-only
  extraction (every bench that holds the array does this);
- **model**: the real-number SystemVerilog model (`rtl/pl_model.sv`) with the parameters that block
  runs on transistors (schematic blocks, extracted array) give at the same corner;
- **RTL** or **routed**: the controller in Icarus, or its routed netlist from the OpenROAD flow.

Runs: **SO** is `signoff run signoff/paced_ladder.toml` and `signoff/pl_cdac.toml` in the CI run
(`.ci/run`) on a clean clone of commit f977625, 2026-12-24, 8 workers on 8 cores, on the array's
third drawing, the calibration at 7 votes a step and the controller's clock gates; **LIN** is `make
linearity` on a clean clone of the same commit (the model at the three corners, `doc/linearity.md`); **MM** is
`make mismatch` (`doc/mismatch.md`, 300 seeds, on the same drawing). Corners: tt (typical,
1.2 V, 27 C), ss_cold (slow, 1.08 V, -40 C, worst-case passives), ff_hot (fast, 1.32 V, 85 C,
best-case passives); the references are 1.0 V and 0 V at every corner.

Since the SO run, pl_comp has one more pin, quiet, for the 12-bit macro; the 10-bit core ties it to vss.
Its series switches add about 2 fF to the integrating nodes: at tt the trim step moves from 1.69 to
1.63 mV and the decision for 1 mV from 1.66 to 1.72 ns (`signoff sim signoff/paced_ladder.toml comp
--corner tt` before and after the change). The figures below are the SO run's; the README's results
table holds the 10-bit rows as the CI run of the changed comparator gives them. The 12-bit macro has no
section here yet (`signoff/pending`, pl12_datasheet).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | analog in | differential input, 0.5 V common mode; each pin loads the source with the sampling capacitance (about 1.4 pF to 1.5 pF a side) during track |
| VREFP, VREFN | analog in | references, 1.0 V and 0 V; they carry the two resistor strings (about 84 uA) and the array's switching charge; the bench drives them through 25 ohm with no decoupling outside the macro |
| CLK | in | 28 MHz conversion clock (42 MHz for 3 MS/s), 50 % duty |
| RST_N | in | active-low reset, asynchronous assert, released inside through two flip-flops; its release starts the offset calibration |
| DOUT[9:0] | out | output code, offset binary: 0 at the most negative input, 1023 at the most positive |
| DRDY | out | high for one clock cycle when DOUT holds a new code |
| CAL_DONE | out | high once the start-up calibration has finished; stays high until the next reset |
| VDD, VSS | supply | 1.08 to 1.32 V |

Inside the macro the controller (pl_ctrl) drives the analog core (pl_core) through the logic nets
smp, bst, cal, strobe, b[3:0], sm[8:0], sl[8:0], trim[4:0] and half, and reads the comparator's cmp
and rdy; the README's section Ports lists them.

## Operating conditions

| Quantity | Range |
|---|---|
| VDD | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| VREFP - VREFN | 1.0 V (VREFN at 0 V) |
| Input common mode | 0.5 V |
| Input, differential | +-1.0 V specified; codes reach 0 and 1023 near +-g x 1.0 V, with g from the top-plate parasitic (below) |
| Source impedance | 100 ohm a side, as benched (the track time is three clock cycles) |
| CLK | 28 MHz (2 MS/s); 42 MHz (3 MS/s) is a stretch figure |

## Conversion

A frame is 14 clock cycles (500 ns at 28 MHz):

| Cycle | What happens |
|---|---|
| c0 | DOUT takes the code of the previous frame and DRDY is high for this cycle; the array returns to its sampling state and the input is tracked (plain transmission gate) |
| c1, c2 | track with the bootstrapped switch |
| c3 rising edge | the sampling instant |
| c4 to c13 | one decision a cycle, bit 9 to bit 0 |

The sample taken in frame k appears on DOUT at the start of frame k+1 (latency one frame). DRDY stays
low until the first conversion after calibration has finished, so the first DRDY carries a real code.
Read DOUT while DRDY is high or at any time until the next c0.

**Transfer.** code = 512 + v / LSB - 0.5 at the centre of each step, v = VINP - VINN, LSB = 2 x 1.0 V
/ 1024 = 1.953 mV; the 511/512 transition lies at zero input. The top plates carry a parasitic Cp that
scales the DAC, not the input, by g = 16 Cu / (16 Cu + Cp): the converter's gain is 1/g of the ideal,
a gain error of about 6 % (table), and the codes clip at 0 and 1023 beyond about +-g x 1.0 V. A
system that needs the exact +-1.0 V scale corrects the gain in software from a two-point measurement.

## Calibration and reset

After RST_N rises the macro trims its comparator's offset before the first conversion:

1. the top plates are shorted to the common mode (0.5 V from the reference string), the trim starts at
   its middle code (16) with a half-step bias so that the search rounds;
2. two settle cycles, then for each trim bit (4 down to 0): one settle cycle with the bit set, 7
   comparisons, a majority vote (4 of 7 keep the bit);
3. CAL_DONE rises and frame 0 starts; its code appears with the first DRDY one frame later.

The whole sequence takes 45 clock cycles from the first clock edge after RST_N rises (at
most 96 allowed): 1.61 us at 28 MHz, 1.07 us at 42 MHz. Hold VINP and VINN inside the supply during calibration; their value does not matter.
Calibrate again (pulse RST_N) after a large change of supply or temperature. Every output is at a known
level from the first clock edge of reset on (row logic_reset).

A majority of 7 errs with a probability of 14 % when the comparator's residual lies half a noise sigma
from a trial trip point, 1.5 % at one sigma and 0.06 % at 1.5 sigma; an error costs about that
distance beyond the half-step rounding, so the worst credible residual is about 1.5 mV of the 1.95 mV
(1 LSB) allowed. The first design took 15 votes a step and 85 cycles. The transistor decks carry no
noise, so there every vote of a step agrees unless the trial lies within the solver's resolution of the
trip point; the RTL bench runs the vote with noise on (steps of 3 and 4 votes of 7 among them).

The cal bench's 30 fixed mismatch seeds at tt (row cal_offset): each seed's trim code and its offset
before and after the trim, the comparator's trip point read on a ramp of 0.4 mV steps.

<!-- cal seeds: begin -->
*Generated by scripts/cal_seeds_table.py from the run: the cal bench of the CI run (.ci/run) on a clean clone of f977625, 2026-12-24 (the offset trim at 7 votes a step).*

30 seeds: calibration in 45 to 45 cycles; trim codes 13 to 19; untrimmed offset sigma 2.33 mV; trimmed offset -0.307 to +0.307 LSB (sigma 0.239 LSB).

| Seed | Cycles | Trim code | Untrimmed (mV) | Trimmed (mV) | Trimmed (LSB) |
|---|---|---|---|---|---|
| 1 | 45 | 19 | -5.00 | 0.60 | 0.307 |
| 2 | 45 | 16 | -1.00 | -0.60 | -0.307 |
| 3 | 45 | 16 | 1.00 | 0.20 | 0.102 |
| 4 | 45 | 18 | -3.00 | 0.60 | 0.307 |
| 5 | 45 | 14 | 3.00 | -0.60 | -0.307 |
| 6 | 45 | 17 | -1.00 | 0.20 | 0.102 |
| 7 | 45 | 15 | 1.00 | -0.60 | -0.307 |
| 8 | 45 | 17 | -3.00 | -0.60 | -0.307 |
| 9 | 45 | 16 | -1.00 | -0.20 | -0.102 |
| 10 | 45 | 16 | -1.00 | -0.20 | -0.102 |
| 11 | 45 | 14 | 3.00 | -0.60 | -0.307 |
| 12 | 45 | 16 | 1.00 | 0.20 | 0.102 |
| 13 | 45 | 17 | -1.00 | -0.20 | -0.102 |
| 14 | 45 | 17 | -1.00 | 0.60 | 0.307 |
| 15 | 45 | 16 | -1.00 | -0.20 | -0.102 |
| 16 | 45 | 15 | 1.00 | -0.60 | -0.307 |
| 17 | 45 | 16 | -1.00 | -0.20 | -0.102 |
| 18 | 45 | 13 | 5.00 | 0.60 | 0.307 |
| 19 | 45 | 15 | 1.00 | 0.20 | 0.102 |
| 20 | 45 | 14 | 3.00 | -0.20 | -0.102 |
| 21 | 45 | 17 | -1.00 | 0.60 | 0.307 |
| 22 | 45 | 14 | 3.00 | -0.20 | -0.102 |
| 23 | 45 | 18 | -3.00 | 0.20 | 0.102 |
| 24 | 45 | 14 | 3.00 | -0.60 | -0.307 |
| 25 | 45 | 15 | 1.00 | 0.20 | 0.102 |
| 26 | 45 | 14 | 3.00 | -0.20 | -0.102 |
| 27 | 45 | 16 | 1.00 | 0.60 | 0.307 |
| 28 | 45 | 18 | -3.00 | 0.60 | 0.307 |
| 29 | 45 | 16 | -1.00 | -0.60 | -0.307 |
| 30 | 45 | 17 | -1.00 | 0.60 | 0.307 |
<!-- cal seeds: end -->

The extremes and the untrimmed sigma are those of the first design's 15 votes a step over the same
seeds (-0.3072 to +0.3072 LSB, 2.333 mV; the CI run of 9c29ace), as a deck without noise lets every
vote of a step agree. That run's codes seed by seed were not kept, so the two are compared by their
extremes and sigma only.

## Characteristics

Values at tt / ss_cold / ff_hot unless one corner is named. LSB = 1.953 mV at the differential input.
Source: S schematic, E extracted array (with the other blocks' schematics), M model, R RTL,
P routed controller.

| Figure | tt | ss_cold | ff_hot | Specified or target | Source | Run |
|---|---|---|---|---|---|---|
| Resolution, rate | 10 bits, 2 MS/s (28 MHz / 14) | | | | design | |
| DNL at the 63/64 transition, nominal devices | +0.001 | -0.007 | +0.030 LSB | -0.7 to 0.7 | E | SO, bench dnl |
| DNL at the 255/256 transition | -0.004 | -0.008 | -0.007 LSB | -0.7 to 0.7 | E | SO, dnl |
| DNL at the 511/512 transition | -0.004 | -0.008 | +0.009 LSB | -0.7 to 0.7 | E | SO, dnl |
| DNL over every code (least, greatest) | -0.35, +0.49 | -0.22, +0.35 | -0.32, +0.44 LSB | -0.7 to 0.7 (applied to every code) | M | LIN |
| INL over every code, end-point (least, greatest) | -0.32, +0.36 | -0.32, +0.27 | -0.38, +0.52 LSB | reported | M | LIN |
| Missing codes | 0 | 0 | 0 | none | M | LIN |
| Six DC codes from their best-fit line | 0.00 | 0.37 | 0.72 LSB | at most 2 | E | SO, dc |
| Gain error (six-point line against the ideal transfer) | 4.71 % | 4.31 % | 5.31 % | reported | E | SO, dc |
| Offset error (the line at 0 V against 511.5) | 0.00 | 0.00 | -0.17 LSB | reported | E | SO, dc |
| Gain error, the model on the same six inputs | 4.71 % | 4.31 % | 5.31 % | reported | M | SO, dc |
| Model against transistors, six DC codes | 0 | 0 | 0 LSB | at most 1 | M against E | SO, dc |
| Top-plate parasitic Cp, larger side (whole core in hold) | 62.6 fF | 62.5 fF | 64.1 fF | 80 fF (architecture) | E | SO, cp |
| Full scale g x VREF' that Cp leaves | +-0.953 V | +-0.957 V | +-0.947 V | +-0.94 V (architecture) | E | SO, cp |
| Sampling capacitance a side (C_s, all top-plate loads) | 1373 fF | 1499 fF | 1250 fF | | E | SO, sndr (array.sp) |
| SNDR, -1 dBFS near-Nyquist tone (995.6 kHz, 4096 samples) | 59.48 dB | 60.17 dB | 58.53 dB | at least 56; stretch 59 | M | SO, sndr |
| SNDR of the sampled tone, the sampler alone (64 samples) | 82.2 dB | 78.2 dB | 82.9 dB | at least 66.7 (project) | S | SO, sampler |
| The model's sampler against the transistors', sampled-tone SNDR | 0.11 dB | 0.04 dB | 0.12 dB | at most 1 dB (project) | M against S | SO, sndr |
| Comparator noise, input-referred, rms (an estimate from .noise) | 0.35 mV | 0.20 mV | 0.47 mV | 0.25 mV (architecture; open) | S | SO, sndr (noise.sp) |
| Comparator decision time, 1 mV input | 1.66 ns | 4.21 ns | 1.18 ns | at most 5 ns (project) | S | SO, comp |
| Trim step (largest), trim range (smaller side) | 1.72, 25.4 mV | 1.07, 15.6 mV | 1.97, 30.2 mV | at most 2.54; at least 13.5 mV (project) | S | SO, comp |
| Calibration, reset release to CAL_DONE | 45 | 45 | 45 cycles | at most 96 (45 planned, at most 48) | E with R through d_cosim | SO, dc and cal |
| Offset after trim, 30 mismatch seeds (tt) | -0.31 to +0.31 LSB | | | -1 to 1 | E with R | SO, cal |
| Untrimmed offset sigma, 30 seeds | 2.33 mV | 1.27 mV | | reported (project target 3 mV) | E with R (tt); S (ss_cold) | SO, cal and comp_vos |
| Mismatch sigma of the 511/512 step | 0.277 LSB (30 seeds); 0.256 LSB (300 seeds) | | | reported (budget about 0.25) | E | SO, cdac_weights; MM |
| Arrays whose 511/512 step exceeds +-0.7 LSB | 2 of 300 (0.7 %) | | | | E | MM |
| String output 30 ns after a half-reference step | 0.18 mV | 0.57 mV | 0.09 mV | at most 3.9 mV | E | SO, settle |
| Track time constant with the 100 ohm source | 1.03 ns | 1.35 ns | 0.97 ns | at most 12 ns (project) | S | SO, sampler_dc |
| Hold droop over a conversion, input reversed after sampling | 0.002 | 0.000 | 0.162 LSB | -0.25 to 0.25 (project) | S | SO, sampler_dc |
| Current from VDD and VREFP, 2 MS/s, 1.2 V | 200.7 uA | | | at most 250 | E and P | SO, power |
| of which analog: VDD, VREFP | 11.9, 87.6 uA | | | at most 119 in all (architecture) | E | SO, power |
| of which the controller (routed netlist, its gate-level activity, OpenSTA) | 101.3 uA | | | 70 uA (architecture; open) | P | SO, power |
| Six DC codes at 3 MS/s (42 MHz), from their line (stretch) | 0.00 | 0.37 | 0.72 LSB | at most 2 | E | SO, dc |
| Controller: cells, core area | 470 cells, 12470 um2 | | | | P | SO, flow |
| Controller timing at 42 MHz, 5 % derate: setup, hold slack | slow corner (1.08 V, 125 C): 0.060, 0.291 ns; fast corner (1.32 V, -40 C): 0.061, 0.103 ns | | | at least 0 | P | SO, flow |
| Controller: route DRC, antenna, slew, capacitance, fanout violations | 0 | | | 0 | P | SO, flow |
| Outputs unknown after reset | 0 | | | 0 | R | SO, logic |
| Capacitor array (pl_cdac): area, DRC, LVS | 14222 um2 (130.0 x 109.4 um), DRC clean, LVS match | | | | layout | SO, pl_cdac.toml |

## Plots

DNL and INL over every code, from the model at each corner (run LIN; the sine-histogram method of
`python/paced_ladder/measure.py`, 65536 samples of a 0.98 V sine that overdrives both ends, the
model's kT/C and comparator noise included):

![DNL and INL](dnl_inl.png)

The transfer curve (the same record's first 4096 samples, tt) and the spectrum of the -1 dBFS
near-Nyquist tone (4096 samples, 2039 cycles, tt):

![transfer curve](transfer.png)

![spectrum](fft.png)

`make linearity` makes the runs and `make plots` the three pictures (`scripts/datasheet_plots.py`).

## Notes on the figures

- **Gain and full scale.** The converter's gain is about 4 to 5 % above the ideal, because the
  top-plate parasitic Cp (the array's wiring, the comparator's input and the sampler's switches in
  hold) scales the DAC by g = 16 Cu / (16 Cu + Cp), against the reference at the array's pins (VREF',
  about 0.996 V with the strings' current through the 25 ohm sources). The codes clip beyond about
  +-0.947 V (ff_hot) to +-0.957 V (ss_cold). The six inputs of +-0.90 V and the -1 dBFS tone (0.891 V
  peak) stay inside. The gain error moves with the corner (4.3 to 5.3 % in SO); a system that needs
  an absolute scale calibrates it.
- **DNL and INL.** On transistors with the extracted array the DNL rows are judged at the three
  capacitor transitions only (specification); every code is judged on the model (run LIN), whose
  string taps, weights and comparator come from the same corner's transistor runs. The model's record
  holds its noise, which smooths single-code DNL a little.
- **SNDR.** From the model only. It carries the sampler's tracking error (fitted to a sampled tone on
  transistors), kT/C of C_s, and the comparator noise estimate, which dominates: 0.20 to 0.47 mV rms.
  At ff_hot the SNDR (58.5 dB) misses the stretch figure of 59 dB.
- **Comparator noise** is an estimate: `benches/model/noise.sp` runs .noise on a copy of the
  comparator's input stage with its integrating nodes held at 0.15 V (a StrongARM has no steady
  operating point in evaluation), takes the white input-referred density (9.0 to 11.1 nV/rtHz) and
  integrates it over 1 / (2 tint), with tint the time from the strobe to the integrating node reaching
  0.3 V in a transient (0.28 ns at ff_hot to 1.02 ns at ss_cold). The noise of the cross-coupled
  stage is left out. It has not been checked against a transient-noise run.
- **Mismatch.** The sigma of the 511/512 step is 0.26 to 0.28 LSB; about 0.7 % of arrays put that
  step beyond +-0.7 LSB of DNL (2 of 300 seeds, run MM). The trimmed comparator offset over 30 seeds
  stays within +-0.31 LSB.
- **Current.** The analog share is set by the two reference strings (VREFP, 87.6 uA). The controller's
  101.3 uA is OpenSTA's report on the routed netlist with its parasitics at 28 MHz, with the activity
  of that netlist itself: a zero-delay replay on the kit's cell models of the co-simulation's inputs
  over the same eight frames, whose outputs match the RTL's, annotates all 1450 pins (glitches are not
  in it). The offset trim's registers and the output register take clocks gated by their enables; the
  rest is mostly the clock pins and trees of the frame counter and the SAR register.
- **3 MS/s.** At 42 MHz the six DC codes equal those at 28 MHz at every corner; the routed
  controller's timing is closed at 42 MHz. The DAC's window after a decision in the routed controller
  is about 14.8 ns at 42 MHz (slow corner), against the 18 ns that the architecture planned; the
  transistor runs use a controller without gate delays.
- **Temperature and supply** between the corners: the block benches and the whole converter's dc
  bench (calibration and the six DC codes) at ten crossings of supply, temperature and process are in
  `doc/crossings.md`.


## Open items

The project's list of open items is `signoff/pending`; those that a user of the macro should know:

- The comparator noise estimate is over its budget (0.25 mV) at tt and ff_hot, and the SNDR stretch
  figure (59 dB) is missed at ff_hot.
- The controller draws 101 uA against a budget of 70 uA; the current row (250 uA) is met at 200.7 uA.
- The 12-bit version with weight calibration is not built.

